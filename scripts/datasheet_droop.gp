# Generates doc/datasheet_droop.png: change of the held value over 1 ms at 70 C
data = ARG1
set terminal pngcairo size 640,400 font "sans,10" noenhanced
set output ARG2

corners = "tt ss_cold ff_hot"
colours = "#1f4e9c #2e8b57 #c0392b"
set style data lines
set grid lc rgb "#dddddd"
set key bottom left
set xrange [0:1]
set xlabel "time since the photodiode reset started (ms)"
set ylabel "change of the held value (mV)"

# solid near the top of the span (photodiode at 1.55 V), dashed near the bottom (0.35 V)
plot for [i=1:3] sprintf("%s/droop_high_%s.dat", data, word(corners, i)) using 1:2 \
        title sprintf("%s, held near 1.6 V", word(corners, i)) lc rgb word(colours, i) lw 2, \
     for [i=1:3] sprintf("%s/droop_low_%s.dat", data, word(corners, i)) using 1:2 \
        title sprintf("%s, held near 0.63 V", word(corners, i)) lc rgb word(colours, i) lw 2 dt 2
