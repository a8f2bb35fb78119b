# Datasheet plots from the run folders of `signoff run` (or `signoff sim`).
# gnuplot -e "runs='build/signoff/duiker_beam/spec'; out='doc'" scripts/plots.gp, or make plots

if (!exists("runs")) runs = "build/signoff/duiker_beam/spec"
if (!exists("out")) out = "doc"

corners = "tt ss_cold ff_hot"
set datafile columnheaders
set terminal pngcairo size 900,420 font "Sans,10" noenhanced
set grid
set key top right

# BURST EDGES
# BEN crosses mid-rail at 50 ns and again 200 ns later in the burst bench.
set output out."/burst_edges.png"
set multiplot layout 1,2
set xlabel "time from BEN rising (ns)"
set ylabel "laser current (mA)"
set xrange [-2:14]
set yrange [-0.5:12]
plot for [i=1:3] runs."/burst/".word(corners, i)."/burst.dat" \
    using (($1 - 50e-9)*1e9):(column("v(ild)")) with lines lw 1.5 title word(corners, i)
set xlabel "time from BEN falling (ns)"
set xrange [-2:6]
set logscale y
set yrange [0.001:20]
set ylabel "laser current (mA), 20 uA limit dashed"
plot for [i=1:3] runs."/burst/".word(corners, i)."/burst.dat" \
    using (($1 - 250e-9)*1e9):(column("v(ild)") > 1e-4 ? column("v(ild)") : 1e-4) with lines lw 1.5 title word(corners, i), \
    0.02 with lines dt 2 lc "black" notitle
unset multiplot
unset logscale y
set yrange [*:*]

# CALIBRATION WINDOW
# The system bench at tt from codes 8 LSB high: the codes of each load, as its post script
# printed them, and the light.
if (!exists("system_run")) system_run = runs."/system/tt_code_offset_8"
folder = system_run
codes = "< awk '/^load_.._ns/ {t = $3} /^load_.._bias/ {b = $3} /^load_.._mod/ {print t, b, $3} /^final_mod_code/ {print 3100, b, $3}' ".folder."/post.log"
set output out."/calibration_window.png"
set multiplot layout 1,2
set xlabel "time (us)"
set xrange [0:3.1]
set ylabel "code"
set yrange [0:63]
unset datafile columnheaders
plot codes using ($1*1e-3):2 with steps lw 1.5 title "BIAS_CODE", \
     codes using ($1*1e-3):3 with steps lw 1.5 title "MOD_CODE"
set datafile columnheaders
set ylabel "optical power (mW)"
set yrange [0:10]
plot folder."/system.dat" using ($1*1e6):(column("v(po)")) with lines lw 0.5 title "laser light"
unset multiplot

# MODEL OVER TEMPERATURE
# Burst power and extinction ratio after the window at each point, both agings, each corner's
# block parameters. The sweep passes some temperatures twice, so the points are not joined.
unset datafile columnheaders
set key top center maxrows 3 width -2
set output out."/model_temperature.png"
set multiplot layout 1,2
set xlabel "laser temperature (C)"
set xrange [-45:90]
sweep(i) = "< grep '^point' ".runs."/model/".word(corners, i)."/model_sweep.txt"
set ylabel "average power against 4 mW (dB)"
set yrange [-0.5:0.5]
plot for [i=1:3] sweep(i) using 3:($5 == 0 ? $13 : NaN) with points pt 7 ps 0.7 lc i title word(corners, i)." new", \
     for [i=1:3] sweep(i) using 3:($5 > 0 ? $13 : NaN) with points pt 6 ps 0.9 lc i title word(corners, i)." aged 10%"
set ylabel "extinction ratio less 10 dB (dB)"
set yrange [-1.5:1.5]
plot for [i=1:3] sweep(i) using 3:($5 == 0 ? $15 : NaN) with points pt 7 ps 0.7 lc i title word(corners, i)." new", \
     for [i=1:3] sweep(i) using 3:($5 > 0 ? $15 : NaN) with points pt 6 ps 0.9 lc i title word(corners, i)." aged 10%"
unset multiplot

# WAKE
# The wake bench at each corner: SLEEP falls at 50 ns with BEN held high, and READY lets the
# burst through 80 CLK periods later.
set datafile columnheaders
set key top left
set output out."/wake.png"
set multiplot layout 1,2
set xlabel "time from SLEEP falling (us)"
set xrange [-0.2:3.5]
set ylabel "VCASN (V)"
set yrange [0:2]
plot for [i=1:3] runs."/wake/".word(corners, i)."/wake.dat" \
    using (($1 - 50.1e-9)*1e6):(column("v(xdut.vcasn)")) with lines lw 1.5 title word(corners, i)
set xlabel "time from READY rising (ns)"
set xrange [-5:25]
set ylabel "laser current (mA)"
set yrange [-0.5:14]
plot for [i=1:3] runs."/wake/".word(corners, i)."/wake.dat" \
    using (($1 - 3220.5e-9)*1e9):(column("v(ild)")) with lines lw 1.5 title word(corners, i)
unset multiplot
