# usage: gnuplot -e "data='FILE'; out='PNG'; source='TEXT'" scripts/plot_waveform.gp
set terminal pngcairo size 1000,760 font ",10"
set output out
set multiplot layout 3,2 title "Whole chain at tt, 1 mV peak at +3 kHz (".source.", waveform bench)"
set grid
set key top right
set xlabel "time (us)"

set title "limiter output, 70 to 75 us"
set xrange [70:75]
set ylabel "V"
plot data using ($1*1e6):($2-$3) with lines title "limp - limn"

set title "driver outputs"
plot data using ($1*1e6):4 with lines title "lop", data using ($1*1e6):5 with lines title "gp"

set title "tank"
plot data using ($1*1e6):($6-$7) with lines title "tkp - vtk"

set title "detector output"
plot data using ($1*1e6):8 with lines title "pdp"

set title "detector and buffer output, whole record"
set xrange [0:80]
plot data using ($1*1e6):8 with lines title "pdp", data using ($1*1e6):9 with lines lw 2 title "dout"

set title "tank, whole record"
plot data using ($1*1e6):($6-$7) with lines title "tkp - vtk"
unset multiplot
