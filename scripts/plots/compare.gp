transistor = ARG1               # both from spectrum.tcl bins
model = ARG2
png = ARG3
caption = ARG4
floor = -140.0

# SFDR OF EACH RECORD
array points[2]
array sfdr_db[2]
do for [index = 1:2] {
    bins = index == 1 ? transistor : model
    undefine STATS_*
    stats bins using 1 nooutput
    if (!exists("STATS_records") || STATS_records == 0) {
        exit error bins.": no bins"
    }
    points[index] = 2 * int(STATS_max)

    tone_level = NaN
    spur_level = NaN
    stats bins using (strcol(3) eq "fundamental" ? tone_level = $2 : 0) nooutput
    stats bins using (strcol(3) eq "spur" ? spur_level = $2 : 0) nooutput
    if (tone_level != tone_level || spur_level != spur_level) {
        exit error bins.": no fundamental or no spur"
    }
    sfdr_db[index] = tone_level - spur_level
}
if (points[1] != points[2]) exit error sprintf("%s: %d points, but %s has %d", model, points[2], transistor, points[1])

# PAGE
set terminal pngcairo size 800,500 font "DejaVu Sans,10" noenhanced
set output png
set title sprintf("Transistor and model output spectra, %d points", points[1])
set label 1 caption at screen 0.015, 0.03 font ",9" textcolor "#404040"
set bmargin 5
set xlabel sprintf("Frequency bin (fs / %d), DC bin left out", points[1])
set ylabel "Level (dBFS, 0 dBFS = 0.5 V differential peak)"
set xrange [0:points[1] / 2 + 1]
set yrange [floor:0]
set ytics 20
set grid linetype 1 linecolor "#dddddd"
set key top left Left reverse box opaque width 1 spacing 1.3

# Stems from the floor for the transistors, rings for the model
shown(level) = level > floor ? level : NaN
plot transistor using 1:(floor):(0):(shown($2) - floor) with vectors nohead lw 2 lc "#1f4e9c" notitle, \
     '' using 1:(shown($2)) with points pt 7 ps 0.6 lc "#1f4e9c" \
        title sprintf("transistor, SFDR %.2f dB", sfdr_db[1]), \
     model using 1:(shown($2)) with points pt 6 ps 1.4 lw 1.5 lc "#d06010" \
        title sprintf("model, SFDR %.2f dB", sfdr_db[2])
