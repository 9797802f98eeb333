# Doherty action of the PA at f0: Pout and PAE against Pin, and both stages'
# fundamental collector currents and the carrier's load against Pout, from
# the columns of `lengthsizer action-data`. `make views` runs it with
#   gnuplot -e "data='DATA'; out='PNG'" doc/views/doherty_action.gp
# Steps past the crossing of 3.8 V from collector to base are drawn open.
if (!exists("data") || !exists("out")) { print "doherty_action.gp: give data and out"; exit status 2 }

set terminal pngcairo size 900,380 font "sans,9"
set output out
set datafile commentschars "#"
set multiplot layout 1,2

usable(x, flag) = flag > 0 ? x : NaN
past(x, flag) = flag > 0 ? NaN : x

set title "Pout and PAE against drive"
set xlabel "Pin, dBm of available power"
set ylabel "Pout, dBm"
set y2label "PAE, %"
set ytics nomirror
set y2tics
set grid
set key top left
plot data using 1:(usable($2,$7)) with linespoints pt 7 lc rgb "#1f4e99" title "Pout", \
     data using 1:(past($2,$7)) with points pt 6 lc rgb "#1f4e99" notitle, \
     data using 1:(usable($3,$7)) axes x1y2 with linespoints pt 5 lc rgb "#b03a2e" title "PAE", \
     data using 1:(past($3,$7)) axes x1y2 with points pt 4 lc rgb "#b03a2e" notitle

set title "Currents and carrier load against Pout"
set xlabel "Pout, dBm"
set ylabel "fundamental collector current, mA"
set y2label "carrier load, ohm"
set key left center
plot data using 2:(usable($4,$7)) with linespoints pt 7 lc rgb "#1f4e99" title "carrier", \
     data using 2:(past($4,$7)) with points pt 6 lc rgb "#1f4e99" notitle, \
     data using 2:(usable($5,$7)) with linespoints pt 5 lc rgb "#2e8b57" title "peaking", \
     data using 2:(past($5,$7)) with points pt 4 lc rgb "#2e8b57" notitle, \
     data using 2:(usable($6,$7)) axes x1y2 with linespoints pt 9 lc rgb "#7d3c98" title "carrier load", \
     data using 2:(past($6,$7)) axes x1y2 with points pt 8 lc rgb "#7d3c98" notitle
unset multiplot
