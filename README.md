# timbre-exg

timbre-exg is a hard-macro ECG front end on IHP SG13G2: a fully differential,
capacitively coupled amplifier with a gain of 100 (40 dB), built from a
beta-multiplier reference, a two-stage Miller OTA with a weak-inversion
thick-oxide PMOS input pair, a differential-difference CMFB amplifier, a
cap_cmim network with pseudo-resistors, test-mode switches and a small
test-mode logic block. It aims at 4 uVrms input noise from 0.5 Hz to 1 kHz,
over 1.08 to 1.32 V and 0 to 70 C, with no trim.

Every block is a hand-written transistor netlist (ip/capnet.spice is typed
out by ip/capnet_gen.tcl), and every analog block is drawn by a Magic Tcl
script in layout/ from the kit's device generators: the OTA, the CMFB, the
reference (bias), the capacitor network (capnet) and the test switches
(tmsw). Every bench of the macro simulates all five extracted, so no
estimated wire load is left. The test-mode logic is SystemVerilog, run in
the transient benches through ngspice's d_cosim and taken through the kit's
stock OpenROAD flow, and a Verilog-A model of the channel takes its
parameters from block benches at each corner and is compared with the
macro. What is still open is listed in signoff/pending.

## Block diagram

```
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
```

| file | block |
|---|---|
| ip/bias.spice, layout/bias.tcl | beta multiplier on rppd, start-up branch, 1 uA outputs, two channel-2 outputs gated by CH2_ON |
| ip/ota.spice, layout/ota.tcl | two-stage Miller OTA, hv PMOS pair, long stacked NMOS loads, a pair replica under the loads' bias copy, followers |
| ip/cmfb.spice, layout/cmfb.tcl | DDA CMFB with sense followers, degenerated PMOS pairs in a common-centroid quad, a 1:1 cascoded REF copy into VCMFB, high-CM detector (VPU) |
| ip/capnet.spice, layout/capnet.tcl | Cin, Cfb, Ctest in one common-centroid array, three-stage pseudo-resistors with their later stages in wells on a quiet node between FBP and FBN, settle switches (netlist typed out by ip/capnet_gen.tcl) |
| ip/tmsw.spice, layout/tmsw.tcl | test-mode transmission gates and their drivers |
| ip/timbre_afe.spice | the top: wires the leaves |
| rtl/tm_ctrl.sv | synchronisers, decode, break-before-make, SETTLE after reset and around input moves |
| flow/run_flow.sh, flow/tm_ctrl/ | tm_ctrl through the stock OpenROAD flow, slack and violations |
| model/timbre_channel.va | Verilog-A model of the channel: gain, poles, high-pass, noise |
| model/model_fit.tcl, model/model_bench.tcl | the model's parameters from block benches and its command bench |
| benches/ | plain ngspice decks, their includes, the noise bench's post script and the logic bench's script |
| layout/layout_rules.py | the project's own LU.b and wide-metal spacing measurement |
| layout/merge_fingers.tcl | the OTA's extraction with its parallel fingers as one instance |
| tools/noise_integrate.tcl | the noise integrator |

## Results

Every figure below is from the CI run of 2026-12-26 (`.ci/run` on a clean
clone with an empty HOME, `signoff run signoff/timbre.toml`,
build/signoff/timbre), with all five analog blocks extracted, and is the
worst value over the corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C)
and ff_hot (ff, 1.32 V, 70 C) unless the row says otherwise. Mismatch rows
are 30 fixed-seed samples at tt. Its verdict is SIGNOFF PASS: every
specification row and every project row is met. doc/datasheet.rst lists
every row with its least, typical and greatest figure.

