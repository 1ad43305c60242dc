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

* passband flatness against 1 kHz; a failed meas keeps the mark
let mark = -1000
let gain_1hz = mark
let gain_10hz = mark
let gain_100hz = mark
let gain_1khz = mark
meas ac gain_1hz find gain at=1
meas ac gain_10hz find gain at=10
meas ac gain_100hz find gain at=100
meas ac gain_1khz find gain at=1k
if gain_1hz > mark and gain_10hz > mark and gain_100hz > mark and gain_1khz > mark
  let flat_1hz_db = gain_1hz - gain_1khz
  let flat_10hz_db = gain_10hz - gain_1khz
  let flat_100hz_db = gain_100hz - gain_1khz
  echo "flat_1hz_db = $&flat_1hz_db"
  echo "flat_10hz_db = $&flat_10hz_db"
  echo "flat_100hz_db = $&flat_100hz_db"
else
  echo "ac: a passband point was not measured"
end
.endc
.end
