# Generates doc/datasheet_offset.png: comparator offset of the 30 mismatch samples at each corner
data = ARG1
set terminal pngcairo size 640,400 font "sans,10" noenhanced
set output ARG2

corners = "tt ss_cold ff_hot"
colours = "#1f4e9c #2e8b57 #c0392b"
sigmas = ARG3." ".ARG4." ".ARG5
set grid ytics lc rgb "#dddddd"
set key top left
set xlabel "input offset (mV), 1 mV bins"
set ylabel "samples"
set yrange [0:10]
set boxwidth 0.27
set style fill solid 0.8 noborder

plot for [i=1:3] sprintf("%s/offset.dat", data) using ($1 + (i - 2) * 0.28):(column(i + 1)) with boxes \
    title sprintf("%s, sigma %.2f mV", word(corners, i), real(word(sigmas, i))) lc rgb word(colours, i)
