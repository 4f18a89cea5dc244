# usage: gnuplot -e "data='FILE'; out='PNG'; source='TEXT'" scripts/plot_fsk4.gp
set terminal pngcairo size 720,480 font ",10"
set output out
set title "4-FSK record, 3.2 kb/s, dout at the symbol centres (".source.")"
set grid
set key outside right
set xlabel "symbol"
set ylabel "dout (V)"
set xrange [-1:64]
deviation(symbol) = symbol == 0 ? -4.8 : symbol == 1 ? -1.6 : symbol == 2 ? 1.6 : 4.8
plot for [symbol=0:3] data using 1:($2 == symbol ? $4 : 1/0) with points pointtype 7 title sprintf("%+.1f kHz", deviation(symbol))