| row | limit | figure | where |
|---|---|---|---|
| gain (peak of the closed-loop gain) | 39.5 to 40.5 dB | 39.90 dB | ff_hot |
| ota_gain (open loop, CMFB closed) | at least 75 dB | 84.77 dB | ff_hot |
| noise, 0.5 Hz to 1 kHz | at most 4 uVrms | 2.39 uVrms | ff_hot |
| noise_tt (stretch) | at most 3 uVrms | 1.92 uVrms | tt |
| bandwidth (low-pass corner) | at least 1 kHz | 31.7 kHz | ss_cold |
| hp_70c (stretch) | at most 1 Hz | 0.21 Hz | ff_hot, 70 C |
| cmrr at 50 Hz | at least 60 dB | 74.2 dB | tt, sample 13 of 30 |
| pm_dm | at least 55 deg | 90.6 deg | ff_hot |
| pm_cm | at least 45 deg | 53.3 deg | ff_hot |
| startup (iref 200 us after a 1 us or 1 ms ramp) | 0.5 to 2 uA | 0.81 to 1.30 uA | ss_cold to ff_hot |
| supply | at most 56 uA | 35.4 uA | tt |
| inject (gain less 12.04 dB) | within 0.3 dB | -0.091 dB | ff_hot |
| function (tran, 100 mVpp of 50 Hz CM interference) | 39.5 to 40.5 dB | 39.89 dB | ff_hot |
| function_tt (power-up, reset, ECG record) | 39.5 to 40.5 dB | 39.93 dB | tt |
| model_gain (model from block benches less the macro) | within 0.2 dB | 0.030 dB | ff_hot |
| logic_bench (reset test and random bench) | 0 failures | 0 | no corner |
| logic_setup, logic_hold (routed, slow and fast, 5% derate) | at least 0 ns | 48.71 ns, 0.109 ns | slow, fast |
| logic_route | 0 violations | 0 | no corner |

The project's own rows, from the same run:

