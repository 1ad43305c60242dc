timbre-exg test-injection gain
*------------------------------------------------------------------------------
* inject.sp  25 mV tester step through Ctest, logic and switches acting
*------------------------------------------------------------------------------
* TM_INJ is asserted after reset and CLK stops once EN has settled. TSTEP
* rests at VCM + tstep_offset and steps up by 25 mV at 400 us with a 1 us
* edge from a 50 Ohm tester. The step is read 100 us after the edge (25
* settling time constants at the slowest corner) and the high-pass droop is
* removed by extrapolating the slope from 100 us to 200 us back to the edge.

.param tstep_offset = 0

.include $ROOT/benches/inc/frontend.inc
.include $ROOT/benches/inc/logic.inc

* logic: reset, then TM_INJ with a burst of six CLK edges
VRST   RST_S   0  pwl(0 0 20u 0 20.005u {vdd})
VCLK   CLK_S   0  pwl(0 0 110u 0 110.005u {vdd} 115u {vdd} 115.005u 0 120u 0 120.005u {vdd}
+                     125u {vdd} 125.005u 0 130u 0 130.005u {vdd} 135u {vdd} 135.005u 0
+                     140u 0 140.005u {vdd} 145u {vdd} 145.005u 0 150u 0 150.005u {vdd}
+                     155u {vdd} 155.005u 0 160u 0 160.005u {vdd} 165u {vdd} 165.005u 0)
VSHORT SHORT_S 0  0
VINJ   INJ_S   0  pwl(0 0 100u 0 100.005u {vdd})
VMON   MON_S   0  0

* tester step source
VTST   TSTS    0  pwl(0 {vcm + tstep_offset} 400u {vcm + tstep_offset} 401u {vcm + tstep_offset + 25m})
RTST   TSTS    TSTEP 50

VSIGP  ELP     BODY  dc 0
VSIGN  ELN     BODY  dc 0

VSUPPLY VSUP   0     {vdd}

.options method=gear

.control
tran 1u 600u
let vdiff = v(outp) - v(outn)
meas tran vbefore avg vdiff from=380u to=400u
meas tran v1 find vdiff at=500u
meas tran v2 find vdiff at=600u
let slope = (v2 - v1) / 100u
let step = v1 - slope * 100u - vbefore
let err_db = db(abs(step) / 25m) - db(4)
let step_mv = step * 1000
echo "step_mv = $&step_mv"
echo "err_db = $&err_db"
.endc
.end
