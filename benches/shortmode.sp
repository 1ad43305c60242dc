timbre-exg entering and leaving short mode with electrode offset
*------------------------------------------------------------------------------
* shortmode.sp  short mode in and out, 300 mV electrode offset
*------------------------------------------------------------------------------
* The electrodes carry +-150 mV against the body from the start (300 mV
* differential, a wet electrode's offset). CLK runs free at 32.768 kHz
* from the reset on. TM_SHORT rises at t_enter and falls at t_leave; each
* change sets SETTLE on its edge 3 and clears it on edge 1028, 31.4 ms
* later. SETTLE holds the summing nodes while the short switches move INP
* and INN and the electrodes settle behind them (51 kOhm with 47 nF,
* 2.4 ms). Each output's largest distance from VCM is read from 0.1 ms
* after each fall of EN4 to the next change or the end.

.param t_period = {1 / 32768}
* a 2 ms reset: at ss_cold the operating point is found only by ngspice's
* transient fallback, which left XP 0.52 V above FBP, and the settle
* switch, weak at that VDS, took 200 us to bring it only to 224 mV
.param t_release = 2m
.param t_clk = 2.01m
.param t_enter = 3m
.param t_enter_end = {t_enter + 1030 * t_period}
.param t_leave = {t_enter_end + 3m}
.param t_leave_end = {t_leave + 1030 * t_period}
.param t_stop = {t_leave_end + 5m}

.include $ROOT/benches/inc/frontend.inc
.include $ROOT/benches/inc/logic.inc
.include $ROOT/benches/inc/reset_op.inc

* logic: reset, then short mode in and out
VRST   RST_S   0  pwl(0 0 {t_release} 0 {t_release + 5n} {vdd})
.include $ROOT/benches/inc/clk_free.inc
XGUARD1 0 clk_guard t_change={t_release}
XGUARD2 0 clk_guard t_change={t_enter}
XGUARD3 0 clk_guard t_change={t_leave}
VSHORT SHORT_S 0  pwl(0 0 {t_enter} 0 {t_enter + 5n} {vdd} {t_leave} {vdd} {t_leave + 5n} 0)
VINJ   INJ_S   0  0
VMON   MON_S   0  0
RTSTEP TSTEP   VCM 1k

* electrode offset, 300 mV differential
VSIGP  ELP     BODY  dc 150m
VSIGN  ELN     BODY  dc -150m

VSUPPLY VSUP   0     {vdd}

BDEVP  DEVP    0  v = abs(v(outp) - v(vcm))
BDEVN  DEVN    0  v = abs(v(outn) - v(vcm))

.options method=gear reltol=1e-4

.csparam tsettle = {t_release - 1u}
.csparam t_enter = {t_enter}
.csparam t_leave = {t_leave}
.csparam t_stop = {t_stop}
.csparam half = {vdd / 2}

.control
save v(outp) v(outn) v(vcm) v(devp) v(devn) v(xdut.xp) v(xdut.xn) v(xdut.fbp) v(xdut.fbn) v(en4) v(en0) v(inp) v(inn)
tran 10u $&t_stop
.include $ROOT/benches/inc/settle_read.ctl
meas tran enter_fall when v(en4)=$&half fall=1 from=$&t_enter
meas tran leave_fall when v(en4)=$&half fall=1 from=$&t_leave
let enter_from = enter_fall + 0.1m
let enter_to = $&t_leave
let leave_from = leave_fall + 0.1m
let leave_to = $&t_stop
let enter_ms = 1000 * (enter_fall - $&t_enter)
let leave_ms = 1000 * (leave_fall - $&t_leave)
echo "enter_settle_ms = $&enter_ms"
echo "leave_settle_ms = $&leave_ms"
meas tran enter_p max v(devp) from=$&enter_from to=$&enter_to
meas tran enter_n max v(devn) from=$&enter_from to=$&enter_to
meas tran leave_p max v(devp) from=$&leave_from to=$&leave_to
meas tran leave_n max v(devn) from=$&leave_from to=$&leave_to
let enter_dev_mv = 1000 * max(enter_p, enter_n)
let leave_dev_mv = 1000 * max(leave_p, leave_n)
echo "enter_dev_mv = $&enter_dev_mv"
echo "leave_dev_mv = $&leave_dev_mv"
wrdata shortmode.dat v(outp) v(outn) v(en4) v(en0) v(inp) v(inn)
.endc
.end
