# usage: gnuplot -e "data='FILE'; out='PNG'; source='TEXT'" scripts/plot_discriminator.gp
set terminal pngcairo size 720,480 font ",10"
set output out
set title "Discriminator curve, 1 mV peak at the pins (".source.")"
set grid
set key top left
set xlabel "carrier offset from 455 kHz (kHz)"
set ylabel "dout (V)"
set xrange [-7:7]
set xtics 3
plot for [block=0:*] data index block using 1:2 with linespoints pointtype 7 title columnheader(1)
