waveform = ARG1                 # time and value, as ngspice wrdata writes them
png = ARG2
caption = ARG3
half_lsb = 0.5 / 1024             # 10 bits over 1 V differential peak to peak
floor = 1e-6

if (!exists("start") || !exists("stop") || !exists("mark")) {
    exit error "step.gp needs start, stop and mark, in seconds"
}
if (stop <= start || mark < start || mark > stop) {
    exit error "step.gp needs start < stop and mark between them"
}

# WAVEFORM CHECKS
# Every data line must give a time and a value, in time order
stats waveform using (1) nooutput
if (!exists("STATS_records") || STATS_records == 0) {
    exit error waveform.": no samples"
}
lines = STATS_records
previous = -1.0
backwards = 0
stats waveform using 1:($1 < previous ? backwards = backwards + 1 : 0, previous = $1, $2) nooutput
if (STATS_records != lines || STATS_invalid > 0) {
    exit error sprintf("%s: %d of %d lines are not a time and a value", waveform, lines - STATS_records + STATS_invalid, lines)
}
if (backwards > 0) {
    exit error sprintf("%s: %d times lie before the line above", waveform, backwards)
}
if (start < STATS_min_x || stop > STATS_max_x) {
    exit error sprintf("%s: window %.3f to %.3f ns lies outside the waveform, %.3f to %.3f ns", waveform, \
        start * 1e9, stop * 1e9, STATS_min_x * 1e9, STATS_max_x * 1e9)
}

# FINAL VALUE AND MARK
# Straight line between the samples on either side of each instant
bracket(time, value) = time <= instant ? (t_low = time, v_low = value) : \
    (t_high > instant ? 0 : (t_high = time, v_high = value))
array instants[2] = [stop, mark]
array levels[2]
do for [index = 1:2] {
    instant = instants[index]
    t_high = -1.0
    stats waveform using (bracket($1, $2)) nooutput
    levels[index] = t_high > instant ? v_low + (v_high - v_low) * (instant - t_low) / (t_high - t_low) : v_low
}
final = levels[1]
mark_error = levels[2] - final

stats waveform using ($1 >= start && $1 <= stop ? $2 : NaN) nooutput
low = STATS_min < final ? STATS_min : final
high = STATS_max > final ? STATS_max : final
margin = 0.06 * (high - low) > 0.001 ? 0.06 * (high - low) : 0.001

volts(value) = abs(value) >= 1.0 ? sprintf("%.3f V", value) : \
    abs(value) >= 1e-3 ? sprintf("%.2f mV", value * 1e3) : sprintf("%.1f µV", value * 1e6)
nanoseconds(time) = (time - start) * 1e9
span = nanoseconds(stop)
mark_x = nanoseconds(mark)
clamped(error) = abs(error) < floor ? floor : abs(error) > 1.0 ? 1.0 : abs(error)

# PAGE
set encoding utf8
set terminal pngcairo size 800,500 font "DejaVu Sans,10" noenhanced
set output png
set multiplot title sprintf("Differential output from %.2f ns to %.2f ns", start * 1e9, stop * 1e9)
set label 1 caption at screen 0.015, 0.03 font ",9" textcolor "#404040"
set lmargin at screen 0.11
set rmargin at screen 0.96
set xrange [0:span]
set grid linetype 1 linecolor "#dddddd"
set key off
set arrow 1 from first mark_x, graph 0 to first mark_x, graph 1 nohead dt 2 lw 1.5 lc "#b00000"

# OUTPUT PANEL
# The labels go in the half away from the settled trace
set tmargin at screen 0.90
set bmargin at screen 0.54
set format x ""
set ylabel "Output (V)"
set yrange [low - margin:high + margin]
label_y = final > (low + high) / 2 ? 0.30 : 0.80
set label 2 sprintf("next stage samples at %.1f ns", mark_x) at first mark_x, graph label_y \
    right offset -1, 0 textcolor "#b00000"
set label 3 "error ".volts(mark_error) at first mark_x, graph label_y right offset -1, -1.2 textcolor "#b00000"
plot waveform using (nanoseconds($1)):2 with lines lw 1.5 lc "#1f4e9c"
unset label

# ERROR PANEL
set tmargin at screen 0.50
set bmargin at screen 0.16
set format x "%g"
set xlabel sprintf("Time after %.2f ns (ns)", start * 1e9)
set ylabel "|Error| (V)"
set logscale y
set yrange [floor:1.0]
set ytics ("1 µV" 1e-6, "10 µV" 1e-5, "100 µV" 1e-4, "1 mV" 1e-3, "10 mV" 1e-2, "100 mV" 0.1, "1 V" 1.0)
set arrow 2 from graph 0, first half_lsb to graph 1, first half_lsb nohead dt 3 lc "#707070"
set label 4 "0.5 LSB" at graph 0.01, first half_lsb * 1.8 font ",9" textcolor "#505050"
set object 1 circle at first mark_x, first clamped(mark_error) size screen 0.005 fillstyle solid noborder fc "#b00000" front
plot waveform using (nanoseconds($1)):(clamped($2 - final)) with lines lw 1.5 lc "#1f4e9c"

unset multiplot
