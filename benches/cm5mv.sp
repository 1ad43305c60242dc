timbre-exg output common mode at full swing
*------------------------------------------------------------------------------
* cm5mv.sp  output CM during a 5 mV-peak differential sine
*------------------------------------------------------------------------------
* 5 mV peak at 20 Hz drives each output 0.25 V either side of VCM, past the
* DDA pairs' linear range. The figure is the largest distance of the output
* CM from VCM over 100 ms to 200 ms. The run starts from the normal-mode
* operating point that benches/inc/settle_op.ctl solves from a power-up, so
* the pseudo-resistors' midpoints start settled; a DC solve of the reset
* state found no first time point at ss, 1.08 V, 0 C.

.include $ROOT/benches/inc/frontend.inc

* normal mode, logic outputs low
.include $ROOT/benches/inc/normal.inc
RTSTEP TSTEP  VCM    1k

VSIGP  ELP     BODY  sin(0 2.5m 20)
VSIGN  ELN     BODY  sin(0 -2.5m 20)

* supply: ramped in the power-up transient, held at {vdd} in the record
.param ramp_on = 1
.include $ROOT/benches/inc/supply_ramp.inc
XSUPPLY VSUP   VHOLD supply_ramp tramp=1m level={vdd * ramp_on}
VHOLDS  VHOLD  0     {vdd * (1 - ramp_on)}

BCM    OUTCM   0  v = (v(outp) + v(outn)) / 2 - v(vcm)

.options method=gear

.control
.include $ROOT/benches/inc/settle_op.ctl
alterparam ramp_on = 0
reset

* reset drops the solve's options, so they are given again
optran 1 1 1 0 1 0
option vntol=5e-4 abstol=1e-10 itl1=1000
tran 50u 200m
meas tran cm_max max v(outcm) from=100m to=200m
meas tran cm_min min v(outcm) from=100m to=200m
let vdiff = v(outp) - v(outn)
meas tran out_pp pp vdiff from=100m to=200m
let cm_dev_mv = max(abs(cm_max), abs(cm_min)) * 1000
echo "cm_dev_mv = $&cm_dev_mv"
.endc
.end
