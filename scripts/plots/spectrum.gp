bins = ARG1                     # from spectrum.tcl bins
png = ARG2
caption = ARG3
floor = -140.0

# FUNDAMENTAL AND SPUR
stats bins using 1 nooutput
if (!exists("STATS_records") || STATS_records == 0) exit error bins.": no bins"
points = 2 * int(STATS_max)

tone = 0
spur = 0
stats bins using (strcol(3) eq "fundamental" ? (tone = $1, tone_level = $2) : 0) nooutput
stats bins using (strcol(3) eq "spur" ? (spur = $1, spur_level = $2) : 0) nooutput
if (tone == 0 || spur == 0) exit error bins.": no fundamental or no spur"

# PAGE
set terminal pngcairo size 800,500 font "DejaVu Sans,10" noenhanced
set output png
set title sprintf("Output spectrum, %d points, tone at bin %d", points, tone)
set label 1 caption at screen 0.015, 0.03 font ",9" textcolor "#404040"
set bmargin 5
set xlabel sprintf("Frequency bin (fs / %d), DC bin left out", points)
set ylabel "Level (dBFS, 0 dBFS = 0.5 V differential peak)"
set xrange [0:points / 2 + 1]
set yrange [floor:0]
set ytics 20
set grid linetype 1 linecolor "#dddddd"
set key off

# SFDR MARKS
set arrow 1 from graph 0, first tone_level to graph 1, first tone_level nohead dt 2 lc "#b00000"
set arrow 2 from graph 0, first spur_level to graph 1, first spur_level nohead dt 2 lc "#b00000"
set label 2 sprintf("SFDR %.2f dB", tone_level - spur_level) at graph 0.02, first tone_level - 8 \
    font ",12" textcolor "#b00000"
set label 3 sprintf("worst spur at bin %d, %.1f dBFS", spur, spur_level) at graph 0.02, first tone_level - 15 \
    textcolor "#b00000"
set label 4 sprintf("bin %d", spur) at first spur, first spur_level + 6 center textcolor "#b00000"

# Stems from the floor, and levels under the floor are left out
shown(level) = level > floor ? level : NaN
plot bins using 1:(floor):(0):(shown($2) - floor) with vectors nohead lw 2 lc "#1f4e9c", \
     '' using 1:(shown($2)) with points pt 7 ps 0.6 lc "#1f4e9c", \
     '' using 1:(strcol(3) eq "spur" ? $2 : NaN) with points pt 6 ps 2 lw 1.5 lc "#b00000"
