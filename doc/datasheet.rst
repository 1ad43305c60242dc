timbre-exg datasheet (first cut, schematic)
===========================================

Fully differential, capacitively coupled ECG front end on IHP SG13G2.
Every figure is from the schematic with estimated wire loads, from
``signoff run signoff/timbre.toml`` of 2026-12-25; README.md has the full
table with the corner of each worst value.

Main figures
------------

================================  ==================  =========================
quantity                          value               corner
================================  ==================  =========================
midband gain                      39.81 to 39.87 dB   ff_hot to ss_cold
input noise, 0.5 Hz to 1 kHz      1.97 to 2.52 uVrms  ss_cold to ff_hot
high-pass corner                  0.009 Hz            tt
high-pass corner at 70 C          0.62 Hz             ff_hot
low-pass corner                   30.4 to 43.2 kHz    ss_cold to ff_hot
CMRR at 50 Hz, 30 samples         78.1 dB worst       tt
supply current                    32.6 uA             tt
phase margin, DM / CM             90.3 / 70.9 deg     worst, ff_hot
================================  ==================  =========================

Power-up: with RST_N held low through a 1 ms supply ramp and released at
2 ms, both outputs are within 1.2 mV (tt), 22.6 mV (ss_cold) and 27.1 mV
(ff_hot) of VCM at 50 ms (row recover). The settle switches tie each summing
node to its feedback node through 17 to 54 kOhm while SETTLE is high, so the
summing nodes settle during the reset itself. In the waveforms of that run at
ss_cold the outputs stand at 0.5226 V from 1 ms, before SETTLE is released:
the 22.6 mV is the output CM's static offset from VCM, not a recovery
still under way. Recovery from a body CM step
and from an overload without a reset are not simulated yet.

The output CM stays within 30 mV of VCM for a 5 mV-peak input at tt
(1.35 mV) but not at ss_cold (100.2 mV); the input range that holds it at
ss_cold is not measured yet. Area is not given: nothing is drawn yet.

Ports
-----

=========================  =====  ===========================================
port                       dir    function
=========================  =====  ===========================================
VDD, VSS                   supply 1.08 to 1.32 V
INP, INN                   in     electrode inputs, AC coupled by 40 pF
OUTP, OUTN                 out    differential output, CM at VCM, to the ADC
VCM                        in     output CM reference, 0.5 V
TM_SHORT, TM_INJ, TM_MON   in     static test pins, asynchronous
TSTEP                      in     tester step for injection
ATEST                      inout  analog test pin
CLK, RST_N                 in     clock and active-low asynchronous reset
=========================  =====  ===========================================

Operating rules
---------------

- Hold RST_N low while the supply comes up. RST_N sets normal mode and the
  settle state without CLK.
- Give at least 4 rising CLK edges after every change of a test pin and
  after RST_N is released before CLK stops. The mode is final, and the
  settle state ends, on edge 4.
- After an input overload, give a reset pulse followed by 4 CLK edges: the
  settle state ties the summing nodes to the feedback nodes, and they
  settle in microseconds instead of the pseudo-resistors' minutes.
- Rest TSTEP at VCM within 25 mV from before TM_INJ is asserted until after
  it is released. A 25 mV step on TSTEP then gives a 100 mV differential
  output step (Ctest/Cfb = 4).
