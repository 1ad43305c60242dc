Design review
=============

The project's review table. Part A holds the nine faults that a review of the
plan found before the first netlist; the architecture already carried their
fixes. Part B holds the cases of a second reading of the plan, each checked
here by the shortest run that shows it, part C the cases of a review of the
first cut, part D those of a review of the signed macro run outside its
corners, and part F those of a review of the whole macro drawn. Part E is
kept for the plan of the chopper-stabilised second channel, whose cases
are entered with that channel. "Covered by" names the row and bench; the figures are from
``signoff run signoff/timbre.toml`` (``make test``) of 2026-12-25, with the
OTA and the CMFB extracted and the other blocks on their schematics, worst
over tt, ss_cold and ff_hot unless stated.

A. Faults of the plan
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A thin-oxide input pair of the needed area draws tens of picoamperes of
       gate current into XP/XN; through the pseudo-resistor that moves fHP,
       shifts XP and adds shot noise.
     - high
     - sg13_hv_pmos input pair (no modelled gate current); DC feedback from
       FBP/FBN, below the outputs, so XP/XN rest near 0.1 V.
     - row leakage (4.9e-4 pA worst, ff_hot; the thin device prints 308 pA at
       tt in the same bench); ac.hp_hz; noise.
   * - 2
     - The VCMFB pole, loaded by the long loads, ruins the CM phase margin.
     - high
     - VCMFB drives only a control tail (XMTC, a third of the tail current)
       under the input pair; the main loads take a fixed bias; the DDA output
       is a diode.
     - row pm_cm: 52.6 deg worst (ff_hot).
   * - 3
     - Noise does not close at ff_hot with the first sizes.
     - high
     - Cin 40 pF, Cfb 400 fF, hv pair of 800/4 um, fHP at most 0.05 Hz at tt.
     - row noise, from .noise on the extracted OTA and CMFB: 2.73 uVrms
       worst (ff_hot); pr_corner 0.011 Hz at tt.
   * - 4
     - Midband gain read at one low frequency misses when fHP is high.
     - high
     - gain is the peak of the closed-loop gain; fHP kept low.
     - row gain: 39.83 to 39.90 dB.
   * - 5
     - The injection row has no margin against loop-gain error.
     - medium
     - open-loop target 82 dB; parasitic across Cfb 2 fF (0.04 dB); step read
       100 us after the edge with the droop corrected.
     - rows inject (-0.16 dB worst) and ota_gain (83.05 dB worst).
   * - 6
     - A running CLK makes the long records too slow for CI.
     - medium
     - CLK stops after the reset burst in tran, cmrr and ecg.
     - bench CPU times and the CI time in README.md.
   * - 7
     - The CM monitor's resistors load the outputs in normal mode.
     - high
     - each resistor switched at its output end; midpoint to ATEST through a
       third gate.
     - rows ota_gain and gain in normal mode; atest_cm 0.500 V.
   * - 8
     - The DDA's linear range is far below the output swing.
     - medium
     - rppd degeneration (400 kOhm on 0.5 uA tails).
     - row cm_5mv at every corner: 19.1 mV worst (ff_hot), after the DDA's
       redesign of part C, case 11.
   * - 9
     - Tail headroom at slow MOS, 0 C, 1.08 V with 100 mVpp CM interference.
     - medium
     - pair gates near 0.1 V at ss_cold.
     - row function (tran with 100 mVpp of 50 Hz CM): 39.76 to 39.90 dB;
       the crossing of slow MOS with fast passives (ss_bcs) in
       doc/crossings.rst.

