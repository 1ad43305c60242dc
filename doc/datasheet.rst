timbre-exg datasheet
====================

1. Design
---------

timbre-exg is a fully differential, capacitively coupled ECG front end on
IHP SG13G2 for one 1.08 to 1.32 V supply over 0 to 70 C, with no trim. Each
electrode reaches its summing node (XP, XN) through Cin of 40 pF, and Cfb of
400 fF with a pseudo-resistor closes each side from its output, so the
midband gain is 100 (40 dB) with inversion: OUTP - OUTN is -100 times
INP - INN. Each pseudo-resistor is three stages of anti-parallel
thick-oxide PMOS diodes. The first stage's well is on the feedback node and
the later stages' wells on a quiet node (FBCM) that two rppd hold at the
middle of FBP and FBN, so the stages' middle nodes do not follow the output
and put no capacitance across Cfb: the passband is flat within 0.05 dB
from 10 Hz to 1 kHz. The stages split a large output swing, so the
high-pass corner stays below 0.5 Hz at ff_hot and the baseline recovers
from the ambulatory ECG standard's impulse test at every MOS corner at
37 C. The OTA is a two-stage Miller amplifier
with a weak-inversion thick-oxide PMOS input pair of 800/4 um a side and
load stacks ten times as long, so the loads add almost nothing to the
input-referred flicker noise. The pseudo-resistors close the DC loop from
FBP and FBN, source followers about 0.4 V below the outputs, which puts the
summing nodes near 0.1 V, within the thick-oxide pair's headroom. A
differential-difference CMFB compares level-shifted copies of the outputs
with a matching copy of VCM and steers part of the OTA's tail. The copy
that biases the OTA's loads has its drain held at the tails' level by a
replica of the input pair, so the steered part stays a third of the loads'
current over supply and corner with no compensating element. A
beta-multiplier reference gives 1 uA outputs, test-mode switches short the
inputs, inject a tester step through Ctest (four Cfb units) and route the
output CM or the bias current to ATEST, and a small logic block (tm_ctrl)
decodes the three test pins and sequences the switches and SETTLE.

The blocks and their connections are shown below.

::

              VDD                                   VCM
               |                                     |
          +---------+ IB_OTA  +------------------------------------+
          |  bias   |-------->|                 ota                |
          | (beta   | IB_CMFB |  hv PMOS pair -> NMOS loads ->     |
          |  mult.) |----+    |  Miller 2nd stage -> OUTP/OUTN     |
          +---------+    |    |  followers -> FBP/FBN              |
               | IB_TEST |    +------------------------------------+
               |         |       ^ XP XN    |OUTP OUTN  ^ VCMFB VPU
               |         |       |          |           |
               |         |  +---------+     |      +---------+
   INP/INN ----+---------+->| capnet  |<----+----->|  cmfb   |<-- VCM
   (Cin 40p)             |  | Cin Cfb |  FBP/FBN   |  (DDA)  |
                         |  | Ctest   |            +---------+
   TSTEP, ATEST ---------+->| pseudo-R|
                            | SETTLE  |<-----------------+
              +-------+     +---------+        SETTLE  |
   CLK RST_N  |tm_ctrl|  EN0..EN3  +------+ (buffer)   |
   TM_SHORT ->| (RTL) |----------->| tmsw |------------+
   TM_INJ     |       |----------->|      | INP INN CTP CTN OUTP OUTN ATEST
   TM_MON     +-------+  EN4       +------+

All five analog blocks are drawn by Magic Tcl scripts in layout/ (ota,
cmfb, bias, capnet, tmsw), and every bench simulates their extracted
netlists. tm_ctrl runs as RTL
through ngspice's d_cosim in the transient benches and is placed and routed
by the kit's stock OpenROAD flow (flow/run_flow.sh). A Verilog-A model of
the channel (model/timbre_channel.va) is fitted at each corner to the
block benches of the same corner and carries the long records.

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
CLK                        in      free-running 32.768 kHz clock
RST_N                      in      active-low asynchronous reset
=========================  ======  ===========================================

The test pins decode as follows (x is either level).

========  ======  ======  =================================  ============
TM_SHORT  TM_INJ  TM_MON  mode                               enables
========  ======  ======  =================================  ============
0         0       0       normal                             none
1         0       0       inputs shorted to VCM              EN0
x         1       0       inject: shorted, CTP from TSTEP    EN0, EN1
x         0       1       output CM on ATEST                 EN2 (and EN0)
x         1       1       bias current on ATEST, shorted     EN0, EN3
========  ======  ======  =================================  ============

3. Operating rules
------------------

The host must keep to the rules below. CLK edges are counted from edge 1,
the first rising edge that samples a new pin level or follows the release
of RST_N; a pin that changes close to an edge can be taken one edge later.

