timbre-exg transient gain with 50 Hz common-mode interference
*------------------------------------------------------------------------------
* tran.sp  2 mVpp differential sine at 20 Hz, 100 mVpp CM at 50 Hz
*------------------------------------------------------------------------------
* The logic is reset with a short CLK burst, then CLK stops. The gain is
* fitted over 100 ms to 200 ms (two periods of the signal, five of the
* interference), by correlation with the known sine and cosine. eoffset is a
* differential electrode DC offset, present from the operating point on, so
* it has settled before RST_N rises. settle_mv is read at 235 us, while SETTLE
* still holds the summing nodes.

.param eoffset = 0

.include $ROOT/benches/inc/frontend.inc
.include $ROOT/benches/inc/logic.inc

* logic: reset, six CLK edges after release, test pins low
.param t_release = 200u
.param t_clk = 210u
.include $ROOT/benches/inc/reset_burst.inc
VSHORT SHORT_S 0  0
VINJ   INJ_S   0  0
VMON   MON_S   0  0
RTSTEP TSTEP   VCM 1k

* electrode sources: CM interference shared, signal split between the sides
VCMI   CMI     BODY  sin(0 50m 50)
VSIGP  ELP      CMI   sin({eoffset / 2} 0.5m 20)
VSIGN  ELN      CMI   sin({-eoffset / 2} -0.5m 20)

VSUPPLY VSUP   0     {vdd}

* correlation products
BOS    OS      0  v = (v(outp) - v(outn)) * sin(2 * pi * 20 * time)
BOC    OC      0  v = (v(outp) - v(outn)) * cos(2 * pi * 20 * time)
BIS    IS      0  v = (v(elp) - v(eln) - eoffset) * sin(2 * pi * 20 * time)
BIC    IC      0  v = (v(elp) - v(eln) - eoffset) * cos(2 * pi * 20 * time)

.options method=gear

.control
tran 50u 200m
let tsettle = 235u
.include $ROOT/benches/inc/settle_read.ctl
meas tran os integ v(os) from=100m to=200m
meas tran oc integ v(oc) from=100m to=200m
meas tran is integ v(is) from=100m to=200m
meas tran ic integ v(ic) from=100m to=200m
let gain_db = db(sqrt(os^2 + oc^2) / sqrt(is^2 + ic^2))
echo "gain_db = $&gain_db"
.endc
.end
