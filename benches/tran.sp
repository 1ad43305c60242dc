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
.include $ROOT/benches/inc/reset_op.inc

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

* correlation at the signal frequency
.param f_corr = 20
BOUTD  OUTD    0  v = v(outp) - v(outn)
BIND   IND     0  v = v(elp) - v(eln) - eoffset
.include $ROOT/benches/inc/correlate.inc

.options method=gear reltol=1e-4

.csparam corr_from = 100m
.csparam corr_to = 200m

.control
tran 1u 200m 0 50u
let tsettle = 235u
.include $ROOT/benches/inc/settle_read.ctl
.include $ROOT/benches/inc/correlate.ctl
let gain_db = db(corr_gain)
echo "gain_db = $&gain_db"
.endc
.end
