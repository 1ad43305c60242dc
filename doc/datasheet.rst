timbre-exg datasheet
====================

1. Design
---------

timbre-exg is a fully differential, capacitively coupled ECG front end on
IHP SG13G2 for one 1.08 to 1.32 V supply over 0 to 70 C, with no trim. Each
electrode reaches its summing node (XP, XN) through Cin of 40 pF, and Cfb of
400 fF with a thick-oxide pseudo-resistor closes each side from its output,
so the midband gain is 100 (40 dB). The OTA is a two-stage Miller amplifier
with a weak-inversion thick-oxide PMOS input pair of 800/4 um a side and
load stacks ten times as long, so the loads add almost nothing to the
input-referred flicker noise. The pseudo-resistors close the DC loop from
FBP and FBN, source followers about 0.4 V below the outputs, which puts the
summing nodes near 0.1 V, within the thick-oxide pair's headroom. A
differential-difference CMFB compares level-shifted copies of the outputs
with a matching copy of VCM and steers part of the OTA's tail. A
beta-multiplier reference gives 1 uA outputs, test-mode switches short the
inputs, inject a tester step through Ctest (four Cfb units) and route the
output CM or the bias current to ATEST, and a small logic block (tm_ctrl)
decodes the three test pins.

The OTA and the CMFB are drawn (layout/ota.tcl, layout/cmfb.tcl) and every
bench simulates their extracted netlists; the reference, the capacitor
network, the switches and the logic's drivers are schematic.

2. Ports
--------

The macro's ports are listed below. Every pin is a 1.2 V pin.

=========================  ======  ===========================================
port                       dir     function
=========================  ======  ===========================================
VDD, VSS                   supply  1.08 to 1.32 V
INP, INN                   in      electrode inputs, AC coupled by 40 pF
OUTP, OUTN                 out     differential output, CM at VCM, to the ADC
VCM                        in      output CM reference, 0.5 V, no DC current
TM_SHORT, TM_INJ, TM_MON   in      static test pins, asynchronous
TSTEP                      in      tester step for injection
ATEST                      inout   analog test pin
CLK, RST_N                 in      clock and active-low asynchronous reset
=========================  ======  ===========================================

3. Operating rules
------------------

The host must keep to the rules below; the rows named beside them cover
them.

- Hold RST_N low while the supply comes up. RST_N sets normal mode and the
  settle state, which ties each summing node to its feedback node, without
  CLK (rows recover, tm_reset).
- Give at least 4 rising CLK edges after every change of a test pin and
  after RST_N is released before CLK stops. The mode is final, and the
  settle state ends, on edge 4. CLK may run at up to 10 MHz.
- After an input overload, give a reset pulse of at least 10 ms, then the
  4 CLK edges. The summing nodes settle during the pulse itself, whatever
  the CLK rate; the length is set by the electrode (51 kOhm with 47 nF,
  2.4 ms), which must absorb the step that the settle state puts on INP
  through Cin (rows overload_gain, overload_cm).
- With electrode DC offset present at power-up, hold RST_N until the
  electrodes have settled. The outputs follow whatever of the electrode's
  own recovery is left at the release (doc/failures.rst, failure 15;
  row offset_gain runs with 300 mV settled before RST_N rises).
- Rest TSTEP at VCM within 25 mV from before TM_INJ is asserted until after
  it is released. A 25 mV step on TSTEP then gives a 100 mV differential
  output step (Ctest/Cfb = 4, rows inject and inject_rest).

4. Main figures
---------------

The figures below are from ``signoff run signoff/timbre.toml`` (``make
test``, .ci/run) of 2026-12-25: the OTA and the CMFB extracted (the OTA's
parallel fingers merged, tools/merge_fingers.tcl), every other block on its
schematic. Each range is over tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C)
and ff_hot (ff, 1.32 V, 70 C); CMRR is over 30 fixed-seed mismatch samples
at tt.

=====================================  =================  ============  =========
quantity                               range              worst at      limit
=====================================  =================  ============  =========
midband gain (peak of the gain)        39.83 to 39.90 dB  ff_hot        40 +-0.5
OTA open-loop gain                     83.1 to 88.6 dB    ff_hot        >= 75
input noise, 0.5 Hz to 1 kHz           1.97 to 2.73 uVrms ff_hot        <= 4
input noise at tt                      2.05 uVrms         tt            <= 3
low-pass corner                        30.1 to 42.3 kHz   ss_cold       >= 1 kHz
high-pass corner at 70 C               0.07 to 0.94 Hz    ff_hot        <= 1
CMRR at 50 Hz                          73.9 to 78.2 dB    sample 30     >= 60
phase margin, differential loop        89.9 to 90.0 deg   ff_hot        >= 55
phase margin, CM loop                  52.6 to 64.0 deg   ff_hot        >= 45
supply current                         33.2 uA            tt            <= 56
injection gain less 12.04 dB           -0.10 to -0.16 dB  ff_hot        +-0.3
transient gain, 50 Hz CM interference  39.76 to 39.90 dB  ff_hot        40 +-0.5
ECG record at tt                       39.88 dB           tt            40 +-0.5
reference current after start-up       0.81 to 1.29 uA    ss_cold       0.5 to 2
=====================================  =================  ============  =========