| row | limit | figure | where |
|---|---|---|---|
| leakage into a summing node | at most 0.1 pA | 2.3e-4 pA | ff_hot |
| pr_corner (pseudo-resistor with Cfb) | at most 0.05 Hz | 0.010 Hz | tt |
| bias_current | 0.8 to 1.3 uA | 0.808 to 1.288 uA | ss_cold to ff_hot |
| hp (high-pass corner) | at most 0.5 Hz | 0.21 Hz | ff_hot |
| flatness_10hz, flatness_100hz (gain against 1 kHz) | within 0.05 dB | 0.013 dB, 0.007 dB | ss_cold |
| flatness_1hz (gain at 1 Hz against 1 kHz) | within 0.05 dB | 0.009 dB | tt |
| pair_vsd (input pair's VSD) | at least 150 mV | 264 mV | ff_hot |
| cm_5mv (output CM, 5 mV-peak input) | at most 30 mV | 9.0 mV | ff_hot |
| cm_rest (output CM at rest) | at most 15 mV | 5.7 mV | ff_hot |
| cm_rest_mc (the same over 30 samples) | at most 15 mV | 11.3 mV | tt, sample 2 |
| recover (power-up with reset) | at most 30 mV | 5.7 mV | ff_hot |
| overload_gain (300 mV electrode step, 10 ms reset, 4 edges at 32.768 kHz) | 39.5 to 40.5 dB | 39.90 dB | ff_hot |
| overload_cm | at most 30 mV | 5.9 mV | ff_hot |
| offset_gain (tran, 300 mV electrode offset either way) | 39.5 to 40.5 dB | 39.89 dB | ff_hot |
| cm_step, cm_step_end (100 mV body step) | at most 1 ms, 30 mV | 0 ms, 9.2 mV | all, ss_cold |
| short_enter, short_leave (150 mV on each electrode, CLK running) | at most 30 mV | 5.7 mV, 5.7 mV | ff_hot |
| function_tt_fast (second ECG record, 115 beats a minute) | 39.5 to 40.5 dB | 39.94 dB | tt |
| inject_rest (TSTEP 25 mV off VCM) | within 0.3 dB | -0.091 dB | ff_hot |
| atest_cm, atest_bias, ctp_overlap | as in signoff/timbre.toml | 0.500 V, 0.9998 uA, 0 ns | all |
| tm_reset | 0 failures | 0 | no corner |
| model_midband, model_noise, model_noise_err | 39.5 to 40.5 dB, 4 uVrms, 10% | 39.93 dB, 2.23 uVrms, -6.4% | ff_hot |
| op_* (summing nodes where each bench starts) | at most 5 mV | 3.06 mV | ss_cold |

signoff/timbre_37c.toml runs the ambulatory ECG standard's impulse test
(3 mV for 100 ms) at the five MOS corners at 1.2 V and 37 C. In the same CI
run every row was met (SIGNOFF PASS): baseline displacement at most
0.046 mV (limit 0.1 mV), slope at most 0.0035 mV/s (limit 0.3 mV/s) and
the pulse's own height 2.968 to 2.975 mV (2.9 to 3.1 mV).

The drawn cells' own configurations pass DRC with no error, LVS and
extraction, with their rows on the cell alone (SIGNOFF PASS each): bias
5,326 um2 (reference current 0.808 to 1.288 uA), capnet 112,880 um2
(Cin/Cfb of each side, their difference, and the coupling across each Cfb
at 1, 10 and 100 Hz, at most 2 fF), cmfb 7,262 um2 (CM transconductance),
ota 35,404 um2 (supply 21 to 27 uA) and tmsw 2,883 um2 (CTP overlap 0 ns).
The project's rule script (`make rules`) finds no LU.b or wide-metal
spacing violation in any of them. Six planted faults are caught: the OTA's
Miller capacitors at a quarter size (pm_cm), the OTA's load rows without
guard rings (`make rules`), a Ctest unit strapped to the Cfb line in the
capacitor network (model_midband), one Cin unit left off side P
(capnet's ratio_diff_pct), both short switches' NMOS gated from en0_bar
(model_gain) and SETTLE restarted only by a change of SHORT (logic_bench).

signoff/pending holds the normal-mode solve's tolerance (three attempts
recorded), the 300-sample mismatch study's misses (doc/mismatch.rst) and
the second channel, which is not built yet.

## Commands

- `make tt` runs every bench of signoff/timbre.toml once at the typical
  corner through `signoff sim`, prints each bench's CPU time, and ends with
  the rows that missed or were not measured, the benches that exited
  non-zero and signoff/pending; it fails if any bench did.
  `SIGNOFF_J="-j 3"` bounds the cores that each signoff command takes,
  here and in `make signoff`.
- `make test` is the test command that CI runs: the Tcl tests (the noise
  integrator, the noise bench's post script, the model's parameters, the
  datasheet table, the layout rule script and the finger merge), the
  logic's reset test and self-checking bench in Icarus, the layout rules on
  the five drawn cells, then `signoff run` on every configuration in
  signoff/, side by side with a log each in build/signoff_logs/, then
  signoff/pending.
- `make flow` takes tm_ctrl through the stock OpenROAD flow
  (flow/run_flow.sh); signoff's flow bench runs the same script.
- `make crossings` runs the block benches, the AC benches and cm5mv at the
  24 crossings of the specification's ranges, the skewed MOS corners among
  them, and the power-up benches (ecg, ecg_fast, recover, startup) there
  and at typical at 0, 37 and 70 C and fast MOS with fast passives at
  1.2 V, 27 C and 1.32 V, 0 C, and writes doc/crossings.rst
  (studies/crossings.tcl); `make mismatch` runs 300 samples of cmrr_ac
  (CMRR at 50 Hz from AC analyses), inject and ac at tt and writes
  doc/mismatch.rst (studies/mismatch_report.tcl); `make records` runs the
  long records on the model and writes doc/records.rst
  (model/model_records.tcl). None of them runs in CI.
- `make pictures` writes the layout pictures doc/NAME.png of the drawn
  cells; `make datasheet` writes the datasheet's figures table
  (doc/figures.rst, doc/datasheet_table.tcl) and its curves (doc/gain.png,
  passband.png, noise.png, ecg.png, doc/curves.gp) from the last run of
  signoff/timbre.toml, and needs gnuplot.

The project needs the machine's `signoff` command (read `signoff help`);
it is the project's sign-off. Only a last line of SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every failure is on the pending list. It also needs
ngspice 45 with the kit's OSDI models, OpenVAF, Magic with the kit's
technology, Icarus Verilog, the stock OpenROAD flow at $FLOW_HOME with
Yosys and OpenROAD, tclsh, python3 and KLayout's Python module
($PYTHON_EXE); .ci/run installs tcl, make and python3.

## The input pair is thick oxide

The OTA's input pair is the kit's thick-oxide sg13_hv_pmos, the one
departure from sg13_lv in the signal path. A thin-oxide sg13_lv_pmos of the
area that the flicker budget needs draws gate current through the PSP model's
tunnelling: the leakage bench prints 308 pA for a 400/4 um device at 6 uA at
tt. That current would have to leave the summing node through a 36 TOhm
pseudo-resistor. The thick-oxide device has no modelled gate current (0 in
benches/pair_op.sp at every corner) and, at 800/4 um and 6 uA, 11.8 nV/rtHz of
flicker at 1 kHz at tt with 6.5 pF of gate capacitance. Its VSG of 0.52 to 0.72
V needs a low input common mode, so the pseudo-resistors close the DC loop
from FBP and FBN, about 0.4 V below the outputs.

## Operating rules for the host

| port | rule |
|---|---|
| RST_N | Active low, asynchronous: it sets normal mode and SETTLE without CLK. Hold it low while the supply comes up, and after an input overload give a pulse of at least 10 ms. |
| CLK | A free-running 32.768 kHz clock. Old enables fall on edge 3 and new ones rise on edge 4 after every change of a test pin and after RST_N is released. After a change that opens or closes SHORT or INJECT, SETTLE holds until edge 1028 (31.4 ms). Channel 1 uses no edge once SETTLE has cleared. |
| TSTEP | Rest at VCM within 25 mV from before TM_INJ is asserted until after it is released; the inject_rest row covers both ends. |
| EN4 (SETTLE) | From tm_ctrl through a buffer on VDD in tmsw to the capacitor network: high ties XP and XN to FBP and FBN through the settle switches. It is set by RST_N and from edge 3 to edge 1028 of every change of SHORT or INJECT, so the summing nodes hold while the inputs move and the electrodes settle (doc/failures.rst, failure 18). |

The architecture's port list has EN[3:0]; the settle state adds EN4. The
architecture puts no switch and no MIM bottom plate on the summing nodes;
this cut has both (doc/failures.rst, failure 5). The reference's two
channel-2 outputs (IB_CH2A, IB_CH2B) are off while CH2_ON is low, and
timbre_afe ties CH2_ON to VSS until the second channel exists.

## Run times

The clocked benches take the free-running CLK as a digital source into the
logic's co-simulation (benches/inc/clk_free.inc); an analog pulse made
every CLK edge a pair of breakpoints. The table below gives the CPU time of
each bench over its runs in CI (each row's own corners, samples and
parameter values), from the run folders of `signoff sim -j 3
signoff/timbre.toml BENCH ...` with every bench named, on 2026-12-25:
2,752 s of CPU in all, 945 s of wall time on 3 cores. With the analog CLK
pulse one inject run took 317 s and one shortmode run 678 s at tt.

| bench | runs | CPU | longest run |
|---|---|---|---|
| cmrr | 30 samples | 534 s | 20 s |
| inject | 9 | 469 s | 89 s, ss_cold |
| tran | 9 | 362 s | 83 s, ss_cold |
| recover | 3 | 252 s | 175 s, ss_cold |
| cmstep | 9 | 173 s | 39 s, ss_cold |
| shortmode | 3 | 157 s | 91 s, ss_cold |
| model | 3 | 153 s | 60 s, ss_cold |
| overload | 3 | 101 s | 64 s, ss_cold |
| tmsw | 3 | 83 s | 28 s, ss_cold |
| cm5mv | 3 | 81 s | 46 s, ss_cold |
| loop | 3 | 78 s | 30 s, ss_cold |
| ac | 6 | 75 s | 16 s |
| flow | 1 | 55 s | 55 s |
| noise | 3 | 54 s | 21 s |
| ota_ol | 3 | 49 s | 19 s |
| supply | 3 | 46 s | 34 s, ss_cold |
| ecg, ecg_fast | 1 each | 30 s | 16 s |
| the rest | | 40 s | |

`make signoff` runs the configurations side by side, each with its log in
build/signoff_logs/ and its CPU time. The CI run of 2026-12-26 (.ci/run on
a clean clone, 8 cores, empty HOME) took 1,657 s of wall time, above the
20 minutes aimed at; the configurations took the times below.

| configuration | CPU (user) | wall |
|---|---|---|
| signoff/timbre.toml | 5,161 s | 1,612 s |
| signoff/timbre_37c.toml | 118 s | 58 s |
| signoff/ota.toml | 74 s | 80 s |
| signoff/tmsw.toml | 44 s | 26 s |
| signoff/capnet.toml | 21 s | 27 s |
| signoff/bias.toml | 17 s | 16 s |
| signoff/cmfb.toml | 15 s | 16 s |

Of timbre's 1,612 s, the rows took 440 s and the four planted faults
1,172 s. Most of the latter is the fault ota_miller_quarter: with its CM
loop unstable, the loop bench's power-up transient oscillates at every
corner, about 10 min a run. Outside CI, `make crossings` took about 35 min
of wall time on 8 cores beside `make mismatch`, which took about 65 min
(900 runs), and `make records` 6 min.

## Documents

- doc/datasheet.rst: the design, ports, operating rules, every row's
  figures, the curves, the model, the logic, area and the layout pictures.
- doc/design_review.rst: the review table of the plan's faults, the later
  cases, the review of the first cut and of the signed macro, with the runs
  that cover them.
- doc/failures.rst: each design failure met, its cause and fix.
- doc/crossings.rst, doc/mismatch.rst and doc/records.rst: the records of
  `make crossings`, `make mismatch` and `make records`.
- doc/figures.rst: the datasheet's figures table, generated by
  doc/datasheet_table.tcl.