- Hold RST_N low while the supply comes up. RST_N low sets normal mode and
  SETTLE, which ties each summing node to its feedback node, without CLK.
- CLK is a free-running 32.768 kHz clock. Channel 1 uses no edge once
  SETTLE has cleared, so the enables and the amplifier hold if it stops.
- On a mode change, enables that turn off fall on edge 3 and enables that
  turn on rise on edge 4.
- A change that opens or closes SHORT or INJECT sets SETTLE on edge 3 and
  clears it on edge 1028, the 1024th edge after the enables are final
  (31.4 ms at 32.768 kHz); a further such change starts the count again.
  The summing nodes hold while the short switches move the pins and the
  electrodes settle behind them (51 kOhm with 47 nF, 2.4 ms), so an
  electrode offset of 150 mV on each side (300 mV differential) is
  settled at the release.
- After the release of RST_N, SETTLE clears on edge 4 in normal mode and
  on edge 1028 in a mode with SHORT or INJECT closed.
- After an input overload, give a reset pulse of at least 10 ms, then 4
  CLK edges. The summing nodes settle during the pulse, whose length is set
  by the electrode's own settling.
- With electrode DC offset present at power-up, hold RST_N until the
  electrodes have settled; the outputs follow whatever of the electrode's
  recovery is left at the release (doc/failures.rst, failure 15).
- The gain rows hold with 100 mVpp of 50 Hz common-mode interference on
  both electrodes (row function). The summing nodes follow most of a
  common-mode swing at the inputs, so larger interference starves the
  input pair, and at the hot corners the gain falls below the
  specification's 39.5 dB.
- Rest TSTEP at VCM within 25 mV from before TM_INJ is asserted until after
  it is released. A 25 mV step on TSTEP then gives a 100 mV differential
  output step (Ctest/Cfb = 4).

The edges of the sequence are summarised below.

=====================  ===================  ===================================
event                  edge                 what changes
=====================  ===================  ===================================
RST_N low              none                 normal mode, SETTLE set
RST_N released         4                    SETTLE clears (normal mode)
pin change             3                    old enables fall; SETTLE set if
                                            SHORT or INJECT changes
pin change             4                    new enables rise
pin change             1028 (31.4 ms)       SETTLE clears
=====================  ===================  ===================================

The rows that cover the rules are overload_gain and overload_cm (a 300 mV
electrode step, a 10 ms reset and 4 edges at 32.768 kHz), short_enter and
short_leave (150 mV on each electrode, CLK running at 32.768 kHz, both
outputs within 30 mV of VCM from 0.1 ms after SETTLE clears), offset_gain,
inject_rest (through the whole count), tm_reset and logic_bench.

4. Figures
----------

Every row of the specification and every row of the project is listed in
the table below, with its limit, the least, typical and greatest figure and
the netlist that made it. The rows are defined in signoff/timbre.limits.toml
(the specification's) and signoff/timbre.toml (the project's), whose about
texts say what each bench measures; the op_* rows hold the distance of the
summing nodes from the feedback nodes where each bench starts.

.. include:: figures.rst

5. Curves
---------

The curves below are drawn by doc/curves.gp (``make datasheet``) from the
data files that the benches wrote in the same run as section 4. The closed-loop
gain of the whole macro at the three corners is shown first.

.. image:: gain.png
   :width: 80%

The passband from 0.1 Hz to 10 kHz at tt and ff_hot is drawn on a scale of
tenths of a decibel, with the specification's least gain of 39.5 dB, so
that a shelf within the ECG band can be seen.

.. image:: passband.png
   :width: 80%

The input-referred noise density of the noise bench at the three corners
follows; its integral from 0.5 Hz to 1 kHz is the noise row.

.. image:: noise.png
   :width: 80%

The ECG record of the ecg bench at tt, input times 100 against the
inverted output, after the power-up and the reset, is shown last.

.. image:: ecg.png
   :width: 80%

6. Model
--------

model/timbre_channel.va holds the midband gain, the high-pass corner and
two low-pass poles, each a ddt section, and three input-referred noise
terms: white, 1/f and a white source on the high-pass section that
follows the pseudo-resistors' noise below f_hp (doc/failures.rst, failure
20). The model bench (model/model_bench.tcl) takes every parameter from a
block bench of the same corner (model/model_fit.tcl, from_blocks):

