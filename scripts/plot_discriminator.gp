# usage: gnuplot -e "data='FILE'; out='PNG'" scripts/plot_discriminator.gp
set terminal pngcairo size 700,460 font ",10"
set output out
set title "Discriminator curve, dout against carrier offset (schematic, discriminator bench)"
set xlabel "carrier offset from 455 kHz (kHz)"
set ylabel "dout (V)"
set grid
set key top left
plot for [column=2:4] data using 1:column with linespoints title columnheader(column)
