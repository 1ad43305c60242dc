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
.param t_release = 200u
.param t_clk = 260u
.include $ROOT/benches/inc/reset_burst.inc
VSHORT SHORT_S 0  0
VINJ   INJ_S   0  pwl(0 0 250u 0 250.005u {vdd})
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
let tsettle = 255u
.include $ROOT/benches/inc/settle_read.ctl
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
