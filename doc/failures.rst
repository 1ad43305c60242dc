Design failures
===============

Each failure met while building timbre-exg, with its cause and its fix. The
runs named are ``signoff sim signoff/timbre.toml BENCH --corner C`` unless
another command is given.

1. DDA drain naming: the CM loop had the wrong sign
---------------------------------------------------

Seen
   In the first CMFB netlist the common-mode loop had positive feedback.

Cause
   The drains of the OUTP/OUTN devices and of the VCM devices were swapped
   between REF and VSS, so a rising output CM lowered VCMFB.

Fix
   The OUTP and OUTN devices drain to VSS and only the VCM devices feed REF
   (ip/cmfb.spice, sense pairs). The loop then keeps its sign even with both
   outputs near VSS.

2. Latched states at power-up
-----------------------------

Seen
   Transient runs from an all-zero state (recover.sp) ended with both outputs
   near VDD, and in another trial near VSS, with XP and XN about 0.4 V high.

Cause
   Cin lifts XP and XN with the body and VCM ramps; the input pair starves,
   the fixed loads pull the first-stage outputs low, and the CMFB can remove
   only the control tail's share of the current.

Fix
   A high-CM detector in the CMFB (VPU) drives pull-ups on both first-stage
   outputs that exceed the load current once the output CM is about 80 mV
   above VCM; and SETTLE (set by RST_N, cleared on CLK edge 4 after release)
   ties XP and XN to FBP and FBN during power-up. Row ``recover`` covers it.

3. Control pair in triode cost open-loop gain
---------------------------------------------

Seen
   With a small control pair on the first-stage outputs the OTA's open-loop
   gain (ota_ol) fell short of the 82 dB design target.

Cause
   The control pair's drains sat on the high-impedance first-stage outputs
   and its devices fell into triode, adding conductance there.

Fix
   The CM control moved to a separate control tail (XMTC, gate VCMFB) under
   the input pair; no control pair loads D1/D2. a0 is 85.2 dB at tt (ota_ol).

4. REF copy error from DIBL
---------------------------

Seen
   The output CM sat off VCM by more than the copies' ratio error allows.

Cause
   Single short NMOS mirrors copying REF to VCMFB and to the detector had
   drains at different voltages; DIBL made the copies unequal.

Fix
   Short self-cascodes (4/4 um over 1/4 um) for every REF copy.

5. The DC operating point failed with the pseudo-resistor string
----------------------------------------------------------------

Seen
   With the first capacitor network (twelve diode-connected sg13_lv_pmos
   elements in six back-to-back pairs from FBP to XP) every AC bench lost its
   operating point: gmin and source stepping failed and ngspice fell back to a
   transient operating point with XP near 0.55 V and the outputs near 0.05 V
   (ota_ol at tt: 29 dB instead of 85 dB). Nodesets of every node, gmin,
   abstol, pivtol, itl1 and rshunt did not help.

Cause
   Two causes, found by trial decks on the flattened ota_ol run. First, a
   node whose gate or well terminal floats on a few femtosiemens (the pairs'
   middle nodes, or XP itself) does not converge with the kit's PSP model in
   the closed OTA loop; a single element whose gate, drain and well sit on
   FBP, with only its source on XP, converges at every corner. Second, the
   kit's cap_cmim model has a 55 mOhm resistor in series with PLUS; with the
   top plates on XP, a hundred 18 S branches meet a node whose only DC path is
   about 2e-14 S, and elimination cancels them below double precision.

Fix
   The pseudo-resistor is two thick-oxide diodes in anti-parallel, gate and
   drain on FBP, only sources on XP (ip/capnet_gen.tcl): about 36 TOhm at tt,
   fHP 0.011 Hz (prcorner); the thick oxide draws no tunnelling current
   (leakage 8.5e-5 pA at tt). The MIM bottom plates moved to the summing
   nodes, against the plan, which put them on the driven side; their
   substrate capacitance (about 4.2 pF a side, estimated as 10% of the
   plates) now loads XP and XN and is carried in the network's wire loads.
   The stacked string of the plan is not used.

6. A few mismatch samples still lost the operating point
--------------------------------------------------------

Seen
   With fix 5, the AC CMRR bench failed in one or two of 30 mismatch samples
   at tt, a different sample for each solver option tried (KLU, gmin 1e-18).

Cause
   The summing nodes' DC is still held only by femtosiemens, and Newton's
   path from the all-zero start depends on the sample.

Fix
   cmrr.sp is a transient bench: the logic is reset at the start, so the
   operating point is solved with SETTLE holding XP and XN, and CMRR is the
   ratio of the 20 Hz differential and 50 Hz common-mode responses fitted from
   the output. All 30 samples then give a value (worst 78.1 dB).

7. ECG power-up stopped on a time step
--------------------------------------

Seen
   ecg.sp, starting from 0 V with the supply ramping, stopped at 0.74 ms with
   "timestep too small" on node vdd.

Cause
   The default reltol with the supply ramp through the bias start-up.

Fix
   reltol=1e-4 in ecg.sp, and in recover.sp, which stopped the same way at
   ss_cold at 0.23 ms; function_tt then reads 39.85 dB and recover 22.6 mV at
   ss_cold.

8. The settle switches' gate rose above the supply
--------------------------------------------------

Seen
   In the first wiring EN4 went from the logic straight to the settle
   switches' gates. In recover.sp the logic's bridge held it at 1.08 V from
   t = 0 while VDD was still ramping from 0 V.

Cause
   Every other enable reaches its switches through its own inverter buffer in
   tmsw, on VDD; EN4 had none, so its level was the bench driver's, not the
   macro's.

Fix
   EN4 passes through a two-inverter buffer in tmsw, whose output SETTLE
   drives the capacitor network. The waveforms of recover.sp at ss_cold
   (v(xdut.settle) against v(vdd)) now show SETTLE following VDD through the
   ramp, XP equal to FBP (0.146 V) from 1 ms, and SETTLE falling at 2.04 ms.

9. The AC benches' operating point lost the summing nodes
---------------------------------------------------------

Seen
   ``signoff sim studies/timbre_crossings.toml ac --corner ss_hi_cold`` (slow
   MOS, 1.32 V, 0 C) solved the operating point only through ngspice's
   transient fallback and left XP 294.6 mV above FBP: hp_hz printed 64.6 Hz
   and no row saw it.

Cause
   At 0 C the pseudo-resistors and the switch conduct a few fS, while the
   input devices' gate current carries rounding noise of about 2e-18 A. XP
   and XN then have no well-conditioned DC solution: Newton's steps on them
   stay near 0.3 mV, above its tolerance, gmin and source stepping fail, and
   the fallback's 10 us transient leaves the summing nodes where the start
   put them. A nodeset of every node at the right answer still did not
   converge with the default vntol and abstol.

Fix
   benches/inc/settle_op.ctl: the deck runs 1 ms with SETTLE asserted, as a
   reset leaves the macro, copies the levels reached into nodesets, clears
   SETTLE and solves again with vntol = 0.5 mV and abstol = 100 pA and with no
   transient fallback, so a failed solve stops the bench. Every bench prints
   settle_mv, the larger distance of XP from FBP and of XN from FBN, and rows
   op_* hold it at 5 mV.

10. The summing nodes rested 6.6 mV below FBP at ss_cold
--------------------------------------------------------

Seen
   With the operating point of failure 9, ``signoff sim signoff/timbre.toml
   ac --corner ss_cold`` printed settle_mv = 6.69 mV (tt 2.40 mV, ff_hot
   0.17 mV); rows op_ac, op_ota_ol, op_noise and op_loop missed 5 mV there.

Cause
   The figure is the true DC balance, not a solver fault. The NMOS diode's
   source and the settle switch's drain are n+ junctions on XP that leak
   about 1.3e-17 A each to the substrate at 0 C, and the pseudo-resistor
   conducts so little below FBP that the balance lay 6.6 mV down. A reset
   leaves XP at FBP, and the node drifts there over hours (C/G near 1e4 s).

