timbre-exg common-mode rejection at 50 Hz, small signal
*------------------------------------------------------------------------------
* cmrr_ac.sp  CMRR at 50 Hz from AC analyses, 0.05 % Cin imbalance
*------------------------------------------------------------------------------
* The small-signal counterpart of cmrr.sp for long mismatch runs: the same
* 20 fF beside the INP side's Cin, the operating point from a power-up in
* the settle state (benches/inc/settle_op.ctl), then two AC analyses at
* 50 Hz. A 1 V differential drive across the electrodes gives the
* differential gain, a 1 V drive of the body (both electrodes together) the
* common-mode to differential gain, and CMRR is their ratio. The output CM
* at that operating point prints as cm_rest_mv, as in ac.sp.

.include $ROOT/benches/inc/frontend.inc

* normal mode, logic outputs low
.include $ROOT/benches/inc/normal.inc
VTSTEP TSTEP  0      {vcm}

* differential drive; the body's own AC source takes the common mode
VSIGP  ELP     BODY   dc 0 ac 0.5
VSIGN  ELN     BODY   dc 0 ac 0.5 180

* fixed Cin imbalance
CIMB   INP    xdut.xp 20f

* supply, ramped in the power-up transient, {vdd} for the solves
.include $ROOT/benches/inc/supply_ramp.inc
XSUPPLY VSUP  0      supply_ramp tramp=1m level={vdd}

.options method=gear

.control
.include $ROOT/benches/inc/settle_op.ctl
let cm_rest_mv = 1000 * abs((v(outp) + v(outn)) / 2 - v(vcm))
echo "cm_rest_mv = $&cm_rest_mv"

* differential gain at 50 Hz
* Each ac solves the operating point again, and a failed solve lets the
* analysis run on whatever source step it stopped at (a 0.42 V supply in
* one sample), so a differential gain away from 40 dB stops the bench.
ac lin 1 50 50
let dm_gain_db = db(mag(v(outp) - v(outn)))
echo "dm_gain_db = $&dm_gain_db"
if dm_gain_db < 39 or dm_gain_db > 41
  echo "cmrr_ac: differential gain off 40 dB, the analysis' operating point failed"
  quit 1
end
set dm_db = $&dm_gain_db

* common mode to differential at 50 Hz; the differential figure is carried
* in a variable, since the second analysis makes a new plot
alter @vsigp[acmag] = 0
alter @vsign[acmag] = 0
alter @vbody[acmag] = 1
ac lin 1 50 50
let cmrr_db = $dm_db - db(mag(v(outp) - v(outn)))
echo "cmrr_db = $&cmrr_db"
.endc
.end
