timbre-exg impulse response of the ambulatory ECG standard
*------------------------------------------------------------------------------
* impulse.sp  3 mV for 100 ms, baseline displacement and slope after it
*------------------------------------------------------------------------------
* The logic is reset with a short CLK burst, then CLK stops. A 3 mV
* differential pulse (1 ms edges) is applied from 100 ms to 200 ms, and puts
* about 0.3 V across the outputs, where the pseudo-resistors carry far more
* than their rest current. Both figures are input-referred through the
* nominal gain of 100: the largest distance of the differential output from
* its level before the pulse, from 10 ms to 300 ms after the pulse, and the
* mean slope over the first 100 ms of that window. The output inverts, so
* the pulse's own height is printed as a magnitude, 10 ms into the pulse.

.include $ROOT/benches/inc/frontend.inc
.include $ROOT/benches/inc/logic.inc
.include $ROOT/benches/inc/reset_op.inc

* logic: reset, six CLK edges after release, test pins low
.param t_release = 200u
.param t_clk = 210u
.include $ROOT/benches/inc/reset_burst.inc
VSHORT SHORT_S 0  0
VINJ   INJ_S   0  0
VMON   MON_S   0  0
RTSTEP TSTEP   VCM 1k

* the pulse, split between the electrodes
VSIGP  ELP     BODY  pwl(0 0 100m 0 101m 1.5m 200m 1.5m 201m 0)
VSIGN  ELN     BODY  pwl(0 0 100m 0 101m -1.5m 200m -1.5m 201m 0)

VSUPPLY VSUP   0     {vdd}

BOUTD  OUTD    0  v = v(outp) - v(outn)

.options method=gear reltol=1e-4

.control
save v(outd) v(xdut.xp) v(xdut.xn) v(xdut.fbp) v(xdut.fbn) v(outp) v(outn)
tran 100u 500m
let tsettle = 235u
.include $ROOT/benches/inc/settle_read.ctl

meas tran base avg v(outd) from=80m to=100m
meas tran peak find v(outd) at=110m
meas tran high max v(outd) from=210m to=500m
meas tran low min v(outd) from=210m to=500m
meas tran early find v(outd) at=210m
meas tran late find v(outd) at=310m
let pulse_mv = abs(peak - base) * 10
let impulse_mv = max(abs(high - base), abs(low - base)) * 10
let slope_mv_s = abs(late - early) * 10 / 0.1
echo "pulse_mv = $&pulse_mv"
echo "impulse_mv = $&impulse_mv"
echo "slope_mv_s = $&slope_mv_s"
.endc
.end
