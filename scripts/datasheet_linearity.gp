# Generates doc/datasheet_linearity.png: held value and its deviation from the best-fit line
data = ARG1
set terminal pngcairo size 640,400 font "sans,10" noenhanced
set output ARG2

corners = "tt ss_cold ff_hot"
colours = "#1f4e9c #2e8b57 #c0392b"
set style data linespoints
set grid lc rgb "#dddddd"
set key top left
set xrange [0.3:1.6]

set multiplot
set lmargin 10
set rmargin 3

# held value
set size 1,0.55
set origin 0,0.45
set bmargin 0
set tmargin 1
set format x ""
set ylabel "held value (V)"
plot for [i=1:3] sprintf("%s/linearity_%s.dat", data, word(corners, i)) using 1:2 \
    title word(corners, i) lc rgb word(colours, i) pt 7 ps 0.6

# deviation
set size 1,0.45
set origin 0,0
set tmargin 0.5
set bmargin 3.5
set format x "%g"
set xlabel "photodiode voltage at the sample (V)"
set ylabel "deviation (mV)"
set key off
plot for [i=1:3] sprintf("%s/linearity_%s.dat", data, word(corners, i)) using 1:3 \
    lc rgb word(colours, i) pt 7 ps 0.6

unset multiplot
