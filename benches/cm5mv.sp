timbre-exg output common mode at full swing
*------------------------------------------------------------------------------
* cm5mv.sp  output CM during a 5 mV-peak differential sine
*------------------------------------------------------------------------------
* 5 mV peak at 20 Hz drives each output 0.25 V either side of VCM, past the
* DDA pairs' linear range. The figure is the largest distance of the output
* CM from VCM over 100 ms to 200 ms.

.include $ROOT/benches/inc/frontend.inc

.include $ROOT/benches/inc/release.inc
.include $ROOT/benches/inc/reset_op.inc
RTSTEP TSTEP  VCM    1k

VSIGP  ELP     BODY  sin(0 2.5m 20)
VSIGN  ELN     BODY  sin(0 -2.5m 20)

VSUPPLY VSUP   0     {vdd}

BCM    OUTCM   0  v = (v(outp) + v(outn)) / 2 - v(vcm)

.options method=gear reltol=1e-4

.control
tran 50u 200m
let tsettle = 0.99m
.include $ROOT/benches/inc/settle_read.ctl
meas tran cm_max max v(outcm) from=100m to=200m
meas tran cm_min min v(outcm) from=100m to=200m
let vdiff = v(outp) - v(outn)
meas tran out_pp pp vdiff from=100m to=200m
let cm_dev_mv = max(abs(cm_max), abs(cm_min)) * 1000
echo "cm_dev_mv = $&cm_dev_mv"
.endc
.end
