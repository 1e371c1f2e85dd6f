# Generates doc/datasheet_frames.png: code and brightest held value over the frames of system_tt, and the final held values
data = ARG1
set terminal pngcairo size 640,400 font "sans,10" noenhanced
set output ARG2
vref = real(ARG3)
vref_half = real(ARG4)

set grid lc rgb "#dddddd"
set multiplot layout 1,2 margins 0.08,0.97,0.3,0.9 spacing 0.2,0

# code of each frame, with the decision taken at its end
set title "code of each frame"
set xlabel "frame"
set ylabel "code (integration time / 1.25 ms)"
set xrange [-0.7:*]
set yrange [0:9]
set ytics 1
set key below maxrows 2 samplen 2
set boxwidth 0.7
set style fill solid 0.35 noborder
set y2label "brightest held (V)" offset -1,0
set y2range [0:1.8]
set y2tics 0.3
set ytics nomirror
plot data."/frames.dat" using 1:3 with boxes lc rgb "#1f4e9c" title "code", \
     "" using 1:6 axes x1y2 with linespoints pt 7 ps 0.7 lc rgb "#444444" title "brightest held", \
     "" using 1:($4 > 0 ? $3 : 1/0) with points pt 11 ps 1.2 lc rgb "#c0392b" title "saturated, steps down", \
     "" using 1:($5 > 0 ? $3 : 1/0) with points pt 9 ps 1.2 lc rgb "#2e8b57" title "low swing, steps up"

# held values at the end of the run against the two thresholds
unset y2label
unset y2tics
set ytics mirror
stats data."/held.dat" using 2 nooutput
brightest = STATS_min
set title "held values at the end (V)"
set xlabel "channel"
unset ylabel
set xrange [-1:16]
set yrange [0.2:1.8]
set xtics 0,3,15
set ytics autofreq
set key below maxrows 2 samplen 2
plot data."/held.dat" using 1:2 with points pt 7 ps 0.9 lc rgb "#1f4e9c" title "channel", \
     "" using 1:($2 == brightest ? $2 : 1/0) with points pt 6 ps 2 lw 2 lc rgb "#1f4e9c" title "brightest", \
     vref with lines dt 2 lc rgb "#c0392b" title "vref", \
     vref_half with lines dt 2 lc rgb "#2e8b57" title "vref_half"

unset multiplot