Attempts not adopted
   1. The NMOS diode replaced by a second thick-oxide PMOS diode in FBP's
      well (gate and drain on XP): settle_mv 3.65 mV at ss_cold, but its
      gate adds about 10 fF from XP to FBP, in effect across Cfb, and
      inject.err_db fell from -0.19 to -0.296 dB at ff_hot, against 0.3.
   2. No settle switch; the NMOS diode's gate lifted to VDD while SETTLE is
      high, so that only one n+ junction sits on XP: 4.86 mV at ss_cold, but
      without the switch's off-state conductance the solve of failure 9 did
      not converge at ss_cold and at slow MOS with bcs passives.
   3. A wider NMOS diode (0.6 and 1.2 um): the junction grows with the
      conductance, and the balance moved further, to 9.6 and 14.5 mV at
      ss_cold in a one-element bench.

Fix
   The level-shift followers are stacks of two 1/8 um devices, so the
   summing nodes rest near 0.09 V instead of 0.15 V at ss_cold. The NMOS
   diode's source then sits closer to its body, it conducts more below FBP,
   and settle_mv is 4.43 mV at ss_cold (tt 1.20 mV, ff_hot 0.08 mV). The
   same change gives the fixed tail more headroom (failure 13).

11. A settle pull-down on FBP broke the injection gain
------------------------------------------------------

Seen
   A 4 uA pull-down on FBP while SETTLE is high, meant to slew a lifted
   summing node faster than the follower's 0.5 uA sink, made
   ``signoff sim signoff/timbre.toml inject --corner ff_hot`` print
   -0.66 dB (-0.19 dB before).

Cause
   The extra current lowers FBP by the follower's larger VGS while SETTLE
   holds XP to it, so XP was released tens of millivolts below FBP's
   normal-mode level and the pseudo-resistor then conducted far from rest.

Fix
   No pull-down. The summing nodes settle during the reset pulse itself,
   whose minimum length the datasheet states (row overload_gain), so the
   settled state does not depend on the CLK rate.

12. The DDA's pairs had no headroom above VCM
---------------------------------------------

Seen
   cm_5mv was 100.2 mV at ss_cold: the PMOS sense pairs took the outputs
   directly, and an output 0.25 V above VCM at 1.08 V left their tails out
   of saturation.

Fix
   Sense followers (wide sg13_lv_nmos at 0.25 uA) shift OUTP and OUTN down by
   0.15 to 0.2 V against a matching follower on VCM, and the pairs compare
   those. ``signoff sim signoff/timbre.toml cm5mv --corner ss_cold`` then
   prints 22.7 mV (ff_hot 17.5 mV, tt 3.8 mV).

13. The output CM sat 20 to 33 mV off VCM at the corners
--------------------------------------------------------

Seen
   ac.cm_rest_mv 21.8 mV at ss_cold and 27.1 mV at ff_hot, 33.2 mV at ff_hot
   with the followers of failure 12.

Cause
   The DDA's output is a diode, so the output CM moves by its linear range
   (about 0.25 V) times the error of the control current it must deliver.
   That current is the loads' current less the fixed tail, both copies of
   IB_OTA, and the DDA's balance current is a copy of IB_CMFB. With 2 um
   PMOS copies the drain-voltage differences moved these ratios by 6 to 8%
   over the corners. A separate error came from the pairs' output devices,
   which drained to VSS while the VCM devices drained into the REF diode.

Fix
   The pairs' output devices drain into DUM, a copy of the REF diode; every
   PMOS copy in the OTA and the CMFB is 6 um long; and the followers of
   failure 10 lower the summing nodes, which lifts the fixed tail's VSD at
   ss_cold from 0.24 to 0.28 V. cm_rest is then 2.2 mV at tt, 13.0 mV at
   ss_cold and 13.8 mV at ff_hot.

Attempts not adopted
   1. Control tail 8 uA and fixed tail 4 uA: ss_cold 1.7 mV, but tt 20 mV
      and ff_hot 42 mV in cm5mv.
   2. The REF current less a fixed 0.75 uA, mirrored 16 times: 25 to 31 mV
      everywhere and pm_cm 15 to 35 deg.
   3. All of the tail on VCMFB: pm_cm 5 to 19 deg.
   4. Control and fixed tails of 6 uA each: pm_cm 36 deg at ff_hot.
   5. REF mirrors 8 um long: ss_cold 17.3 mV.

14. The overload bench read the sine's phase as an offset
---------------------------------------------------------

Seen
   The first overload.sp printed both outputs 30 to 45 mV from VCM after the
   reset, whatever the reset's length.

Cause
   Two effects of the bench, not of the macro. The 100 Hz sine ran through
   the reset, and the capacitors sampled its value at the release, which the
   outputs then carried times 100. And SETTLE's step on the summing node
   reaches INP through Cin, which the electrode (51 kOhm with 47 nF, 2.4 ms)
   settles only after the release when the pulse is short.

Fix
   The sine starts 1 ms after the release, and the minimum reset pulse is
   10 ms, four electrode time constants: both outputs are then within
   16.0 mV of VCM at ss_cold (the output CM's static offset of failure 13).

15. Electrode offset at power-up
--------------------------------

Seen
   A run with 300 mV of differential electrode offset present from the start
   of the supply ramp once stopped with "timestep too small" at tt. In this
   cut a copy of ecg.sp shortened to 20 ms, with the offset as two DC
   sources and with uic, did not stop, but both outputs were at the rails
   18 ms after the release (0.058 and 0.977 V).

Cause
   With uic every capacitor starts at 0 V, so INP starts at the body plus
   150 mV while VDD is still 0. The p+ drains of the input short switches
   (sg13_lv_pmos in tmsw, n-well on VDD) are then forward biased by 0.65 V
   and draw the electrodes' charge into the supply through 51 kOhm. The
   electrodes recover with 51 kOhm and 47 nF after VDD is up; INP - INN was
   still 27 mV short of 300 mV at 3 ms, and after the release the outputs
   follow that recovery times 100. The exponential junction current at the
   ramp is the likely cause of the time-step failure.

Fix
   None in the circuit: the outputs follow the electrode, as they must. The
   datasheet asks the host to hold RST_N until the electrodes have settled,
   and row offset_gain runs the transient with the offset settled before
   RST_N rises (39.87 dB at tt).

16. The extracted OTA had no operating point at ss_cold
-------------------------------------------------------

Seen
   With the drawn OTA in every bench, the AC benches' normal-mode solve of
   failure 9 failed at ss_cold, and the direct Newton run ended in NaN.

Cause
   Magic extracts each of the input pair's eighty fingers as a device of its
   own, and each adds its gate-current rounding noise to XP or XN. Summed,
   it moves the summing nodes by millivolts at 0 C, and no tolerance up to
   10 mV let the solve end reliably. Merging the fingers back into one
   instance by hand made the same solve converge with 0.5 mV.

Fix
   tools/merge_fingers.tcl writes the extraction with every set of parallel
   MOS fingers (same terminals, model and length) as one instance with
   summed widths, areas and perimeters and ng set to their count, and the
   macro's benches simulate that netlist (signoff/timbre.toml, key
   extracted). The capacitors are copied unchanged.

17. PMOS fingers beyond the model's range
-----------------------------------------

Seen
   The first 6 um bias copies of failure 13 used 12 um fingers, past the
   kit model's 10 um a finger.

Fix
   8 um fingers in the OTA (ng 3, 12 and 24) and the same finger for the
   VCMFB diode in the CMFB. A first CMFB cut with 6 um fingers there moved
   the output CM by 4.4 mV against the OTA's 8 um control tail, so the two
   sides of that ratio keep one finger.

18. SETTLE ended on the edge that closed SHORT or INJECT
--------------------------------------------------------

Seen
   The logic cleared SETTLE on edge 4 after a reset and held it at no other
   time, so a mode change that shorted the inputs or connected CTP moved
   INP, INN or CTP while the summing nodes were free. With 20 mV of
   differential electrode offset, entering short mode asks for a 1.8 V
   output step (design review, case 13).

