*------------------------------------------------------------------------------
* ecg_run.inc  power-up, reset, then an ECG-like record
*------------------------------------------------------------------------------
* The run starts with every node at 0 V and the supply ramping to {vdd} over
* 1 ms in 100 PWL steps (benches/inc/supply_ramp.inc). RST_N is held low
* through the ramp with CLK stopped, released at 2 ms, and six CLK edges
* follow; SETTLE, set by the reset, holds the summing nodes at the feedback
* nodes until the fourth. CLK then stays low for the record.
* The gain is the least-squares slope of the differential output against the
* differential electrode voltage over 0.2 s to 1.2 s, means removed; every
* integral is divided by the window's length, so the slope holds for any
* window and with a DC part in either signal.
*
* The co-simulated logic cannot be started twice in one ngspice process, so
* each record has its own deck, ecg.sp and ecg_fast.sp, which give the
* filesource model ecg_record.

.include $ROOT/benches/inc/frontend.inc
.include $ROOT/benches/inc/logic.inc

* logic: reset with CLK stopped, release, six CLK edges, test pins low
.param t_release = 2m
.param t_clk = 2.01m
.include $ROOT/benches/inc/reset_burst.inc
VSHORT SHORT_S 0  0
VINJ   INJ_S   0  0
VMON   MON_S   0  0
RTSTEP TSTEP   VCM 1k

* ECG record (the deck's model ecg_record), half on each electrode
AECG   %v([REC]) ecg_record
RREC   REC     0  1meg
EECGP  ELP  BODY  REC  0  0.5
EECGN  ELN  BODY  REC  0  -0.5

* supply ramp, a breakpoint every 10 us
.include $ROOT/benches/inc/supply_ramp.inc
XRAMP  VSUP    0  supply_ramp tramp=1m level={vdd}

* fit sums
BOUT   VOUTD   0  v = v(outp) - v(outn)
BIN    VIND    0  v = v(elp) - v(eln)
BXY    XY      0  v = v(voutd) * v(vind)
BXX    XX      0  v = v(vind) * v(vind)

.options method=gear reltol=1e-4

.csparam fit_from = 0.2
.csparam fit_to = 1.2

.control
tran 1u 1.2 0 0.5m uic
let tsettle = 2.035m
.include $ROOT/benches/inc/settle_read.ctl
meas tran sy  integ v(voutd) from=$&fit_from to=$&fit_to
meas tran sx  integ v(vind)  from=$&fit_from to=$&fit_to
meas tran sxy integ v(xy)    from=$&fit_from to=$&fit_to
meas tran sxx integ v(xx)    from=$&fit_from to=$&fit_to
meas tran vin_pp pp v(vind)  from=$&fit_from to=$&fit_to
let window = fit_to - fit_from
let mean_x = sx / window
let mean_y = sy / window
let slope = (sxy / window - mean_x * mean_y) / (sxx / window - mean_x * mean_x)
let gain_db = db(abs(slope))
let vin_pp_mv = vin_pp * 1000
echo "vin_pp_mv = $&vin_pp_mv"
echo "gain_db = $&gain_db"
wrdata ecg.dat v(vind) v(voutd)
.endc
