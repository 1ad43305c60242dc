timbre-exg OTA open-loop gain in the closed loop
*------------------------------------------------------------------------------
* ota_ol.sp  OTA differential gain, CMFB closed, real loads
*------------------------------------------------------------------------------
* The OTA's gain is read as its output over its own input (XP - XN) with every
* block in place, so the CMFB loop, the capacitor network, the followers, the
* switches and the ADC load all load it as in use. The reading is taken at
* 0.1 Hz, far below the first-stage pole. The gain-bandwidth product (read
* at 20 kHz, where the gain falls 20 dB a decade) and the second pole (45
* degrees of phase beyond the first pole's 90) are printed for the channel
* model.

.include $ROOT/benches/inc/frontend.inc

* normal mode, logic outputs low
.include $ROOT/benches/inc/normal.inc
VTSTEP TSTEP  0      {vcm}

VSIGP  ELP     BODY   dc 0 ac 0.5
VSIGN  ELN     BODY   dc 0 ac 0.5 180

* supply, ramped in the power-up transient, {vdd} for the solves
.include $ROOT/benches/inc/supply_ramp.inc
XSUPPLY VSUP  0      supply_ramp tramp=1m level={vdd}

.options method=gear

.control
.include $ROOT/benches/inc/settle_op.ctl
ac dec 10 0.1 10
let aol = db((v(outp) - v(outn)) / (v(xdut.xp) - v(xdut.xn)))
meas ac a0_db find aol at=0.1
echo "a0_db = $&a0_db"

ac dec 40 1 100meg
let aol_db = db((v(outp) - v(outn)) / (v(xdut.xp) - v(xdut.xn)))
let aol_ph = cph((v(outp) - v(outn)) / (v(xdut.xp) - v(xdut.xn))) * 180 / pi
meas ac ph_low find aol_ph at=1
let ph_rel = aol_ph - ph_low
meas ac aol_20k find aol_db at=20k
meas ac p2_hz when ph_rel=-135 fall=1
let gbw_hz = 20k * 10 ^ (aol_20k / 20)
echo "gbw_hz = $&gbw_hz"
echo "p2_hz = $&p2_hz"
.endc
.end
