#------------------------------------------------------------------------------
# curves.gp  datasheet curves from the benches' data files
#------------------------------------------------------------------------------
# gnuplot -e "spec='build/signoff/timbre/spec'; out='doc'" doc/curves.gp
# reads what benches/ac.sp, noise.sp and ecg.sp wrote in their run folders
# (ac_gain.dat at each corner, inoise.dat and ecg.dat at tt); the passband
# curve is the ac gain from 0.1 Hz to 10 kHz at tt and ff_hot.

if (!exists("spec")) spec = 'build/signoff/timbre/spec'
if (!exists("out")) out = 'doc'

set terminal pngcairo size 640,400 font ",10"
set grid
set key bottom center

# ---- closed-loop gain ----------------------------------------------------------

set output out.'/gain.png'
set logscale x
set format x "10^{%L}"
set xlabel "frequency (Hz)"
set ylabel "OUTP - OUTN over INP - INN (dB)"
set xrange [1e-4:1e6]
set yrange [0:45]
plot spec.'/ac/tt/ac_gain.dat'      using 1:2 with lines lw 2 title "tt, 1.2 V, 27 C", \
     spec.'/ac/ss_cold/ac_gain.dat' using 1:2 with lines lw 2 title "ss, 1.08 V, 0 C", \
     spec.'/ac/ff_hot/ac_gain.dat'  using 1:2 with lines lw 2 title "ff, 1.32 V, 70 C"

# ---- passband ------------------------------------------------------------------

set output out.'/passband.png'
set xrange [0.1:1e4]
set yrange [39.4:40.1]
set ylabel "OUTP - OUTN over INP - INN (dB)"
set key at 300, 39.72 center
plot spec.'/ac/tt/ac_gain.dat'      using 1:2 with lines lw 2 title "tt, 1.2 V, 27 C", \
     spec.'/ac/ff_hot/ac_gain.dat'  using 1:2 with lines lw 2 title "ff, 1.32 V, 70 C", \
     39.5 with lines dt 2 lc rgb "black" title "specification's least gain"

# ---- input-referred noise density ---------------------------------------------

set output out.'/noise.png'
set logscale xy
set format y "10^{%L}"
set xlabel "frequency (Hz)"
set ylabel "input-referred noise (V/rtHz)"
set xrange [0.1:1e5]
set yrange [*:*]
set key top right
plot spec.'/noise/tt/inoise.dat'      using 1:2 with lines lw 2 title "tt", \
     spec.'/noise/ss_cold/inoise.dat' using 1:2 with lines lw 2 title "ss_cold" noenhanced, \
     spec.'/noise/ff_hot/inoise.dat'  using 1:2 with lines lw 2 title "ff_hot" noenhanced

# ---- ECG record ---------------------------------------------------------------

set output out.'/ecg.png'
unset logscale
set format x "%g"
set format y "%g"
set xlabel "time (s)"
set ylabel "input x 100, output (mV)"
set xrange [0.2:1.2]
set yrange [*:*]
set key top right
plot spec.'/ecg/tt/ecg.dat' using 1:($2 * 1e5) with lines lw 2 title "(INP - INN) x 100", \
     spec.'/ecg/tt/ecg.dat' using 3:($4 * 1e3) with lines lw 1 title "OUTP - OUTN"