B. Cases of the second reading
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - case
     - run and result
     - state
   * - 1
     - At ss_cold power-up Cin lifts XP/XN, the pair starves and both
       outputs latch at VDD; the CMFB's control share cannot release them.
     - recover.sp without a reset (first version, tt) ended with both
       outputs 48.5 mV above VCM at 50 ms, not at VDD. With the
       reset held through the ramp: recover row, 13.8 mV worst (ff_hot).
     - Fixed: the CMFB's high-CM detector drives pull-ups on both first-stage
       outputs (VPU), and SETTLE holds XP/XN during the reset. A 100 mV
       body CM step without a reset keeps both outputs within 30 mV of VCM
       (rows cm_step, cm_step_end).
   * - 2
     - The summing nodes recover through the pseudo-resistors far more slowly
       than fHP suggests, since R must charge the whole 49 pF.
     - recover.sp without a reset at tt: the outputs were still 48.5 mV
       above VCM at 50 ms. With SETTLE held by the reset: recover row,
       2.2 mV at tt, 13.8 mV worst (ff_hot).
     - Fixed for power-up and for any overload that the host follows by a
       reset: SETTLE (EN4) ties XP/XN to FBP/FBN through a thick-oxide
       switch until CLK edge 4 after RST_N rises. Rows overload_gain and
       overload_cm cover a 300 mV electrode step followed by a 10 ms reset;
       recovery without a reset is left to the pseudo-resistors, and the
       datasheet states the reset rule.
   * - 3
     - A tester resting TSTEP at 0 V saturates the amplifier when TM_INJ is
       asserted, and a bench resting it at VCM hides this.
     - inject.sp at tstep_offset = -25 mV and +25 mV: row inject_rest,
       -0.19 dB worst.
     - Fixed by a port rule: TSTEP rests at VCM within 25 mV from before
       TM_INJ is asserted until it is released (README.md, datasheet).
   * - 4
     - CLK may stop before a mode change or a reset has taken effect; a
       synchronous reset would need CLK.
     - tests/rtl/tm_ctrl_tb.sv in Icarus, row tm_reset: reset with CLK never
       toggled gives normal mode and SETTLE; a mode change with exactly 4
       edges is final; 3 edges are not. 0 failures.
     - Fixed: RST_N clears EN asynchronously; the rule of 4 CLK edges after a
       pin change or a reset release is stated in rtl/tm_ctrl.sv and the
       datasheet.

C. Cases of the review of the first cut
---------------------------------------

A reader with no part in the design read the first cut's netlists, logic and
benches, and independent runs at the specification's crossings added the
rest. Each case is listed with its fix and the row that covers it; the
figures are from ``signoff run signoff/timbre.toml`` unless another run is
named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 10
     - The AC benches start from ngspice's DC solution, in which XP and XN
       are held only by femtosiemens; at slow MOS, 1.32 V, 0 C it put XP
       295 mV above FBP and hp_hz printed 65 Hz.
     - high
     - The AC benches settle 1 ms with SETTLE asserted and solve the
       operating point from there, with no transient fallback
       (doc/failures.rst, failures 9, 10 and 16). No element was added.
     - rows op_ac, op_ota_ol, op_noise, op_loop: 4.43 mV worst (ss_cold),
       the summing nodes' true leakage balance; op_* of the transient
       benches: 0.025 mV worst.
   * - 11
     - The DDA's pairs sense the outputs directly and lose their tails'
       headroom 0.25 V above VCM at 1.08 V; the output CM at rest sits 23
       to 27 mV off VCM.
     - high
     - Sense followers and a replica follower on VCM (failure 12), a DUM
       diode matching REF, 6 um PMOS copies, and summing nodes nearer
       ground (failure 13).
     - rows cm_5mv at every corner (19.1 mV worst) and cm_rest (13.8 mV
       worst, limit 15).
   * - 12
     - The settle state lasts the reset pulse and 4 CLK edges, but a lifted
       summing node slews down through the follower's sink; at a fast CLK it
       is released far from FBP.
     - high
     - The summing nodes settle during the reset pulse itself; the
       datasheet states the minimum reset pulse (10 ms, set by the
       electrode's own settling) and the fastest CLK (10 MHz). A pull-down
       on FBP was tried and dropped (failure 11).
     - rows overload_gain and overload_cm: a 300 mV electrode step, a
       10 ms reset and 4 edges at 10 MHz, at every corner.
   * - 13
     - SETTLE falls on the edge on which SHORT or INJECT closes.
     - medium
     - SETTLE is set on edge 3 of every change of SHORT or INJECT and
       cleared on edge 516; the host gives at least 12 ms from edge 4 to
       edge 516 (failure 18).
     - rows short_enter and short_leave (20 mV of electrode offset, 4
       edges and 512 edges at 10 MHz, 12 ms apart) at every corner; the
       logic's reset test and self-checking bench (rows tm_reset,
       logic_bench).
   * - 14
     - Wet electrodes carry up to 300 mV of DC offset; no bench holds one.
     - medium
     - Nothing in the circuit; the mechanism of the power-up case is in
       failure 15.
     - row offset_gain: tran with +300 mV and -300 mV settled before RST_N
       rises, at every corner.

D. Cases of the review of the signed macro
------------------------------------------

