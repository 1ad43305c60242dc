timbre-exg closed-loop gain and bandwidth
*------------------------------------------------------------------------------
* ac.sp  closed-loop differential gain, low-pass and high-pass corners
*------------------------------------------------------------------------------

.include $ROOT/benches/inc/frontend.inc

* normal mode, logic outputs low
REN0   EN0    0      1k
REN1   EN1    0      1k
REN2   EN2    0      1k
REN3   EN3    0      1k
REN4   EN4    0      1k
VTSTEP TSTEP  0      {vcm}

* differential drive, 1 V across the two electrodes
VSIGP  ELP     BODY   dc 0 ac 0.5
VSIGN  ELN     BODY   dc 0 ac 0.5 180

VSUPPLY VSUP  0      {vdd}

.options method=gear

.control
op
ac dec 40 1m 1meg
let gain = db(v(outp) - v(outn))
meas ac gain_db max gain
let edge = gain_db - 3
meas ac lp_hz when gain=edge fall=last
meas ac hp_hz when gain=edge rise=1
echo "gain_db = $&gain_db"
echo "lp_hz = $&lp_hz"
echo "hp_hz = $&hp_hz"
.endc
.end
