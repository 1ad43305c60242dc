timbre-exg transient gain with 50 Hz common-mode interference
*------------------------------------------------------------------------------
* tran.sp  2 mVpp differential sine at 20 Hz, 100 mVpp CM at 50 Hz
*------------------------------------------------------------------------------
* The logic is reset with a short CLK burst, then CLK stops. The gain is
* fitted over 100 ms to 200 ms (two periods of the signal, five of the
* interference), by correlation with the known sine and cosine.

.include $ROOT/benches/inc/frontend.inc
.include $ROOT/benches/inc/logic.inc

* logic: reset, six CLK edges after release, test pins low
VRST   RST_S   0  pwl(0 0 20u 0 20.005u {vdd})
VCLK   CLK_S   0  pwl(0 0 30u 0 30.005u {vdd} 35u {vdd} 35.005u 0 40u 0 40.005u {vdd}
+                     45u {vdd} 45.005u 0 50u 0 50.005u {vdd} 55u {vdd} 55.005u 0
+                     60u 0 60.005u {vdd} 65u {vdd} 65.005u 0 70u 0 70.005u {vdd}
+                     75u {vdd} 75.005u 0 80u 0 80.005u {vdd} 85u {vdd} 85.005u 0)
VSHORT SHORT_S 0  0
VINJ   INJ_S   0  0
VMON   MON_S   0  0
RTSTEP TSTEP   VCM 1k

* electrode sources: CM interference shared, signal split between the sides
VCMI   CMI     BODY  sin(0 50m 50)
VSIGP  ELP      CMI   sin(0 0.5m 20)
VSIGN  ELN      CMI   sin(0 -0.5m 20)

VSUPPLY VSUP   0     {vdd}

* correlation products
BOS    OS      0  v = (v(outp) - v(outn)) * sin(2 * pi * 20 * time)
BOC    OC      0  v = (v(outp) - v(outn)) * cos(2 * pi * 20 * time)
BIS    IS      0  v = (v(elp) - v(eln)) * sin(2 * pi * 20 * time)
BIC    IC      0  v = (v(elp) - v(eln)) * cos(2 * pi * 20 * time)

.options method=gear

.control
tran 50u 200m
meas tran os integ v(os) from=100m to=200m
meas tran oc integ v(oc) from=100m to=200m
meas tran is integ v(is) from=100m to=200m
meas tran ic integ v(ic) from=100m to=200m
let gain_db = db(sqrt(os^2 + oc^2) / sqrt(is^2 + ic^2))
echo "gain_db = $&gain_db"
.endc
.end
