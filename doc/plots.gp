# Datasheet plots from the tables in build/plots (make plot)
data = "build/plots/"
load data."settings.gp"

set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set grid lc rgb "#dddddd"
set key outside right top box lc rgb "#bbbbbb"

corners = "tt ss_cold ff_hot"
colours = "#2e8b3e #1f5fbf #c0392b"
corner_colour(name) = word(colours, name eq "tt" ? 1 : name eq "ss_cold" ? 2 : 3)
file(name) = data.name.".dat"

# limits of the specification
duty_low = 48.5
duty_high = 51.5
settle_limit = 600
limit_style = "nohead dt 2 lw 1.5 lc rgb '#888888'"

# ---------------------------------------------------------------------------
# settled duty against input duty

set output "doc/duty.png"
set title "Settled output duty against input duty, loop closed\n".run_label
set xlabel "Input duty (%)"
set ylabel "Output duty (%)"
set xrange [44:56]
set xtics 45, 5, 55
set yrange [48:52]
set ytics 0.5
eval "set arrow 1 from graph 0, first duty_low to graph 1, first duty_low ".limit_style
eval "set arrow 2 from graph 0, first duty_high to graph 1, first duty_high ".limit_style
plot for [i = 1:3] file("duty_".word(corners, i)) using 1:2 \
        with linespoints lw 1.5 pt 7 ps 1.2 lc rgb word(colours, i) title word(corners, i)." outp", \
     for [i = 1:3] file("duty_".word(corners, i)) using 1:3 \
        with linespoints lw 1.5 dt 2 pt 9 ps 1.2 lc rgb word(colours, i) title word(corners, i)." outn"
unset arrow

# ---------------------------------------------------------------------------
# loop-open duty against vctl, drawn only when the run holds the model bench

if (have_model) {
    set output "doc/duty_vctl.png"
    set title "Loop-open output duty against vctl, input duty 50 %\n".model_label
    set xlabel "vctl (V)"
    set ylabel "Output duty (%)"
    set autoscale x
    set xtics autofreq
    set yrange [*:*]
    set ytics autofreq
    plot for [i = 1:3] file("shift_".word(corners, i)) using 1:2 \
            with linespoints lw 1.5 pt 7 ps 0.6 lc rgb word(colours, i) title word(corners, i)." outp", \
         for [i = 1:3] file("shift_".word(corners, i)) using 1:3 \
            with linespoints lw 1.5 dt 2 pt 9 ps 0.6 lc rgb word(colours, i) title word(corners, i)." outn", \
         for [i = 1:3] file("vfix_".word(corners, i)) using 1:2 \
            with lines lw 1 dt 3 lc rgb word(colours, i) title word(corners, i)." vfix"
}

# ---------------------------------------------------------------------------
# model against transistors: settled duty, and the step

if (have_model) {
    set output "doc/model_duty.png"
    set title "Settled duty, model against transistors, step bench\n".model_label
    set xlabel "Input duty (%)"
    set ylabel "Output duty (%)"
    set xrange [44:56]
    set xtics 45, 5, 55
    set yrange [49:51.5]
    set ytics 0.25
    plot for [i = 1:3] file("agree_".word(corners, i)) using 1:4 \
            with linespoints lw 1.5 pt 7 ps 1.2 lc rgb word(colours, i) title word(corners, i)." transistors, outp", \
         for [i = 1:3] file("agree_".word(corners, i)) using 1:2 \
            with linespoints lw 1.5 dt 2 pt 6 ps 1.6 lc rgb word(colours, i) title word(corners, i)." model, outp", \
         for [i = 1:3] file("agree_".word(corners, i)) using 1:5 \
            with linespoints lw 1.5 pt 9 ps 1.2 lc rgb word(colours, i) title word(corners, i)." transistors, outn", \
         for [i = 1:3] file("agree_".word(corners, i)) using 1:3 \
            with linespoints lw 1.5 dt 2 pt 8 ps 1.6 lc rgb word(colours, i) title word(corners, i)." model, outn"

    set output "doc/model_step.png"
    set title "Cycle duty of outp, input duty 45 -> 55 -> 45 %\n".model_label
    set xlabel "Time (ns)"
    set ylabel "Cycle duty (%)"
    set xrange [350:1000]
    set xtics 100
    set yrange [38:62]
    set ytics 2
    eval "set arrow 1 from graph 0, first duty_low to graph 1, first duty_low ".limit_style
    eval "set arrow 2 from graph 0, first duty_high to graph 1, first duty_high ".limit_style
    plot for [i = 1:3] file("step_transistor_".word(corners, i)) using 1:2 \
            with lines lw 1.5 lc rgb word(colours, i) title word(corners, i)." transistors", \
         for [i = 1:3] file("step_model_".word(corners, i)) using 1:2 \
            with lines lw 1.5 dt 2 lc rgb word(colours, i) title word(corners, i)." model"
    unset arrow
}

