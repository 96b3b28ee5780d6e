# ----------------------------------------------------------------------------
# curves.gp   datasheet curves from the model and transistor runs
# ----------------------------------------------------------------------------
#
# gnuplot -e "data='DIR'; out='DIR'" doc/plots/curves.gp
# DIR holds sweep.csv and steps.csv (model, tt), points.csv (transistors, tt),
# startup.csv and ripple.csv (transistors, tt).

set terminal pngcairo size 640,400 font ",10"
set datafile separator ","
set key autotitle columnhead
set grid

# VNEG error and efficiency against load
set output out."/curve_load.png"
set xlabel "load current (mA)"
set ylabel "VNEG error (%)"
set y2label "efficiency (%)"
set ytics nomirror
set y2tics
set yrange [-3:3]
set y2range [20:50]
set key bottom center
plot data."/sweep.csv" using 1:2 with linespoints title "error, model", \
     data."/points.csv" using 1:2 with points pointtype 7 title "error, transistors", \
     data."/sweep.csv" using 1:4 axes x1y2 with linespoints title "efficiency, model", \
     data."/points.csv" using 1:3 axes x1y2 with points pointtype 5 title "efficiency, transistors"
unset y2label
unset y2tics
set ytics mirror
set autoscale y

# Start-up from enable at 1 mA
set output out."/curve_startup.png"
set xlabel "time (us)"
set ylabel "VNEG (V)"
set yrange [-6.5:0.5]
set key top right
plot data."/startup.csv" using 1:2 with lines title "transistors, tt, 6 kOhm"

# Ripple at 1 mA
set output out."/curve_ripple.png"
set autoscale y
plot data."/ripple.csv" using 1:2 with lines title "transistors, tt, 6 kOhm"

# Load steps between 0.1 and 1 mA
set output out."/curve_steps.png"
set ylabel "VNEG (V)"
set yrange [-6.4:-5.6]
set y2label "load (kOhm)"
set y2range [0:70]
set y2tics
set ytics nomirror
plot data."/steps.csv" using 1:2 with lines title "VNEG, model, tt", \
     data."/steps.csv" using 1:($3 / 1000) axes x1y2 with lines title "load"
