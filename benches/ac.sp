timbre-exg closed-loop gain and bandwidth
*------------------------------------------------------------------------------
* ac.sp  closed-loop differential gain, low-pass and high-pass corners
*------------------------------------------------------------------------------

.include $ROOT/benches/inc/frontend.inc

* normal mode, logic outputs low
.include $ROOT/benches/inc/normal.inc
VTSTEP TSTEP  0      {vcm}

* differential drive, 1 V across the two electrodes
VSIGP  ELP     BODY   dc 0 ac 0.5
VSIGN  ELN     BODY   dc 0 ac 0.5 180

* supply, ramped in the power-up transient, {vdd} for the solves
.include $ROOT/benches/inc/supply_ramp.inc
XSUPPLY VSUP  0      supply_ramp tramp=1m level={vdd}

.options method=gear

.control
.include $ROOT/benches/inc/settle_op.ctl
let cm_rest_mv = 1000 * abs((v(outp) + v(outn)) / 2 - v(vcm))
echo "cm_rest_mv = $&cm_rest_mv"
let xp_rest_mv = 1000 * v(xdut.xp)
let pair_vsd_mv = 1000 * min(v(xdut.xota.tail) - v(xdut.xota.d1), v(xdut.xota.tail) - v(xdut.xota.d2))
echo "xp_rest_mv = $&xp_rest_mv"
echo "pair_vsd_mv = $&pair_vsd_mv"
ac dec 40 1e-5 1meg
let gain = db(v(outp) - v(outn))
meas ac gain_db max gain
let edge = gain_db - 3
meas ac lp_hz when gain=edge fall=last
meas ac hp_hz when gain=edge rise=1
echo "gain_db = $&gain_db"
echo "lp_hz = $&lp_hz"
echo "hp_hz = $&hp_hz"
wrdata ac_gain.dat gain
.endc
.end
