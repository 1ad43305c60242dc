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
