# usage: gnuplot -e "data='FILE'; out='PNG'; settle=US; source='TEXT'" scripts/plot_powerup.gp
set terminal pngcairo size 720,480 font ",10"
set output out
set title "Power-up, duty cycle of lop in each carrier period, 100 uV peak\n(".source.")"
set grid
set key top right
set xlabel "time from the start of the 10 us supply ramp (us)"
set ylabel "duty cycle (%)"
set xrange [0:1050]
set yrange [30:100]
set arrow 1 from settle, graph 0 to settle, graph 1 nohead dashtype 2 linecolor "gray40"
set label 1 sprintf("settled at %.1f us", settle) at settle, graph 0.92 offset 1,0
plot data using 1:2 with lines linewidth 1.5 title "lop", \
     45 with lines dashtype 3 linecolor "red" title "45 and 55 %", \
     55 with lines dashtype 3 linecolor "red" notitle
