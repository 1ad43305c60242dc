timbre-exg input-referred noise
*------------------------------------------------------------------------------
* noise.sp  output noise spectrum and midband gain for the integrator
*------------------------------------------------------------------------------
* Writes onoise.dat (frequency, V/rtHz at OUTP - OUTN) and gain.txt (peak
* differential gain, V/V) into the run folder; the post step integrates the
* spectrum from 0.5 Hz to 1 kHz and divides by the gain.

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
ac dec 40 1m 1meg
let gain = mag(v(outp) - v(outn))
meas ac gain_peak max gain
echo "$&gain_peak" > gain.txt
echo "gain_vv = $&gain_peak"

noise v(outp,outn) VSIGP dec 40 0.1 100k
setplot noise1
wrdata onoise.dat onoise_spectrum
wrdata inoise.dat inoise_spectrum
.endc
.end
