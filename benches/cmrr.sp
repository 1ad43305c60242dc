timbre-exg common-mode rejection at 50 Hz
*------------------------------------------------------------------------------
* cmrr.sp  CMRR at 50 Hz with a fixed 0.05 % Cin imbalance
*------------------------------------------------------------------------------
* The imbalance is 20 fF (0.05 % of Cin) added beside the INP side's Cin,
* reaching the summing node by its flattened name. Mismatch samples come
* from the kit's mismatch models.
*
* The run is a transient: a 2 mVpp differential sine at 20 Hz and 100 mVpp
* of common mode at 50 Hz on both electrodes, as in tran.sp. The logic is reset at
* the start, so the operating point is found with SETTLE holding the summing
* nodes; ngspice's DC solution of a summing node held only by the
* pseudo-resistors fails in a few mismatch samples (doc/failures.rst). Over
* 100 ms to 200 ms (two periods of 20 Hz, five of 50 Hz) the differential
* output is correlated with each frequency: the 20 Hz part over the
* differential input is the differential gain, the 50 Hz part over the electrode common-mode
* swing the common-mode to differential gain, and CMRR is their ratio. The
* mean output CM over the same window is the sample's CM offset at rest.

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
VSIGP  ELP      CMI   sin(0 0.5m 20)
VSIGN  ELN      CMI   sin(0 -0.5m 20)

* fixed Cin imbalance
CIMB   INP    xdut.xp 20f

VSUPPLY VSUP   0     {vdd}

* correlation products
.param f_corr = 20
BOUTD  OUTD    0  v = v(outp) - v(outn)
BIND   IND     0  v = v(elp) - v(eln)
.include $ROOT/benches/inc/correlate.inc
BCS    CS      0  v = v(outd) * sin(2 * pi * 50 * time)
BCC    CC      0  v = v(outd) * cos(2 * pi * 50 * time)
BBS    BS      0  v = v(cmi) * sin(2 * pi * 50 * time)
BBC    BC      0  v = v(cmi) * cos(2 * pi * 50 * time)

.options method=gear reltol=1e-4

.csparam corr_from = 100m
.csparam corr_to = 200m

.control
tran 50u 200m
let tsettle = 235u
.include $ROOT/benches/inc/settle_read.ctl
.include $ROOT/benches/inc/correlate.ctl
meas tran cs integ v(cs) from=100m to=200m
meas tran cc integ v(cc) from=100m to=200m
meas tran bs integ v(bs) from=100m to=200m
meas tran bc integ v(bc) from=100m to=200m
let adm = corr_gain
let acm = sqrt(cs^2 + cc^2) / sqrt(bs^2 + bc^2)
let cmrr_db = db(adm / acm)
let adm_db = db(adm)
let acm_db = db(acm)
echo "adm_db = $&adm_db"
echo "acm_db = $&acm_db"
echo "cmrr_db = $&cmrr_db"

* output CM at rest: its mean over the window, whole periods of both tones
let out_cm = (v(outp) + v(outn)) / 2 - v(vcm)
meas tran cm_mean avg out_cm from=100m to=200m
let cm_rest_mv = 1000 * abs(cm_mean)
echo "cm_rest_mv = $&cm_rest_mv"
.endc
.end
