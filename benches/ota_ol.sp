timbre-exg OTA open-loop gain in the closed loop
*------------------------------------------------------------------------------
* ota_ol.sp  OTA differential gain, CMFB closed, real loads
*------------------------------------------------------------------------------
* The OTA's gain is read as its output over its own input (XP - XN) with every
* block in place, so the CMFB loop, the capacitor network, the followers, the
* switches and the ADC load all load it as in use. The reading is taken at
* 0.1 Hz, far below the first-stage pole.

.include $ROOT/benches/inc/frontend.inc

* normal mode, logic outputs low
.include $ROOT/benches/inc/normal.inc
VTSTEP TSTEP  0      {vcm}

VSIGP  ELP     BODY   dc 0 ac 0.5
VSIGN  ELN     BODY   dc 0 ac 0.5 180

VSUPPLY VSUP  0      {vdd}

.options method=gear

.control
.include $ROOT/benches/inc/settle_op.ctl
ac dec 10 0.1 10
let aol = db((v(outp) - v(outn)) / (v(xdut.xp) - v(xdut.xn)))
meas ac a0_db find aol at=0.1
echo "a0_db = $&a0_db"
.endc
.end
