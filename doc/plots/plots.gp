# Datasheet plots from the plot runs of `make plots`; run from the project root.
# gnuplot -e "dir='build/plots'" doc/plots/plots.gp

set terminal pngcairo size 720,480 font "sans,10" noenhanced
set grid
set key top right

# read butterfly at sf_hot, 1.62 V
set output "doc/plots/butterfly.png"
set title "Read butterfly, sf_hot at 1.62 V, schematic, no mismatch"
set xlabel "q (V)"
set ylabel "qb (V)"
set size square
set xrange [0:1.7]
set yrange [0:1.7]
plot dir."/snm/spec/snm/sf_hot/butterfly_q.dat" using 2:4 with lines lw 2 title "qb against forced q", \
     dir."/snm/spec/snm/sf_hot/butterfly_qb.dat" using 2:4 with lines lw 2 title "q against forced qb"
set size nosquare
set autoscale

# read of row 10 at tt, whole macro
set output "doc/plots/read.png"
set title "Read of row 10 (cycle 5), column 0, tt, extracted column"
set key right center
set xlabel "time (ns)"
set ylabel "V"
set xrange [54.5:58.5]
set yrange [-0.1:1.95]
plot dir."/access/spec/access/tt/read.dat" using ($1*1e9):2 with lines title "clk", \
     "" using ($1*1e9):4 with lines lw 2 title "wl10", \
     "" using ($1*1e9):8 with lines lw 2 title "bl0", \
     "" using ($1*1e9):10 with lines lw 2 title "blb0", \
     "" using ($1*1e9):12 with lines title "sae", \
     "" using ($1*1e9):14 with lines lw 2 title "dout0"
set autoscale
set key default

# write of cell 0 at fs_cold, 1 over 0
set output "doc/plots/write.png"
set title "Write of 1 over 0, column cell 0, fs_cold, extracted column, no mismatch"
set key right center
set xlabel "time (ns)"
set ylabel "V"
set xrange [1:4.5]
set yrange [-0.1:1.75]
plot dir."/write/spec/write/fs_cold/write.dat" using ($1*1e9):2 with lines lw 2 title "wl", \
     "" using ($1*1e9):4 with lines lw 2 title "q", \
     "" using ($1*1e9):6 with lines lw 2 title "qb", \
     "" using ($1*1e9):8 with lines title "bl", \
     "" using ($1*1e9):10 with lines title "blb"
set autoscale
set key default

# sense offset over the 30 mismatch samples at ff
set output "doc/plots/offset.png"
set title "Sense amplifier offset, 30 mismatch samples, ff, extracted column"
set xlabel "offset, midway between the two latch histories (mV)"
set ylabel "samples"
set style fill solid 0.6 border -1
set boxwidth 0.9
set yrange [0:*]
set ytics 1
bin(x) = floor(x) + 0.5
plot dir."/offset.dat" using (bin($2)):(1.0) smooth frequency with boxes notitle
set style fill empty
set ytics autofreq
set autoscale

# read access at each corner, model against transistors
set output "doc/plots/model_access.png"
set title "Read access, clock edge to dout, model and extracted column (model bench)"
set xlabel "corner"
set ylabel "ns"
set yrange [0:6.5]
set xrange [-0.6:4.6]
set key top left horizontal
set style fill solid 0.7 border -1
set boxwidth 0.35
plot dir."/model.dat" using ($1-0.18):3:xtic(2) with boxes title "model", \
     "" using ($1+0.18):4 with boxes title "transistors, extracted column", \
     5 with lines dashtype 2 lc rgb "black" title "limit"
