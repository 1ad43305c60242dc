timbre-exg test-injection gain
*------------------------------------------------------------------------------
* inject.sp  25 mV tester step through Ctest, logic and switches acting
*------------------------------------------------------------------------------
* TM_INJ is asserted before the reset's first CLK edge, so inject mode is
* entered with the release. CLK runs free at 32.768 kHz, and SETTLE ends on
* edge 1028, 31.4 ms after the release. TSTEP rests at
* VCM + tstep_offset and steps up by 25 mV 110 us later with a 1 us edge
* from a 50 Ohm tester. The step is read 100 us after the edge (25 settling
* time constants at the slowest corner) and the high-pass droop is removed
* by extrapolating the slope from 100 us to 200 us back to the edge.

.param tstep_offset = 0
.param t_period = {1 / 32768}

.include $ROOT/benches/inc/frontend.inc
.include $ROOT/benches/inc/logic.inc
.include $ROOT/benches/inc/reset_op.inc

* logic: reset, then TM_INJ, a free-running CLK
.param t_release = 200u
.param t_clk = 260u
.param t_step = {t_clk + 1030 * t_period + 110u}
VRST   RST_S   0  pwl(0 0 {t_release} 0 {t_release + 5n} {vdd})
.include $ROOT/benches/inc/clk_free.inc
XGUARD1 0 clk_guard t_change={t_release}
VSHORT SHORT_S 0  0
VINJ   INJ_S   0  pwl(0 0 250u 0 250.005u {vdd})
VMON   MON_S   0  0

* tester step source
VTST   TSTS    0  pwl(0 {vcm + tstep_offset} {t_step} {vcm + tstep_offset}
+                     {t_step + 1u} {vcm + tstep_offset + 25m})
RTST   TSTS    TSTEP 50

VSIGP  ELP     BODY  dc 0
VSIGN  ELN     BODY  dc 0

VSUPPLY VSUP   0     {vdd}

.options method=gear reltol=1e-4

.csparam tsettle = 255u
.csparam t_step = {t_step}
.csparam t_before = {t_step - 20u}
.csparam t_read1 = {t_step + 100u}
.csparam t_read2 = {t_step + 200u}

.control
tran 5u $&t_read2
.include $ROOT/benches/inc/settle_read.ctl
let vdiff = v(outp) - v(outn)
meas tran vbefore avg vdiff from=$&t_before to=$&t_step
meas tran v1 find vdiff at=$&t_read1
meas tran v2 find vdiff at=$&t_read2
let slope = (v2 - v1) / 100u
let step = v1 - slope * 100u - vbefore
let err_db = db(abs(step) / 25m) - db(4)
let step_mv = step * 1000
echo "step_mv = $&step_mv"
echo "err_db = $&err_db"
.endc
.end