A reader with no part in the design read the netlists, the logic, the model
fit and the layout scripts of the signed macro, and independent runs went
past its three corners: the kit's skewed MOS corners, other mismatch seeds,
ECG records through the transistors and the model, and electrode offsets in
the test modes. Each case is listed with its fix and the row or run that
covers it; the figures are from the runs named in doc/datasheet.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 15
     - At sf, 1.32 V, 70 C with fast passives the pair keeps 124 mV of VSD
       and the OTA 69.3 dB; at sf, 1.08 V, 70 C with fast resistors and slow
       capacitors the transient gain falls to 39.24 dB and the injection
       error to -0.387 dB. The tail follows a fast PMOS down while D1
       follows a slow NMOS up.
     - high
     - The second stage's self-cascodes are 2 um long in place of 4 um, so
       D1 sits lower at every corner (failure 27 has the attempts at 0.5, 1
       and 2 um; 2 um was kept once the CMFB's offset had been lowered).
     - row pair_vsd (at least 150 mV, 5 UT at 70 C) at every corner; the
       crossings study with sf and fs at every pairing of supply and
       temperature end, passives at either end and the mixed case
       (doc/crossings.rst).
   * - 16
     - SETTLE lasts 512 CLK edges, so its length follows the CLK rate, and
       leaving short mode with 150 mV on each electrode left 85.8 mV of
       output CM error at tt.
     - high
     - CLK is a free-running 32.768 kHz clock and SETTLE clears on edge
       1028 (31.4 ms); the datasheet's rules follow the count.
     - rows short_enter and short_leave with 150 mV on each electrode and
       CLK running, every corner; overload_gain and overload_cm with 4 edges
       at 32.768 kHz; inject through the whole count; tm_reset and
       logic_bench at 1028 edges.
   * - 17
     - model_gain compared the model with the AC bench that it was fitted
       to, so it could not fail.
     - medium
     - The model's parameters come from block benches of the corner:
       Cin/Cfb, Ctest/Cfb and the summing nodes' other capacitance from
       capnet_ratio, A0, the gain-bandwidth product and the second pole from
       ota_ol, the high-pass corner and rest resistance from prcorner, the
       pair's capacitance from pair_op, and the noise from ota_noise (the
       OTA with a noiseless network, the capacitive scaling included).
       The model's midband gain is compared with the macro's ac bench.
     - row model_gain; fault tmsw_short_on (both short switches' NMOS
       gated from en0_bar, in netlist and layout), which no block bench of
       the model sees and model_gain catches.
   * - 18
     - cm_rest was 13.8 mV of 15 with no mismatch, the DDA's sense devices
       were drawn in a line without dummies, and no mismatch run printed it.
     - medium
     - The sense devices are a common-centroid quad with dummies; the REF
       copy is cascoded and widened, and a VCM-gated PMOS stack fed VCMFB a
       compensating current; case 27 of part F removed the stack and its
       cause.
     - rows cm_rest at every corner and cm_rest_mc over the 30 samples of
       the cmrr bench; the 300 samples of ``make mismatch`` print it too.
   * - 19
     - The high-pass corner is 0.93 Hz at ff_hot, and the ambulatory ECG
       standard's impulse test (3 mV for 100 ms) leaves 0.304 mV of
       baseline displacement at ff, 37 C, because a single diode
       pseudo-resistor conducts far more at 0.15 V than at rest.
     - high
     - Each pseudo-resistor is three stages of anti-parallel thick-oxide
       PMOS diodes with their wells on the feedback node, and the settle
       switch is 4.5 um long (failures 22 to 25).
     - row hp (at most 0.5 Hz) at every corner; rows impulse_displacement
       and impulse_slope of signoff/timbre_37c.toml at tt, ss, ff, sf and
       fs at 37 C; every op_* row.
   * - minor
     - startup.sp loaded the outputs with other diodes than the macro's;
       loop.sp copied the top's wiring; the leakage bench biased the gate at
       0.2 V; an ideal OR gate drove EN4 at the operating point; settle_op's
       abstol is 100 pA on femtoampere nodes.
     - low
     - startup.sp loads each output with the device that takes it in the
       macro; loop.sp includes benches/inc/afe_loop.inc, typed out from
       ip/timbre_afe.spice by benches/loop_wiring.tcl and checked by
       ``make netlists``; the leakage bench holds 0.1 V, where ac.xp_rest_mv
       puts the summing nodes; EN4 leaves the co-simulation inverted through
       an inverting bridge (failure 26). settle_op's abstol stays 100 pA:
       1e-15 failed to converge at tt and ss_cold (failure 25), so the item
       stays in signoff/pending.
     - rows startup, function, op_*; ``make netlists`` in CI.

F. Cases of the review of the whole macro drawn
-----------------------------------------------