- the gain, Cin/Cfb less the loop-gain error, from capnet_ratio (Cin/Cfb,
  Ctest/Cfb and the summing node's other capacitance), pair_op (the input
  device's gate capacitance) and ota_ol (A0);
- the first pole, the OTA's gain-bandwidth product (ota_ol) over the noise
  gain, and the second pole, the OTA's own (ota_ol);
- the high-pass corner and the pseudo-resistor's rest resistance from
  prcorner;
- the white and 1/f terms from ota_noise, the OTA and its bias closed by a
  noiseless network of the drawn values with the summing node's measured
  capacitance, so that the capacitive scaling is in the fit, and the
  pseudo-resistors' noise as 8kTR over the square of Cin/Cfb.

It then runs the compiled model in .ac and .noise and compares its midband
gain with the macro's own ac bench (row model_gain) and its noise with the
macro's noise bench (row model_noise_err). The figures of the run named in
section 4 are in doc/figures.rst (rows model_gain, model_midband,
model_noise, model_noise_err); the model inverts, as the macro does.

``make records`` runs ECG-like records of 1.2 s and 60 s on the model at
each corner, with the parameters from the block benches; doc/records.rst
holds every window's gain and baseline. Every window passes at tt and
ss_cold and with the record's baseline wander left out at ff_hot. With the
wander in, the one-minute record misses at ff_hot in every window (38.17 to
39.31 dB), because the model's f_hp there is prcorner's 0.63 Hz, which
takes the 0.3 Hz wander out of the output while the fit still counts it as
input; the macro's own corner is 0.34 Hz there (row hp).

7. Logic
--------

tm_ctrl (rtl/tm_ctrl.sv) holds two-flop synchronisers on the three pins,
the decode, a break-before-make register and the SETTLE count. Its directed
reset test (tests/rtl/tm_ctrl_tb.sv) and its self-checking bench
(tests/rtl/tm_ctrl_check.sv: 20,000 random pin changes, resets and CLK stops
with a fixed seed, checked against a reference model after every edge) run
in Icarus (benches/logic_bench.sh). flow/run_flow.sh takes it through the
kit's stock OpenROAD flow with CLK at 10 MHz, the slow and fast corners and
a 5% derate. The figures of the logic bench and of the flow in the run of
section 4 are listed below.

======================================  ==================================
figure                                  value
======================================  ==================================
checks, reset test and random bench     951,478, 0 failed
SETTLE counts run to their end          275 (9,983 restarted)
setup slack, worse of slow and fast     48.89 ns (slow)
hold slack, worse of slow and fast      0.112 ns (fast)
detailed-route and DRC violations       0
cells                                   108, 26 of them flip-flops
cell area, fillers left out             2,123 um2
die                                     101.0 by 101.0 um
flow run time                           82 s
======================================  ==================================

The worst setup path is the recovery of RST_N at a register of the count,
and the next the EN outputs, both against the half period that the
constraints give each (flow/tm_ctrl/constraint.sdc).

8. Area
-------

The area of each part is listed below. The drawn cells' figures are
signoff's from ``signoff run signoff/NAME.toml`` of each cell, and the
logic's is the routed die of flow/run_flow.sh.

=========  ==============  ===============================================
cell       area            source
=========  ==============  ===============================================
capnet     112,880 um2     drawn, 272 MIM units, two rppd
ota        35,404 um2      drawn
cmfb       7,262 um2       drawn
bias       5,326 um2       drawn, 71.3 by 74.7 um
tmsw       2,883 um2       drawn, 85 by 34 um
tm_ctrl    10,205 um2      routed die; 2,123 um2 of cells
=========  ==============  ===============================================

The logic's die carries the platform's 17.5 um margin for a power ring on
each side; placed inside the macro, its cells need about a fifth of it.

9. Layout
---------

The drawn cells are shown below, made by ``make pictures`` (layout/png.py)
from the GDS that the layout scripts build: the capacitor network, the OTA,
the CMFB, the reference and the test switches. The capacitor network's
TopMetal2 input lines are not among the layers drawn.

.. image:: capnet.png
   :width: 80%

.. image:: ota.png
   :width: 100%

.. image:: cmfb.png
   :width: 60%

.. image:: bias.png
   :width: 40%

.. image:: tmsw.png
   :width: 60%

10. Crossings, mismatch and records
-----------------------------------

Three studies run outside CI, each with its record in doc/.
``make crossings`` (doc/crossings.rst) runs the block benches, the AC
benches and cm5mv at 24 crossings of the specification's ranges: the slow
and fast MOS corners at the supply and temperature ends, and the skewed
corners sf and fs at every pairing of supply end and temperature end, with
the passives at either end and the one case of fast resistors with slow
capacitors. The power-up benches (ecg, ecg_fast, recover, startup) run
there too, and at typical at 0, 37 and 70 C and at fast MOS with fast
passives at 1.2 V, 27 C and 1.32 V, 0 C. ``make mismatch``
(doc/mismatch.rst) runs 300 samples of the cmrr_ac, inject and ac benches
at tt with seeds other than CI's; cmrr_ac reads the CMRR at 50 Hz from AC
analyses at each sample's operating point, while CI's 30 samples keep the
transient cmrr bench. ``make
records`` (doc/records.rst) runs the long records on the model.

The main figures of the studies are listed below, each with the run that
made it. The mismatch record is the run of 2026-12-26 on the macro as
built here; its cmrr_ac figures come from the bench before it stopped on a
failed solve (failure 54), so the record lists ten near 0 dB among the
samples outside the limit.

====================================  ==============================  =====================
quantity                              figure                          run
====================================  ==============================  =====================
CMRR at 50 Hz, 280 valid samples      69.0 dB worst, 75.2 dB median   make mismatch
midband gain, 283 samples             39.920 to 39.941 dB             make mismatch
injection error, 300 samples          -0.052 to -0.077 dB             make mismatch
output CM at rest, 282 samples        3.36 mV median, 16.1 mV worst   make mismatch
midband gain, crossings               39.898 to 39.952 dB             make crossings
OTA open-loop gain, crossings         84.1 to 89.9 dB                 make crossings
input pair's VSD, crossings           200 to 437 mV                   make crossings
output CM at rest, crossings          0.61 to 5.71 mV                 make crossings
CM phase margin, 23 crossings         53.4 to 66.0 deg                make crossings
input noise, crossings                1.75 to 2.32 uVrms              make crossings
high-pass corner, crossings           0.0004 to 0.204 Hz              make crossings
flatness at 10 and 100 Hz, crossings  0.0024 to 0.0124 dB             make crossings
ECG records, 29 corners               39.88 to 39.96 dB               make crossings
power-up output CM, 29 corners        0.03 to 5.71 mV                 make crossings
leakage into a summing node           2.4e-4 pA worst                 make crossings
model records, tt and ss_cold         every window passes             make records
model records, ff_hot                 38.17 to 39.31 dB, 4 misses     make records
====================================  ==============================  =====================

The mismatch run also shows what is still open (signoff/pending,
mismatch_300). The normal-mode solve from the power-up nodesets found no
operating point in 18 of the 300 ac samples and in 10 cmrr_ac samples,
and the output CM at the ac bench's operating point passed 15 mV in two
samples (16.1 and 15.1 mV), where CI's 30 samples of the transient cmrr
bench reach 11.3 mV.

The crossings record (doc/crossings.rst, ``make crossings`` of
2026-12-26) has three gaps, each mended afterwards and shown by a run of
one bench at the corner concerned. The loop bench's power-up stalled at
ss_hi_cold (failure 52); ``signoff sim studies/timbre_crossings.toml loop
--corner ss_hi_cold`` then gave pm_cm 60.8 deg. The cm5mv bench found no
first time point at ss_lo_cold, and started from an unsettled reset state
at the others, which put the output CM up to 33.2 mV from VCM at
sf_hi_hot_bcs (failure 53); from the operating point solved after a
power-up it gives 19.9, 14.1 and 15.6 mV at sf_hi_hot_bcs, sf_hi_cold_bcs and
sf_lo_hot_bcs (``signoff sim studies/timbre_crossings.toml cm5mv --corner
sf_hi_hot_bcs,sf_hi_cold_bcs,sf_lo_hot_bcs``), 3.3 mV at ss_lo_cold and
15.7 mV at sf_lo_hot_rbcs_cwcs. flatness_1hz, which the configuration holds
at tt alone, is listed there among the rows judged at every crossing
(-0.164 dB at ff_lo_hot, where the high-pass corner is 0.20 Hz); the study
now lists it with the typical-only rows. The crossing of slow resistors
and fast capacitors at sf, 1.32 V, 70 C joined the study after that run:
``signoff sim studies/timbre_crossings.toml cm5mv ac --corner
sf_hi_hot_rwcs_cbcs`` gives cm_5mv 11.8 mV, cm_rest 1.74 mV, gain
39.911 dB and a high-pass corner of 0.13 Hz.

11. Skin temperature
--------------------

An ambulatory patch works near 37 C. signoff/timbre_37c.toml runs the
impulse test of the ambulatory ECG standard (3 mV for 100 ms, then at most
0.1 mV of baseline displacement and 0.3 mV/s of slope, input-referred) on
the extracted macro at the kit's five MOS corners, 1.2 V and 37 C. In the CI
run of 2026-12-26 every row was met: the displacement was at most
0.046 mV (ff), the slope at most 0.0035 mV/s (ss) and the pulse height
2.968 to 2.975 mV. Before the
pseudo-resistors' later stages moved to the quiet well node, the slope
reached 0.332 mV/s at fs and the pulse height 2.892 mV at ff, both caused
by the passband shelf of failure 33.
