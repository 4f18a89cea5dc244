# usage: gnuplot -e "data='FILE'; out='PNG'; source='TEXT'" scripts/plot_limiter_ac.gp
set terminal pngcairo size 720,640 font ",10"
set output out
set multiplot layout 2,1 title "Limiter gain and phase, limp - limn over inp - inn (".source.")"
set grid
set logscale x
set format x "10^{%T}"
set xrange [100:1e8]
set arrow 1 from 455e3, graph 0 to 455e3, graph 1 nohead dashtype 2 linecolor "gray40"

set ylabel "gain (dB)"
set yrange [-20:80]
set key bottom center
plot data using 1:2 with lines linewidth 2 title "differential gain", \
     60 with lines dashtype 3 linecolor "red" title "60 dB limit"

set xlabel "frequency (Hz)"
set ylabel "phase (deg)"
set autoscale y
set ytics 90
unset key
plot data using 1:3 with lines linewidth 2
unset multiplot
