timbre-exg recovery from a body common-mode step
*------------------------------------------------------------------------------
* cmstep.sp  100 mV step of the body common mode, no reset
*------------------------------------------------------------------------------
* After the settle state the macro runs in normal mode with both electrodes
* at the body. At 5 ms both electrodes move by cm_step against VCM (1 us
* edge), as when the body's potential shifts, and stay; no reset follows.
* The figure recover_ms is the time from the step until both outputs are
* back within 30 mV of VCM for good; end_dev_mv is the larger distance of
* either output from VCM at the end of the run.

.param cm_step = 100m

.include $ROOT/benches/inc/frontend.inc
.include $ROOT/benches/inc/release.inc
.include $ROOT/benches/inc/reset_op.inc
RTSTEP TSTEP  VCM    1k

* one step source for both electrodes
VSTEP  ELP     BODY  pwl(0 0 5m 0 5.001m {cm_step})
RSTEP  ELN     ELP   1m

VSUPPLY VSUP   0     {vdd}

BDEV   DEV     0  v = max(abs(v(outp) - v(vcm)), abs(v(outn) - v(vcm)))

.options method=gear reltol=1e-4

.control
tran 20u 30m
let tsettle = 0.99m
.include $ROOT/benches/inc/settle_read.ctl
meas tran dev_max max v(dev) from=5m to=30m
meas tran end_dev find v(dev) at=30m
let end_dev_mv = end_dev * 1000
let dev_max_mv = dev_max * 1000
echo "dev_max_mv = $&dev_max_mv"
echo "end_dev_mv = $&end_dev_mv"
if dev_max > 0.03
  meas tran t_back when v(dev)=0.03 fall=last
  let recover_ms = (t_back - 5m) * 1000
else
  let recover_ms = 0
end
echo "recover_ms = $&recover_ms"
.endc
.end