With all five analog blocks drawn and extracted, a reader with no part in
the design read the netlists, layout scripts, benches and waveforms, and
independent decks went past the signed corners: an impulse deck of its own
at 37 C, a dynamical ECG model, more crossings of MOS, passives, supply and
temperature, and another mismatch seed. The figures of the fixes are from
``signoff sim`` runs of one bench at one corner, as doc/failures.rst gives
them; the rows' figures are in doc/figures.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 25
     - The passband is not flat. The pseudo-resistor stacks' wells sit on
       the feedback node, and a middle-node line runs beside the FB line,
       so the stacks' middle nodes follow the output and couple across
       Cfb, more so at low frequency: 39.614 dB at 10 Hz at ff_hot against
       a 39.852 dB peak. The peak-reading gain row cannot see it, and it
       causes both impulse misses at 37 C.
     - high
     - The first stage's well stays on the feedback node, the later
       stages' wells go to a quiet node FBCM that two rppd hold at the
       middle of FBP and FBN, and the FB line is moved 5 um clear of the
       middle-node line (failure 33).
     - rows flatness_10hz and flatness_100hz (within 0.05 dB of the gain
       at 1 kHz) at every corner, flatness_1hz at tt; impulse_displacement,
       impulse_slope and impulse_height of signoff/timbre_37c.toml at tt,
       ss, ff, sf and fs; the passband curve in the datasheet.
   * - 26
     - benches/capnet_ratio.sp held FBP at AC ground, so coupling from the
       feedback side counted as capacitance to ground, and the model took
       a ratio that carried no shelf.
     - medium-high
     - The bench drives FBP and FBN with the outputs at the followers'
       gain and prints the coupling across each Cfb at 1, 10 and 100 Hz;
       the model takes Cin/Cfb from the same current (failure 34).
     - capnet's rows coupling_p_1hz to coupling_n_100hz (at
       most 2 fF) at every corner; model_gain.
   * - 27
     - A sixteen-device VCM-gated PMOS stack fed VCMFB a current that
       followed supply, threshold and temperature, and cancelled an error
       whose cause stood: the fixed tail's VSD moved from 0.28 to 0.69 V
       over the corners while the load-bias copy's did not.
     - medium
     - The load-bias copy feeds its diode stack through a replica of the
       input pair gated from FBP and FBN, so its drain sits where the
       tails' drains do; the load bias is 3 uA so that the loads' gate
       tunnelling takes a smaller share; the CMFB's REF copy is 1:1 under
       a cascode biased from a replica of the REF diode; the stack is gone
       from the netlist and the drawing (failures 37 to 39, 42).
     - rows cm_rest at every corner, cm_rest_mc over the 30 samples of the
       cmrr bench; cm_rest at every crossing of the study.
   * - 28
     - The ecg bench stopped with "timestep too small" in its supply ramp
       at tt, 37 C, at two ff crossings with fast passives, and at ss_cold
       with another record, because its tran line allowed 0.5 ms steps
       across a 1 ms ramp.
     - medium
     - Every bench that ramps the supply takes it from
       benches/inc/supply_ramp.inc, 100 PWL points typed out by
       benches/supply_ramp.tcl, each a breakpoint; a second ECG record of
       the project's own (tests/cases/ecg_record_fast.pwl, 115 beats a
       minute) runs in benches/ecg_fast.sp (failures 36, 43 and 44).
     - rows function_tt and function_tt_fast; the crossings study runs
       ecg, ecg_fast, recover and startup at every crossing and at tt at
       0, 37 and 70 C (doc/crossings.rst).
   * - 29
     - At sf, 1.08 V, 0 C with fast passives the ac, ota_ol and noise
       benches found no operating point, so eight rows were not measured
       there.
     - medium
     - The AC, noise and loop benches and the model bench's decks power
       the macro up from 0 V in the settle state and take their nodesets
       from the end of that transient (benches/inc/settle_op.ctl, failures
       45 and 49).
     - every row of ac, ota_ol, noise and loop at all 24 crossings of the
       study; op_* rows at every corner.
   * - minor
     - The op_* rows of ac, ota_ol, noise and loop were refused as unit
       slips in a one-corner run; cm5mv was not in the crossings study and
       reached 55.4 and 35.4 mV at two sf crossings at 70 C; ``make tt``
       stopped at the first bench that missed.
     - low
     - as_printed for settle_mv in those benches and for cm_dev_mv in
       cm5mv; the CM balance of case 27 (failure 40) and a start from the
       operating point solved after a power-up (failure 53) bring cm5mv to
       15.7 and 11.8 mV at the two crossings and at most 19.9 mV at the sf
       crossings; ``make tt`` runs every bench and ends with the misses and
       signoff/pending.
     - rows op_*, cm_5mv; cm5mv at every crossing of the study.
   * - minor
     - The datasheet gave no level for the 50 Hz common-mode interference
       that the gain rows hold with; tm_reset's about text named edge 516.
     - low
     - Datasheet section 3 states row function's 100 mVpp; the about text
       names edge 1028.
     - rows function, tm_reset.