Cause
   SETTLE was tied to the reset alone. The input step has two parts: the
   short switch pulls each pin to VCM within 1.2 ms (the electrode's 47 nF
   through the switch's 7 kOhm at most), and after the switch opens the
   electrode returns with 51 kOhm and 47 nF, 2.4 ms, so 10 ms pass before
   the pin is within 0.3 mV of its level.

Fix
   rtl/tm_ctrl.sv sets SETTLE on edge 3 of any change that opens or closes
   SHORT or INJECT, with the break, and clears it on edge 516, the 512th
   edge after the enables are final; a further change starts the count
   again. At 32.768 kHz the count lasts 15.6 ms. The datasheet asks for at
   least 12 ms from edge 4 to edge 516, so a faster CLK stops in between.
   Rows short_enter and short_leave (benches/shortmode.sp, 4 edges at
   10 MHz, 12 ms, 512 edges at 10 MHz) hold both outputs within 30 mV.

19. The logic benches' operating point had SETTLE open
------------------------------------------------------

Seen
   In the 300-sample study (doc/mismatch.rst) ngspice reached the operating
   point of 72 cmrr and 31 inject runs only by its transient fallback; 4
   inject runs stopped on "timestep too small" in that fallback and sample
   10037 started with XP near 3 V and printed -15.3 dB. In CI, 9 of the 30
   cmrr samples fell back and started with XP near 0.44 V and the outputs
   near the rails.

Cause
   ngspice solves the operating point before d_cosim has run, so every EN
   line starts low and SETTLE is open, although RST_N is low. The summing
   nodes are then held by femtosiemens (notes, section 2.13), and Newton
   fails whenever mismatch moves the balance.

Attempts
   1. Nodesets at the reset state on the summing, feedback, output and
      bias nodes: 6 of the 30 cmrr samples still fell back, from the same
      railed starts.
   2. A first transient with SETTLE held, its levels copied into nodesets,
      then reset and the real transient, as the AC benches do: after reset
      or a second tran in one deck, d_cosim gives no output (in a small
      deck with TM_SHORT high, every enable stayed low through the second
      run).
   3. Power-up from 0 V with the supply ramping and uic, as recover.sp
      does: correct, but 276 s a run at ss_cold.

Fix
   benches/inc/logic.inc puts an XSPICE OR gate between the co-simulation's
   EN4 and its bridge that repeats the logic's own asynchronous set of
   SETTLE by RST_N low; with RST_N high it passes EN4 unchanged. The
   operating point is then the reset state, and the nodesets of attempt 1
   (benches/inc/reset_op.inc) start Newton there. ecg.sp and recover.sp,
   which start from 0 V with uic, leave the nodesets out: with them ecg
   stopped on "timestep too small" at its first time point. With the gate
   none of the 30 cmrr samples fell back (``signoff sim
   signoff/timbre.toml cmrr --corner tt``, CMRR 73.9 dB worst), and none
   of the first 40 samples of the study's inject bench
   (``signoff sim studies/timbre_mismatch.toml inject --corner tt
   --samples 40 --seed 1``): sample 10037 printed -0.127 dB and sample
   10039, which had given no value, -0.116 dB. The self-checking logic
   bench, not the analog benches, checks that the RTL sets SETTLE on reset.

20. The model's noise missed the transistors' by 21% at ff_hot
--------------------------------------------------------------

Seen
   With white and 1/f input noise alone, the model's noise from 0.5 Hz to
   1 kHz was 2.2% below the transistors' at tt, 1.9% at ss_cold and 20.7%
   at ff_hot, and the fit drove the white term negative there.

Cause
   At 70 C the high-pass corner is 0.93 Hz, inside the band. Below it the
   pseudo-resistors' noise rises as 1/f^2 at the input, which no sum of
   white and 1/f terms follows.

Fix
   model/timbre_channel.va has a third source, white noise on the
   high-pass section (s_hp), flat at the output below f_hp like the
   pseudo-resistors' own. The noise error is then -0.45% at tt and ss_cold
   and -0.04% at ff_hot (row model_noise_err).

21. A fixed die for the logic failed in the power grid
------------------------------------------------------

Seen
   With DIE_AREA fixed at 85 by 85 um, the stock flow stopped in power-grid
   generation (PDN-0185) once the settle counter grew tm_ctrl to 26 flops.

Cause
   The platform's 17.5 um core margin for the power ring leaves a 50 um
   core, 87% full.

Fix
   flow/tm_ctrl/config.mk sets CORE_UTILIZATION to 45 in place of a die, so
   the die follows the synthesised area.

22. Series diode stages leaked into their midpoints
--------------------------------------------------

Seen
   With three stages of one thick-oxide PMOS and one thick-oxide NMOS diode
   each, XP sat 14.9 mV below FBP at the ac bench's operating point at
   ss_cold (op_ac, limit 5 mV); the midpoints sat 10 and 15 mV low.

Cause
   Each NMOS diode's source and drain junctions to VSS leak about 1e-17 A
   at 0 C, and every stage's resistance is near 80 TOhm there, so each stage
   adds about 5 mV. A solve with abstol 1e-16 gave the same figure, so it is
   the circuit's, not Newton's.

Fix
   Each stage is two PMOS diodes in anti-parallel with every well on FBP,
   within millivolts of the diodes' terminals, so no junction of the stack
   is biased. Only the settle switch's drain junction leaks into XP: op_ac
   2.1 mV at ss_cold.

23. The settle switch's off channel set the high-pass corner at ff_hot
---------------------------------------------------------------------

Seen
   Three stages tripled the pseudo-resistance in benches/prcorner.sp
   (0.24 Hz at ff_hot), but the macro's ac bench still gave hp_hz 0.70 Hz
   there against 0.93 Hz with one stage.

Cause
   The 0.3/0.45 um thick-oxide settle switch is off at VGS = -0.1 V with
   the summing node near 0.1 V; at 70 C and fast MOS its subthreshold
   channel conducts near 1 pS, more than the whole stack.

Fix
   The switch is 4.5 um long: 0.2 to 0.6 MOhm when on, still far below
   what the 1 ms settle needs, and hp_hz 0.33 Hz at ff_hot (row hp, limit
   0.5 Hz).

24. A diode gate on the summing node took 0.09 dB of gain
---------------------------------------------------------

Seen
   With every stage 10 um long the gain fell from 39.88 to 39.79 dB at tt.

Cause
   In anti-parallel PMOS diodes one gate of the last stage sits on XP. Its
   3 um2 of thick oxide couple XP to the channel and to the well on FBP,
   about 5 fF in parallel with the 400 fF Cfb.

Fix
   The last stage is 1 um long (0.3 um2 of gate), the two upper stages 10
   um; the rest resistance falls by 5% and the gain is 39.86 dB at tt.

25. The normal-mode solve failed with the stack's midpoints
-----------------------------------------------------------

Seen
   After the settle transient the normal-mode operating point failed at
   ss_cold ("gmin stepping failed", "source stepping failed").

Cause
   The midpoints are held by nothing but the diodes at 0 C, hundreds of
   teraohms, and started from whatever the settle transient left.

Fix
   benches/inc/normal.inc puts the midpoints (PRP1, PRP2, PRN1, PRN2, nets of
   capnet itself, so the extracted netlist keeps them) in the nodesets at
   FBP and FBN, and settle_op.ctl allows 1,000 iterations. Tried and
   dropped: abstol 1e-15 with vntol 1 uV, and abstol 1e-15 with vntol 0.5 mV;
   both failed at tt and ss_cold, so abstol stays 100 pA.

26. EN4 at the logic benches' operating point without a gate
------------------------------------------------------------

Seen
   With the XSPICE OR gate of failure 19 removed and EN4's bridge set to
   drive VDD for an unknown level, the tran bench's operating point still
   had EN4 at 0 and needed gmin stepping.

Cause
   d_cosim drives every output low at its first call, before the
   co-simulation has run, so the bridge never sees an unknown level.

Fix
   rtl/tm_ctrl_cosim.sv hands EN4 out inverted and the benches' bridge for
   it maps a low to VDD. The operating point is then the reset state, as
   RST_N low sets it, with no element added between the logic and tmsw.

27. The input pair's VSD at the skewed corners
----------------------------------------------

Seen
   At sf, 1.32 V, 70 C with fast passives the pair keeps 124 mV of VSD
   (row pair_vsd, limit 150 mV) and the OTA 69.2 dB of open-loop gain
   (``signoff sim studies/timbre_crossings.toml ac ota_ol --corner
   sf_hi_hot_bcs``).

Cause
   The tail sits a fast PMOS VSG above the summing node, which sits a slow
   NMOS follower VGS below the output, while D1 sits at the slow NMOS VGS of
   the second stage.

Attempts
   The second stage's self-cascodes (8/4 over 2/4 um) were shortened to
   lower D1, on the schematic of every block: at L = 0.5, 1 and 2 um the
   pair's VSD at sf_hi_hot_bcs became 255, 240 and 197 mV and the open-loop
   gain 86.1, 85.4 and 84.4 dB, but cm_rest at ff_hot rose from 13.8 mV to
   27.3, 25.2 and 20.5 mV (limit 15), because the lower D1 changes the load
   stacks' drain voltage and with it the copy errors that the CM loop must
   take up.

Fix
   Once the CMFB's own offset had been lowered (failure 30), the 2 um
   self-cascodes were kept: on the same schematic run the pair's VSD is
   198 mV at sf_hi_hot_bcs and 199 mV at sf_lo_hot_rbcs_cwcs, the OTA 84.5
   and 83.9 dB, and cm_rest 12.2 mV at ff_hot.

28. The settle-state benches lost their operating point at ss_cold
------------------------------------------------------------------

Seen
   cmstep.sp printed settle_mv 45.8 mV at ss_cold, and cm5mv.sp and
   supply.sp stopped on "timestep too small" within 10 us, with the
   capacitor network extracted.

Cause
   These benches solve the operating point with SETTLE driven high. The
   pseudo-resistors' midpoints are held by femtosiemens at 0 C, and Newton,
   gmin stepping and source stepping all failed there, with nodesets and
   with itl1 1000, pivtol 1e-19 or gmin 1e-15 alike. ngspice's transient
   fallback then left XP 0.4 V above FBP, and the 100 us settle state of
   benches/inc/release.inc did not take it back through the 4.5 um switch.

Fix
   The settle state of release.inc lasts 1 ms, over 20 time constants of
   the switch at ss_cold; the three benches take the nodesets of
   reset_op.inc and reltol 1e-4. settle_mv is then 0.006 mV at ss_cold.

29. The leakage bench's solve fell back at ss_cold
-------------------------------------------------

Seen
   With the three-stage pseudo-resistor the leakage bench printed 0.208 pA
   at ss_cold (limit 0.1 pA), 0.100 pA of it in the input device's gate.

Cause
   Newton, gmin stepping and source stepping failed with the midpoints held
   by femtosiemens, and the transient fallback left gmin's 1 pS on the
   0.1 V gate in the reading.

Fix
   The bench sets abstol 1e-17 and rshunt 1e16 (1e-16 S from every node to
   ground, 1e-5 pA at 0.1 V, which only adds to the figure) and starts the
   midpoints at the rest level; the solve converges at every corner and the
   row reads 2.3e-4 pA worst. The device probes of bias_op.sp and
   startup.sp went at the same time, since the extracted reference numbers
   its devices afresh; startup.sp prints the start-up node's level (vst_mv)
   in place of the injector's current.

30. The output CM sat 13 to 14 mV off VCM at ss_cold and ff_hot
---------------------------------------------------------------

Seen
   cm_rest was 13.1 mV at ss_cold and 13.8 mV at ff_hot with no mismatch at
   all, against 15 mV.

Cause
   The OTA's fixed tail and load copies err with VDD, process and
   temperature (the tail's VSD runs from 0.28 to 0.69 V against its
   diode's 0.33 to 0.44 V), and the control tail, a third of the loads'
   current, must take up three times each error. The CMFB's uncascoded REF
   copy, its drain on VCMFB, drifted the other way, from 1.4% at ss_cold to
   3.9% at ff_hot.

Fix
   The REF copy is cascoded from a bias stacked on the follower-sink diode
   and is 4 to 5% wider than REF, and a 0.3/160 um PMOS stack gated from VCM
   feeds VCMFB 0.4% of the bias at ss_cold and 2% at ff_hot. A first trim
   on the uncascoded copy, fitted at the three corners alone, gave 2 mV
   there but 24 mV at sf, 1.32 V, 0 C; the copy was cascoded first and the
   trim sized over 16 corners. cm_rest is then 4.8, 1.7 and 5.3 mV at
   ss_cold, tt and ff_hot with the 4 um second stage. A REF copy ratio set
   by shortening both devices to 3.83 um moved it by only 1 to 2%, so the
   ratio is set by width, in steps that keep each cell's height on the
   10 nm grid (a 1.045 um device put its ring's contacts off grid).

31. The power-up bench stopped at ss_cold with every block extracted
-------------------------------------------------------------------

Seen
   recover.sp stopped on "timestep too small" at 291 us of the supply ramp
   at ss_cold ("trouble with node vdd"), with every block extracted; the
   same bench on the schematics gave 1.9 mV.

Cause
   A numerical stall of the step control at about 0.3 V of supply: 10 us and
   20 us output steps stopped at the same place, itl4 100 did not help.

Fix
   The bench steps at 5 us: 1.9 mV at ss_cold on the extracted blocks.

32. The output CM at rest spreads over mismatch
-----------------------------------------------

Seen
   The new row cm_rest_mc (the cmrr bench's 30 samples at tt) reads 2.2 to
   19.8 mV, 4 samples above 15 mV.

Cause
   Not yet found by a run. An estimate from the device sizes points at the
   CMFB's REF mirrors, whose 1/4 um feet give about 3% of current mismatch
   a sigma; the OTA's control tail carries four times REF, and at 13 uS of
   CM transconductance that is near 10 mV of output CM. The
   common-centroid quad and the trim (failure 30) lowered the systematic
   part alone.

Fix
   None yet; the row stays on signoff/pending.

33. The passband sloped by 0.2 dB below 100 Hz
----------------------------------------------

Seen
   The ac bench at tt gave 39.690 dB at 1 Hz, 39.832 at 10 Hz, 39.892 at
   100 Hz and 39.888 at 1 kHz; at ff_hot 39.614 dB at 10 Hz against 39.835
   at 1 kHz. The impulse test missed at 37 C (slope 0.332 mV/s at fs_37c,
   pulse height 2.892 mV at ff_37c).

Cause
   Every well of the pseudo-resistor stacks sat on FBP or FBN, which follow
   the outputs. The midpoints' gate, junction and wiring capacitance to the
   well (FBP to PRP1 14.1 fF and to PRP2 8.1 fF as extracted) reaches the
   summing node below the midpoints' own corners, where the stages' diodes
   rather than that capacitance set the midpoints. With FBP following OUTP
   at 0.653, the drawn network put 13.3 fF across Cfb at 1 Hz, 6.5 fF at
   10 Hz and 3.4 fF at 100 Hz at tt (5.9, 3.7 and 0.74 fF on the schematic).

Attempts
   On the schematic, with FBP and FBN following the outputs, at tt: all
   wells on the summing node gave 5.3, 4.2 and 4.1 fF, from the first
   stage's 10 um gate on FBP over that well; the stack reversed with its
   wells on the summing node is the original network's mirror image and
   gives its coupling exactly; each diode's well on its own gate gave
   0.12 fF, and every mix of FBP and FBN wells over the six diodes at least
   2.2 fF at ff_hot. Both good arrangements put wells on the midpoints or
   the summing node, which only the diodes hold: the kit's well diode model
   (ddnwpsub) gives 0.37 pA at 70 C for a 42 um2 well at 0.1 V, and no
   simulated netlist carries that diode. Wells on VSS bias the junctions
   forward by 90 mV, moved PRP1 by 1 mV at ff_hot and cut the
   pseudo-resistance by 27 to 34%.

Fix
   The first stage's well stays on FBP and the later stages' wells are on
   FBCM, the middle of two 770/0.5 um rppd between FBP and FBN, which
   carries no differential signal. PRP1 then sees alike capacitance to FBP
   and to FBCM from the two equal stages beside it and sits at their
   resistive middle, so the two currents cancel. The FB line was moved
   5 um further out, clear of PRP2. The coupling across Cfb is 1.79 to
   1.96 fF over the three corners (``signoff run signoff/capnet.toml``),
   1.83 fF of it the OUTP wiring to XP, and the ac bench gives the gain at
   10 Hz 0.008 to 0.012 dB above the gain at 1 kHz. The 0.4 MOhm load takes
   the followers' gain from 0.65 to 0.46 at tt (0.56 to 0.40 at ff_hot),
   which lowers the high-pass corner at ff_hot from 0.34 to 0.21 Hz. The
   impulse rows are met at all five 37 C corners.

34. The network's bench could not see coupling from the feedback node
---------------------------------------------------------------------

Seen
   ``signoff sim signoff/capnet.toml capnet_ratio`` printed Cfb 401.99 fF and
   Cin/Cfb 99.951 a side with the shelf of failure 33 in place, and the
   channel model took that ratio.

Cause
   The bench held FBP and FBN at AC ground, so every path from them to the
   summing node counted as capacitance to ground.

Fix
   FBP and FBN follow OUTP and OUTN at the followers' gain, the outputs are
   driven as a differential pair, and the bench prints the capacitive part
   of the output current less one Cfb unit of the kit's model at 1, 10 and
   100 Hz, with rows of 2 fF either way. Cin/Cfb is read from the same
   output current at 10 Hz, so the channel model follows any shelf left.

35. The quiet node's resistors broke Rppd.a at their bends
----------------------------------------------------------

Seen
   The kit's DRC gave 20 Rppd.a and Rppd.e errors at the upper bends of one
   rppd snake, and one LU.d1 on its ring.

Cause
   The finger length, 38.024 um, lay off the 5 nm grid. The second
   resistor was told apart from the first by a ring without its upper
   contacts, which left 40 um of substrate tie without a contact.

Fix
   XRQP is 20 fingers of 38.02 um and XRQN 18 fingers of 42.31 um, each with
   its whole ring. DRC finds nothing and LVS matches.

36. The ECG bench stopped in its supply ramp with the quiet node
---------------------------------------------------------------

Seen
   ``signoff sim signoff/timbre.toml ecg --corner tt`` stopped with
   "Timestep too small" at 0.14 ms of the 1 ms supply ramp ("trouble with
   node vdd") once the network had its quiet node; the same deck with the
   earlier network's extracted netlist gave 39.809 dB.

Cause
   Not analysed. It is the step-control stall at low supply that the ecg
   bench meets at other corners too: its tran line allows 0.5 ms steps
   across the ramp.

Fix
   None in the network. A copy of the deck with a 10 us maximum step runs
   with the quiet node at tt (39.929 dB, settle 0.00085 mV, 6.6 min of
   CPU); short steps through power-up in the benches that ramp the supply
   cover it.

37. The control tail's share moved with supply and corner
---------------------------------------------------------

Seen
   With the VCM-gated 0.3/160 um PMOS stack taken out of the CMFB and its
   REF copy set back to 1:1, cm_rest on the schematics was 9.1 mV at tt,
   16.3 mV at ss_cold and 1.9 mV at ff_hot (output CM above VCM at tt and
   ss_cold, below at ff_hot; ``signoff sim signoff/timbre.toml ac --corner
   C --schematic``). The stack had held those corners by feeding VCMFB a
   current that followed VDD - VCM - abs(VTp).

Cause
   The control tail carries the loads' current less the fixed tail's, a
   third of the loads, so it takes up three times the difference of their
   copy errors. The fixed tail's drain sits at TAIL, 0.28 V below VDD at
   ss_cold and 0.69 V at ff_hot, while the load-bias copy XMPL had its
   drain on NL, a 4-device NMOS diode stack. The control current needed at
   balance ran from 4.2% above four times the bias at ss_cold to 0.2% below
   at ff_hot.

Fix
   XMPL feeds the diode stack through a replica of the input pair (XMLR1,
   XMLR2, thick oxide, gated from FBP and FBN, which rest where XP and XN
   do), so its drain sits at the tails' level and the loads' copy errs as
   the tails do. XMPL then matched XMT to 0.05% at tt, ss_cold and ff_hot, and
   cm_rest became 1.9, 5.1 and 6.4 mV at tt, ss_cold and ff_hot.

38. Gate tunnelling on the load bias at ff_hot
----------------------------------------------

Seen
   Once the CMFB's REF copy was cascoded (failure 39), cm_rest on the
   schematics was 0.9 mV at tt, 3.1 mV at ss_cold and 13.5 mV at ff_hot,
   the output CM below VCM.

Cause
   The thin-oxide gates of the load stacks and of the diode stack, 4,160
   um2 on NL, draw 12.6 nA at ff_hot out of the 1.3 uA that XMPL feeds the
   diode (0.24% at tt, 0.06% at ss_cold), so the loads sank 1% less than
   their copy and the control tail 3% less than four times the REF copy.

Fix
   The load bias is 3 uA: XMPL has nine fingers and the diode stack twelve
   a device, the same finger, so the tunnelling takes 0.4% of it. This adds
   2 uA to the supply (35.2 uA at tt). cm_rest on the schematics is then
   0.8, 4.0 and 7.2 mV at tt, ss_cold and ff_hot. The thick-oxide loads
   that would draw no gate current were not tried, since their flicker
   noise and headroom would need the noise budget redone.

39. The CMFB's REF copy ran off its diode's drain voltage
---------------------------------------------------------

Seen
   With the 1:1 REF copy and the pair replica of failure 37, the copy into
   VCMFB carried 0.7 to 1.4% less than REF over the corners.

Cause
   The copy's cascode XMSC held its drain (SC) near NK, 0.1 V below the REF
   diode's own drain, which sits at its gate. The copy had been made 4 to
   5% wider than REF to take this up together with the OTA's error.

Fix
   XMSC takes its gate from VB, made by XMCB at XMSC's current density
   stacked on a quarter-width replica of the REF diode (XMQH over XMQF), so
   SC sits 28 to 34 mV above REF at every corner. The copy is 0.2 to 0.4%
   high over tt, ss_cold and ff_hot, and cm_rest on the extracted blocks is
   0.1, 3.1 and 5.7 mV there. XMPN, a fourth 0.25 uA copy, now feeds the
   follower-sink diode that XMCB used to stand on.

Attempts
   A cascode of the REF diode's own (XMRC, 4/4 um, gate VB) gave the copy
   within 0.1% at tt and ss_cold and 0.7% high at ff_hot, but the loop
   bench then lost its operating point at a crossing (failure 42). With
   4/1 um cascodes the copy was 0.8% high at ff_hot and cm_rest 14.2 mV
   there; a wider XMCB (4/4 um), which lowered VB by 76 to 83 mV, took the
   self-cascodes out of saturation and gave a copy 2.5% high and 13.7 mV at
   ff_hot. With no cascode on either side of the REF mirror the copy ran
   0.7 to 1.6% low, and on the schematics the output CM over 30 mismatch
   samples reached 17.1 mV.

40. The output CM at full swing at the skewed hot crossings
-----------------------------------------------------------

Seen
   cm_dev_mv of cm5mv.sp was 55.4 mV at sf, 1.08 V, 70 C with fast
   resistors and slow capacitors and 35.4 mV at sf, 1.32 V, 70 C with slow
   resistors and fast capacitors (limit 30 mV). After failures 37 to 39,
   with the REF diode still cascoded and 1/4 um feet, it was 36.1 and
   24.9 mV on the extracted blocks.

Cause
   At each output's low peak its follower's feedback node meets ground
   (FBN 3 mV with OUTN at 0.19 V, on the schematics), so that side loses
   its feedback and swings 0.31 V below VCM while the other swings 0.23 V
   above. The sense pair on the low side is then past its +-0.2 V linear
   range and the DDA reads the pair of outputs as balanced: VCMFB stays
   within 0.3 mV over the whole cycle while the output CM falls 37 mV. On
   its own, with the outputs 0.24 V either side of VCM, the CMFB errs by
   only 6 to 7 mV at these crossings.

Fix
   No change was aimed at it. With the REF mirrors and the copy's cascode
   of failures 39 and 41 the figure is 24.0 mV at the first crossing
   (``signoff sim studies/timbre_crossings.toml cm5mv --corner
   sf_lo_hot_rbcs_cwcs``) and 16.7 mV at the second, which the study does
   not hold and was run from a scratch configuration that adds it; at
   tt, ss_cold and ff_hot it is 1.1, 5.6 and 9.4 mV. The feedback nodes
   still meet ground at the low peaks, so the margin rests on the DDA.

41. The REF copy's mismatch set the output CM's spread
------------------------------------------------------

Seen
   Failure 32: cm_rest_mc reached 19.8 mV. On the structure of failures 37
   and 38, 30 samples of the ac bench on the schematics (``signoff sim
   signoff/timbre.toml ac --corner tt --samples 30 --seed 1 --schematic``,
   with the OTA's and CMFB's copy ratios printed in a copy of the bench) put
   the output CM 9.0 mV a sigma from VCM, 25.5 mV at worst.

Cause
   A fit of the output CM to the copy ratios of the samples explains 97% of
   its spread. Most of it is the CMFB's copy of REF into VCMFB, 2.7% a
   sigma from the 1/4 um feet of its self-cascodes, near 3.7 mV of output
   CM for each percent. The OTA's copies (XMT, XMTC, XMPL, the loads) and
   the reference's two outputs add 0.2 to 0.5% each.

Fix
   The REF mirrors (XMR, XMS, XMY, XMQ) have 2.5/10 um feet under 4/4 um
   heads, with the copy's cascode biased as in failure 39. On the
   schematics the output CM is then 4.7 mV a sigma and 12.2 mV at worst.
   On the extracted blocks cm_rest_mc reads 0.06 to 11.3 mV (sample 2) and
   cmrr at least 73.0 dB (``signoff sim signoff/timbre.toml cmrr --corner
   tt --samples 30``), and pm_cm is 53.3 deg at ff_hot.

Attempts
   Each on the schematics over the same 30 samples (sigma and worst of the
   output CM), the first four with the REF diode under a cascode of its own
   (failure 42):

   ======================================================= ======= =======
   change                                                   sigma   worst
   ======================================================= ======= =======
   none, 1/4 um feet under 4/4 um heads                     9.0 mV  25.5 mV
   2.5/10 um feet under 10/10 um heads                      5.4 mV  12.2 mV
   the same, with 10/10 um cascodes and a 2.5/10 um XMCB    5.4 mV  12.2 mV
   feet and heads each two devices in series                4.8 mV  13.2 mV
   2.5/10 um feet under 4/4 um heads                        5.4 mV  10.8 mV
   the same, copy cascode biased from a REF replica (kept)  4.7 mV  12.2 mV
   ======================================================= ======= =======

   The 10/10 um heads put 375 um2 of gate on REF, and pm_cm fell to 39.7
   deg at ff_hot on the extracted blocks (limit 45). The series devices
   halved the copy's spread to 0.5%, but what is left comes from the OTA's
   copies, and the output CM at ff_hot moved to 9.4 mV.

42. The loop bench lost its operating point with a cascoded REF diode
---------------------------------------------------------------------

Seen
   With the REF diode under its own cascode (XMRC, gate VB), ``signoff sim
   studies/timbre_crossings.toml loop --corner fs_lo_cold_bcs`` stopped with
   "Timestep too small; initial timepoint: trouble with node vdd" on the
   extracted blocks, so pm_dm and pm_cm were not measured there. The same
   bench solves that crossing with the macro as it was before, with the new
   OTA and the old CMFB, and on the schematics.

Cause
   Not found. As at every cold crossing, Newton, gmin and source stepping
   fail on the settle state and ngspice falls back to its transient
   operating point; with the cascoded diode that point left the outputs at
   0.65 V, from which the settle transient could not take its first step.

Fix
   The REF diode has no cascode; the copy's cascode is biased from a
   replica of the diode (failure 39). The bench then solves that crossing
   (pm_cm 55.4 deg). One of the ac bench's 30 mismatch samples (``signoff
   sim signoff/timbre.toml ac --corner tt --samples 30 --seed 1``, sample
   10008) still finds no normal-mode operating point; the cmrr bench's 30
   samples all solve.

43. The ECG record stopped on a time step through power-up
---------------------------------------------------------

Seen
   ecg.sp stopped with "timestep too small ... trouble with node vdd" near
   0.6 ms of its 1 ms supply ramp at tt at 37 C, at two fast-MOS corners
   with fast passives, and at ss_cold when another record was fed in.

Cause
   The ramp was a two-point PWL and the tran line allowed 0.5 ms steps, so
   nothing held the step short while the blocks started.

Fix
   Every bench that ramps the supply (ecg, ecg_fast, recover, startup) takes
   its ramp from benches/inc/supply_ramp.inc, 100 PWL points typed out by
   benches/supply_ramp.tcl; each point is a breakpoint, so the step stays
   below a hundredth of the ramp until it ends. ecg then gives 39.757 dB at
   tt at 37 C and 39.914 dB at ss_cold, and the second record (ecg_fast)
   39.763 and 39.913 dB (``signoff sim studies/timbre_crossings.toml ecg
   --corner tt_37c``, ``signoff sim signoff/timbre.toml ecg --corner
   ss_cold``).

44. The logic's co-simulation ran once a process
------------------------------------------------

Seen
   A second transient after ``reset`` in the ecg deck, meant for a second
   record, printed "This VVP simulation has already run and can not be
   reused" and a gain of -68 dB.

Cause
   Icarus's runtime, loaded by d_cosim, starts one simulation a process.

Fix
   Each record has its own deck (benches/ecg.sp, benches/ecg_fast.sp) on
   one include, benches/inc/ecg_run.inc, and the second record has its own
   row, function_tt_fast.

45. The AC benches found no operating point at one crossing
-----------------------------------------------------------

Seen
   At slow NMOS, fast PMOS, 1.08 V, 0 C with fast passives (crossing
   sf_lo_cold_bcs) the ac, ota_ol and noise benches stopped in their first
   solve, so eight rows were not measured there.

Cause
   settle_op.ctl started its settle-state transient from a DC solve of the
   whole macro with SETTLE asserted. Newton, gmin and source stepping and
   the transient fallback all failed in that solve, although the macro
   itself powers up at that corner.

Fix
   settle_op.ctl powers the macro up from 0 V instead: the supply ramps over
   1 ms in the PWL steps of supply_ramp.inc (whose DC value is the full
   supply, for the solves that follow), SETTLE follows the supply, and the
   transient runs to 3 ms. The nodesets of the normal-mode solve come from
   its end. At sf_lo_cold_bcs the ac bench gives 39.898 dB, ota_gain
   88.64 dB, noise 1.808 uVrms and settle_mv 1.73 mV, and the model bench
   runs there; at tt, ss_cold and ff_hot settle_mv is 0.94, 3.07 and
   0.11 mV with the other figures as before.

46. The free-running CLK cost most of CI's time
-----------------------------------------------

Seen
   One inject run took 317 s of CPU at tt and one shortmode run 678 s, for
   1,028 and about 2,300 CLK edges.

Cause
   CLK was an analog pulse with 5 ns edges. Each edge is a pair of
   breakpoints 5 ns apart, and the step had to grow back from a fraction of
   a nanosecond twice a period.

Fix
   The free-running CLK enters the logic as a digital source
   (benches/inc/clk_free.inc, with the guard of failure 47): inject takes
   40 to 45 s a run at tt and shortmode 39 s, with the same figures
   (inject -0.096669 dB, shortmode 2.761 and 2.787 mV at tt) and SETTLE
   falling on edge 1028 as before. The benches with a few edges keep the
   analog pin (benches/inc/clk_pin.inc).

47. The digital CLK reversed the logic's time
---------------------------------------------

Seen
   shortmode at ss_cold with the digital CLK printed "Error: time reversal
   (0.001095010765->0.001093374597) in Icarus Shim VPI!" on the edge that
   closes the short switches (edge 4 after TM_SHORT rose), and signoff
   voided the run. A 2 us maximum step and a breakpoint source at every
   edge left the message in place. An analog CLK with 200 ns edges avoided
   it but took 566 s of CPU. Output from the logic 10 us after its edge
   avoided it too, but inject then stopped on "timestep too small" at the
   enables' change at tt.

Cause
   The analog steps pass over digital CLK edges. When the logic changed an
   enable at an edge inside a long step, d_cosim cut the step back to that
   edge, the shorter step failed to converge, and time went back past the
   edge that Icarus had already taken.

Fix
   The deck places a clk_guard (benches/inc/clk_free.inc) for every change
   of RST_N or a test pin: a pair of breakpoints 5 ns apart at edges 3, 4
   and 1028 after the change, the edges that move the enables, so that
   those edges fall on short steps as the analog pulse's did. inject and
   shortmode then run at tt, ss_cold and ff_hot with no such message: 24 to
   89 s of CPU a run, inject -0.0967, -0.0812 and -0.1301 dB, short_enter
   2.76, 1.86 and 12.20 mV (``signoff sim signoff/timbre.toml shortmode
   inject --corner ss_cold,tt,ff_hot``).

48. The second ECG record falls below 39.5 dB at fast MOS, 1.08 V, 70 C
-----------------------------------------------------------------------

Seen
   ecg_fast gives 39.492 dB at ff, 1.08 V, 70 C with typical passives and
   39.525 dB at ff, 1.32 V, 70 C with slow passives, against 39.804 dB at
   tt; the first record gives 39.581 and 39.602 dB there (``signoff sim
   studies/timbre_crossings.toml ecg ecg_fast --corner
   ff_bcs,ff_hi_cold_bcs,ff_lo_hot,ff_wcs``). The row function_tt_fast is
   held at tt, so only the crossings study judges these corners.

Cause
   The second record carries 0.15 mV of baseline wander at 0.5 Hz, a tenth
   of its R wave, and the high-pass corner is near 0.33 Hz at 70 C, so the
   least-squares fit sees the wander low. The same deck with the wander
   taken out of the record gives 39.577 dB at ff, 1.08 V, 70 C (a copy of
   the run folder with another record, not committed).

Fix
   None yet. The record stays as written; the corner at 70 C is the
   design's, and the row's miss at that crossing stands in
   doc/crossings.rst once the study runs.

49. The power-up transient failed at its first point in a mismatch sample
------------------------------------------------------------------------

Seen
   In ``signoff sim studies/timbre_mismatch.toml cmrr_ac inject ac --corner
   tt --samples 2 --seed 1`` the ac bench's power-up stopped with
   "Timestep too small; initial timepoint: trouble with node vdd" in
   sample 2, and nothing was measured.

Cause
   The tran line ``tran 10u 3m uic`` makes the first time point 1 us, and
   from every node at 0 V, with VCM and the body already at 0.5 V, Newton
   found no solution there for that draw of mismatch.

Fix
   ``tran 1u 3m 0 10u uic`` in settle_op.ctl: the first point is 0.1 us
   and the maximum step stays 10 us. The same sample then
   gives 39.8925 dB, settle_mv 0.99 mV, in 12.6 s of CPU as before. Ramping
   VCM and the body with the supply also cured it (settle_mv 1.03 mV) but
   would have changed frontend.inc for every bench; a 1 us maximum step
   cured it at 19.9 s. ota_noise.sp keeps ``tran 10u 3m uic``: with the
   0.1 us first point its power-up took 141,388 points (775 s) at ss_cold,
   where XP and XN hang on 1000 TOhm.

Layout
------

Problems met while drawing the OTA (layout/ota.tcl) and the CMFB
(layout/cmfb.tcl), each with its fix:

- With ``guard 1`` and one gate contact the generator puts the ring too
  close to the gate (pSD.i, pSD.j): both gate contacts are kept.
- The Metal1 on an rppd contact head is below the minimum area (M1.d):
  0.46 x 0.36 um of Metal1 is painted over each head.
- Magic writes the rppd body as PolyRes alone, so an EXTBlock grown from
  GatPoly missed it: EXTBlock is grown from the union of both by 0.18 um,
  and the gaps between folded fingers are closed.
- cap_cmim silently clamps w and l to 30 um: the scripts pass wmax and lmax.
- A Metal2 strap 0.105 um below a dummy's gate pad failed M2.b as a notch:
  it is 0.425 um away.
- Facing XP and XN buses of neighbouring pair rows coupled 161 fF: the rows
  take their gates from alternate sides, which leaves 96 fF.
- Two rppd of the same parameters share one cell, and the generator redrew
  the first: the second is drawn without the contacts on its shared side.
- The generator stops a folded rppd's far head 0.13 um short of its body,
  which LVS saw as an open resistor: the scripts paint the gap in the top
  cell and cut SalBlock back to the body.
- Magic measures a folded resistor along its centre line, 0.48 um longer a
  bend: the CMFB's fingers are 14.92 um so that 50 of them give 769.92 um.
- Port labels on a via position moved to the via layer: ports sit at a
  track's end.
- Port markers left at old track heights split OUTP and OUTN in LVS: every
  port takes its height from the track table.
- Three-finger copies cannot share drain strips in one row, and one row of
  XMT, XM8 and XM9 cannot be common-centroid: two source rows, the upper
  the lower reversed, share one centroid.
- Two rings sharing one edge between rows put their contact bars out of
  step (CntB.*): the rings stand 0.6 um apart.

Problems met while drawing the reference (layout/bias.tcl) and the test
switches (layout/tmsw.tcl), each with its fix:

- With CH2_ON low and the channel-2 copies' gates grounded, each copy still
  sank 2.5 nA at ff_hot, since a thin-oxide copy at VGS = 0 conducts in
  subthreshold there: each output has a thick-oxide drain switch (4 pA).
- With the copies' gates left on NG and only the drains switched, their
  thin-oxide gate current (1.5 nA a stack at ff_hot) loaded NG and moved
  IB_OTA 0.33% when channel 2 switched: the copies take their gate from G2,
  joined to NG by a thick-oxide pass switch and grounded by a clamp (0.08%).
- The generator's conn_gates joined the PMOS pair's dummy fingers to PG, so
  LVS kept them as devices: only the active fingers' gate contacts are
  joined, and each dummy's gate is tied to its ring.
- The generator's contacts on 0.3 and 0.5 um devices fell below the
  Metal1 and Metal2 minimum areas (M1.d, M2.d): the scripts draw those
  devices without strip vias and paint the minimum areas themselves.
- Signoff rewrites an extracted resistor into the schematic's bends form,
  which gave the bent reference resistor 4% less resistance than the kit's
  own formula: the schematic gives it as its drawn centre line,
  w=1u l=180.92u.
- At l = 0.13 um a strip's via pad and its gate's via pad on the
  channel-side contact came 0.05 to 0.16 um apart (M2 needs 0.21 um): the
  rings of tmsw have no contacts on their channel side, and gates leave on
  Metal1 straight across it.
- A shared middle strip of the NAND's two-finger NMOS stack found no room
  for Metal1's minimum area between the gate contacts: the stack is two
  single-finger devices joined on Metal2.
- A DRC run in KLayout's deep mode reported no error where signoff's flat
  run found 92 (Metal1 necks, Metal2 pads 0.20 um apart): the decks are run
  as signoff runs them.


50. The leakage bench read gmin at the cold fast-NMOS crossings
---------------------------------------------------------------

Seen
   At the four crossings of fast NMOS, slow PMOS and 0 C the leakage bench
   printed 0.209 pA (limit 0.1 pA), 0.100 pA of it in the input device's
   gate, with the quiet well node in place as before it.

Cause
   Newton, gmin stepping and source stepping fail there, and ngspice's
   transient operating point takes over. The device gmin of 1 pS stays on
   the 0.1 V gate in that solution, so the probe reads gmin's current.

Fix
   The bench sets gmin to 1e-18 S beside abstol 1e-17 and rshunt 1e16.
   The four crossings still end in the transient operating point, and now
   read 2.1e-4 to 2.4e-4 pA, as the corners that solve directly do
   (``signoff sim studies/timbre_crossings.toml leakage --corner
   fs_lo_cold_bcs,fs_lo_cold_wcs,fs_hi_cold_bcs,fs_hi_cold_wcs``; 8.8e-5 pA
   at ss_lo_cold and 2.3e-4 pA at ff_lo_hot).

51. The normal-mode solve at femtoampere tolerance
--------------------------------------------------

Seen
   With the operating point taken from the end of a power-up transient,
   settle_op.ctl with abstol 1e-15 (vntol 0.5 mV) found no operating
   point at tt and ss_cold; ff_hot solved (``signoff sim
   signoff/timbre.toml ac --corner tt,ss_cold,ff_hot``).

Cause
   Not analysed beyond what benches/inc/normal.inc gives for its vntol:
   at 27 C and below the midpoints and the summing nodes are held by
   femtosiemens, and the input devices' gate currents carry rounding noise
   near 2e-18 A.

Fix
   None. abstol stays 100 pA, which is the third attempt after failure
   25's two; the solved point is the leakage balance that settle_mv
   prints, and the item stays in signoff/pending.

52. The loop bench's power-up stalled at ss, 1.32 V, 0 C
--------------------------------------------------------

Seen
   In ``make crossings`` the loop bench stopped with "Timestep too small;
   time = 0.000224766 ... trouble with node vdd" in the power-up transient
   of benches/inc/settle_op.ctl at ss_hi_cold (slow MOS, 1.32 V, 0 C), so
   pm_dm, pm_cm and op_loop were not measured there. The other 23
   crossings and the three CI corners ran.

Cause
   The transient allowed 10 us steps across a ramp of 1.32 V in 1 ms; the
   same run with 100 iterations a time point (itl4) stalled at the same
   point.

Fix
   The power-up transient takes steps of at most 2 us. A copy of the run
   with that step gave pm_dm 90.58 deg, pm_cm 60.79 deg and settle_mv
   3.18 mV at ss_hi_cold; a 2 ms ramp with 10 us steps also ran (pm_cm
   60.79 deg, settle_mv 3.02 mV) and was not kept, since it changes every
   deck's ramp.

53. The cm5mv bench found no first time point at ss, 1.08 V, 0 C
----------------------------------------------------------------

Seen
   In ``make crossings`` the cm5mv bench stopped with "Timestep too small;
   initial timepoint: trouble with node vdd" at ss_lo_cold (slow MOS,
   1.08 V, 0 C), so cm_5mv was not measured there. At the other crossings
   the bench started from the reset state's nodesets and reached 33.2 mV
   at sf_hi_hot_bcs and 30.7 mV at sf_hi_cold_bcs (limit 30 mV); the row's
   verdict in the record showed only the corner that gave no value.

Cause
   The bench solved the reset state in DC from nodesets
   (benches/inc/reset_op.inc). Newton, gmin and source stepping failed,
   and the transient operating point that ngspice fell back on was no
   solution from which the first time step could leave.

Fix
   The bench starts from the normal-mode operating point that
   benches/inc/settle_op.ctl solves from a power-up, as the AC benches do,
   and then runs its record with the supply held at {vdd}; ngspice's
   reset drops the solve's options, so the deck gives them again before
   the record. ``signoff sim studies/timbre_crossings.toml cm5mv --corner
   ss_lo_cold`` then gives cm_5mv 3.29 mV and settle_mv 2.91 mV, and tt
   gives 1.29 mV. A first try powered the macro up inside the record, with
   SETTLE held for 3 ms, and was dropped: the pseudo-resistors' midpoints
   start at 0 V and take seconds to settle, which put the output CM 16.2 mV
   off at tt, against 1.29 mV from the solved start. From the solved
   start sf_hi_hot_bcs, sf_hi_cold_bcs and sf_lo_hot_bcs give 19.9, 14.1
   and 15.6 mV.

54. The normal-mode solve over 300 mismatch samples
---------------------------------------------------

Seen
   ``make mismatch`` (300 samples at tt, seed 1) found no normal-mode
   operating point in 18 samples of the ac bench and 10 of cmrr_ac, and
   10 further cmrr_ac samples printed a CMRR near 0 dB. In sample 10013
   the solve of benches/inc/settle_op.ctl converged, and the operating
   point that the first ac analysis solves again stopped in source
   stepping with the supply at 0.42 V; the analysis then ran there.

Cause
   Every ac analysis solves its operating point again from the nodesets,
   and a failed solve lets it run. Why the solve fails in about one sample
   in fifteen, where the same nodesets serve the others, is not analysed.

Fix
   benches/cmrr_ac.sp stops with no figure when its differential gain is
   off 40 dB by more than 1 dB, so a failed solve cannot print a CMRR. The
   failed solves themselves are not mended and stay in signoff/pending
   (mismatch_300) with the record's figures.

55. The OTA noise bench's power-up took 11 minutes at ss_cold
-------------------------------------------------------------

Seen
   In the CI run the model bench's ota_noise deck spent 11 min of CPU at
   ss_cold in its 3 ms power-up (126,094 time points), the longest run of
   the whole CI.

Cause
   The deck's summing nodes hang on 1000 TOhm from their feedback nodes,
   so through the power-up the OTA's inputs sit wherever their
   capacitors leave them, and the transient takes nanosecond steps.

Fix
   The two resistors are 1 MOhm through the power-up, as the settle state
   ties the summing nodes, and 1000 TOhm again for the solve and the noise
   analysis. A copy of the ss_cold run then took 34 s (6,883 time points),
   with settle_mv unchanged (0.0677 mV) and a noise density 0.2 to 1.1%
   apart from the slow run's over 0.1 Hz to 100 kHz.

56. First time points of the tran and ECG benches
-------------------------------------------------

Seen
   In the CI run the tran bench stopped with "Timestep too small; time =
   5e-07" at ss_cold (rows function and op_tran not measured there), and
   ecg_fast with "Timestep too small; initial timepoint" at tt, where ecg
   ran; the benches had run on the blocks before the quiet well node and
   the CM balance were merged.

Cause
   Not analysed beyond the first time step: both tran lines gave a step
   argument of 50 us and 0.5 ms, which sets the first time point, as in
   failure 49.

Fix
   The tran lines give 1 us as the step and keep their maximum steps (50 us
   and 0.5 ms). ``signoff sim signoff/timbre.toml tran --corner ss_cold
   --at eoffset=0`` then gives 39.94 dB and settle_mv 0.39 mV, and
   ``signoff sim signoff/timbre.toml ecg_fast ecg --corner tt`` 39.937 and
   39.929 dB.

57. The short-mode bench's reset was too short at ss_cold
---------------------------------------------------------

Seen
   In the CI run op_shortmode read 223.9 mV at ss_cold (limit 5 mV) at the
   end of the 200 us reset; short_enter and short_leave were met.

Cause
   The operating point is found at ss_cold only by ngspice's transient
   fallback, which left XP 0.52 V above FBP, and the settle switch, weak at
   that VDS, had brought it only to 224 mV by the end of the reset.

Fix
   The reset lasts 2 ms, with CLK from 2.01 ms and short mode entered at
   3 ms; every CLK edge count is unchanged. ``signoff sim
   signoff/timbre.toml shortmode --corner ss_cold,tt`` then gives
   settle_mv 0.0013 mV and short_enter and short_leave 3.21 and 3.23 mV.

58. The pair replica follows the differential swing of FBP and FBN
------------------------------------------------------------------

Seen
   On reading ip/ota.spice after the CM balance was reworked: the pair
   replica XMLR1 and XMLR2 is gated from FBP and FBN, which rest at the
   summing nodes' level but swing with the outputs (0.46 of them at tt
   with the quiet node's divider). Under a large differential output the
   replica's source NR follows the lower of the two, so the loads' bias
   copy, and with it the output CM, moves with the signal. Not measured
   apart from the other terms of cm5mv (9.0 mV at ff_hot, 19.9 mV at
   sf_hi_hot_bcs).

Cause
   The replica takes its gates from the nodes that set the tails' level
   at rest, not from a node that carries only their common mode.

Fix
   None yet. Gating both replica devices from the quiet node FBCM, which
   holds the middle of FBP and FBN and carries no differential signal,
   would keep the rest level and drop the signal; it needs FBCM as a port
   of capnet and of the OTA and a redraw of both, and was not done.