5. Output common mode and recovery
----------------------------------

The output CM is held by the CMFB over the whole output swing. The figures
are from the same run.

======================================================  ==================  =========
case                                                    figure              limit
======================================================  ==================  =========
output CM at rest, distance from VCM                    2.2 to 13.8 mV      <= 15
output CM during a 5 mV-peak differential sine          2.2 to 19.1 mV      <= 30
outputs after power-up with reset, 50 ms                2.2 to 13.8 mV      <= 30
gain after a 300 mV electrode step and a 10 ms reset    39.83 to 39.89 dB   40 +-0.5
outputs after the same recovery                         2.3 to 14.2 mV      <= 30
gain with 300 mV of electrode offset                    39.76 to 39.90 dB   40 +-0.5
body CM step of 100 mV either way, time outside 30 mV   0 ms                <= 1 ms
outputs 25 ms after the body CM step                    0.6 to 18.7 mV      <= 30
======================================================  ==================  =========

A 100 mV step of the body common mode moves both summing nodes by about
80 mV, and no reset is needed: the outputs never leave 30 mV of VCM. The
summing nodes then rest 80 mV above FBP until the pseudo-resistors return
them, which takes hours at 0 C and seconds at 70 C.

6. Summing nodes
----------------

Every bench prints settle_mv, the larger distance of XP from FBP and of XN
from FBN where the bench starts. In the AC benches it is the operating
point solved from the settle state, at most 4.43 mV (ss_cold) in the run of
section 4; this is the balance of the pseudo-resistor against the leakage
of its NMOS diode and settle switch. In the transient benches it is read at
the end of the reset, at most 0.025 mV.

7. Area
-------

The areas of the drawn cells are signoff's figures from ``signoff run
signoff/ota.toml`` and ``signoff run signoff/cmfb.toml`` of 2026-12-25; the
capacitor network's is the sum of its MIM plates.

=========  ==============  ===============================================
cell       area            source
=========  ==============  ===============================================
ota        31,883 um2      drawn, 252.8 by 126.6 um
cmfb       5,944 um2       drawn
capnet     55,660 um2      MIM plate only: 210 units of 16.28 um square
bias       not given       schematic, not drawn
tmsw       not given       schematic, not drawn
tm_ctrl    not given       not yet through the flow
=========  ==============  ===============================================

8. Layout
---------

The drawn cells are shown below, made by ``make pictures`` (layout/png.py)
from the GDS that the layout scripts build.

.. image:: ota.png
   :width: 100%

.. image:: cmfb.png
   :width: 60%

9. Crossings and mismatch
-------------------------

The benches of every block and the AC benches were run once at seven
crossings of the specification's ranges (``make crossings``); no row missed,
and doc/crossings.rst holds every figure. ``make mismatch`` ran 300 samples of
the cmrr, inject and ac benches at tt with seeds other than CI's;
doc/mismatch.rst holds the worst and median sample, every failed sample and
every run that needed ngspice's transient fallback. The figures below are
from those two runs of 2026-12-25.

====================================  ==============================  ===============
quantity                              figure                          run
====================================  ==============================  ===============
CMRR at 50 Hz, 300 samples            72.1 dB worst, 75.7 dB median   make mismatch
midband gain, 300 samples             39.871 to 39.891 dB             make mismatch
injection error, 294 samples          -0.104 to -0.143 dB             make mismatch
output CM at rest, crossings          3.8 to 14.8 mV                  make crossings
CM phase margin, crossings            55.3 to 61.7 deg                make crossings
input noise, crossings                1.87 to 2.56 uVrms              make crossings
high-pass corner at 70 C, crossings   0.08 to 0.80 Hz                 make crossings
====================================  ==============================  ===============

Six inject samples of the mismatch run failed in the bench's start, not in
the macro: their operating point, solved with the logic's outputs still low,
came from ngspice's transient fallback, and one of them began with XP near
3 V (signoff/pending, logic_bench_start).