# ---------------------------------------------------------------------------
# duty of each cycle after the supply ramp

set output "doc/startup.png"
set title sprintf("Duty of each cycle after the 50 ns supply ramp, input duty %d %%\n%s", startup_duty, run_label)
set xlabel "Time from the end of the ramp (ns)"
set ylabel "Cycle duty (%)"
set xrange [0:900]
set xtics 100
set yrange [30:70]
set ytics 5
eval "set arrow 1 from graph 0, first duty_low to graph 1, first duty_low ".limit_style
eval "set arrow 2 from graph 0, first duty_high to graph 1, first duty_high ".limit_style
eval "set arrow 3 from first settle_limit, graph 0 to first settle_limit, graph 1 ".limit_style
set label 1 sprintf("%g ns", settle_limit) at first settle_limit + 5, graph 0.05 tc rgb "#666666"
plot for [name in startup_corners] file("startup_".name."_outp") using 1:2 \
        with lines lw 1.5 lc rgb corner_colour(name) title name." outp", \
     for [name in startup_corners] file("startup_".name."_outn") using 1:2 \
        with lines lw 1.5 dt 2 lc rgb corner_colour(name) title name." outn"
unset arrow
unset label

# ---------------------------------------------------------------------------
# output waveform at the end of the clock run

set output "doc/waveform.png"
set title sprintf("Outputs at %s, input duty %d %%, end of the clock run\n%s", wave_corner, wave_duty, run_label)
set xlabel "Time (ns)"
set ylabel "Voltage (V)"
set autoscale x
set xtics autofreq
set yrange [-0.1:1.8]
set ytics 0.2
plot file("wave_".wave_corner) using 1:2 with lines lw 1.5 lc rgb "#1f5fbf" title "outp", \
     file("wave_".wave_corner) using 1:3 with lines lw 1.5 lc rgb "#c0392b" title "outn", \
     wave_half with lines dt 2 lw 1 lc rgb "#888888" title "vdd/2"

# ---------------------------------------------------------------------------
# drawn cells, one colour a layer

layers = "nwell diff poly li met1 met2 met3 met4"
layer_colours = "#e8e0a0 #40b040 #d03030 #9070d0 #3070e0 #d040c0 #20b0c0 #e08020"
layer_opacity = "0.45 0.7 0.7 0.25 0.25 0.45 0.5 0.7"

unset grid
set size ratio -1
set autoscale fix
set offsets 1, 1, 1, 1
set rmargin at screen 0.84
set key at screen 0.99, screen 0.88 nobox reverse Left

do for [cell in "dcc_core dcc_outbuf"] {
    set output "doc/".cell.".png"
    set title "Drawn cell ".cell.", from build/layout/".cell.".gds"
    set xlabel "x (um)"
    set ylabel "y (um)"
    set xrange [*:*]
    set yrange [*:*]
    if (cell eq "dcc_core") { set xtics 10; set ytics 10 } else { set xtics 2; set ytics 2 }
    plot for [i = 1:words(layers)] file("layout_".cell."_".word(layers, i)) \
            using (($1 + $3) / 2):(($2 + $4) / 2):(($3 - $1) / 2):(($4 - $2) / 2) \
            with boxxyerror fill transparent solid real(word(layer_opacity, i)) noborder \
            lc rgb word(layer_colours, i) title word(layers, i)
}
