timbre-exg ECG-like record on transistors
*------------------------------------------------------------------------------
* ecg.sp  reset, then 1.2 s of an ECG-like record with CLK stopped
*------------------------------------------------------------------------------
* The record starts from the settled operating point, which power-up reaches
* only after the summing nodes have settled through the pseudo-resistors.
* RST_N is held low at the start with CLK stopped, released at 20 us, and
* six CLK edges follow; CLK then stays low for the whole record. The gain is
* the least-squares slope of the differential output against the
* differential electrode voltage over 0.2 s to 1.2 s, means removed.

.include $ROOT/benches/inc/frontend.inc
.include $ROOT/benches/inc/logic.inc

* logic: reset with CLK stopped, release, six CLK edges, test pins low
VRST   RST_S   0  pwl(0 0 20u 0 20.005u {vdd})
VCLK   CLK_S   0  pwl(0 0 30u 0 30.005u {vdd} 35u {vdd} 35.005u 0 40u 0 40.005u {vdd}
+                     45u {vdd} 45.005u 0 50u 0 50.005u {vdd} 55u {vdd} 55.005u 0
+                     60u 0 60.005u {vdd} 65u {vdd} 65.005u 0 70u 0 70.005u {vdd}
+                     75u {vdd} 75.005u 0 80u 0 80.005u {vdd} 85u {vdd} 85.005u 0)
VSHORT SHORT_S 0  0
VINJ   INJ_S   0  0
VMON   MON_S   0  0
RTSTEP TSTEP   VCM 1k

* ECG record, half on each electrode
.model ecg_half  filesource (file="$ROOT/tests/cases/ecg_record.pwl" amploffset=[0]
+                 amplscale=[0.5] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model ecg_halfn filesource (file="$ROOT/tests/cases/ecg_record.pwl" amploffset=[0]
+                 amplscale=[-0.5] timeoffset=0 timescale=1 timerelative=false amplstep=false)
AECGP  %vd([ELP BODY]) ecg_half
AECGN  %vd([ELN BODY]) ecg_halfn

VSUPPLY VSUP   0     {vdd}

* fit sums
BOUT   VOUTD   0  v = v(outp) - v(outn)
BIN    VIND    0  v = v(elp) - v(eln)
BXY    XY      0  v = v(voutd) * v(vind)
BXX    XX      0  v = v(vind) * v(vind)

.options method=gear

.control
tran 0.5m 1.2 0 0.5m
meas tran sy  integ v(voutd) from=0.2 to=1.2
meas tran sx  integ v(vind)  from=0.2 to=1.2
meas tran sxy integ v(xy)    from=0.2 to=1.2
meas tran sxx integ v(xx)    from=0.2 to=1.2
meas tran vin_pp pp v(vind)  from=0.2 to=1.2
let slope = (sxy - sx * sy) / (sxx - sx * sx)
let gain_db = db(abs(slope))
let vin_pp_mv = vin_pp * 1000
echo "vin_pp_mv = $&vin_pp_mv"
echo "gain_db = $&gain_db"
.endc
.end
