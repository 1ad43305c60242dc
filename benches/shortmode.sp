timbre-exg entering and leaving short mode with electrode offset
*------------------------------------------------------------------------------
* shortmode.sp  short mode in and out, 20 mV differential electrode offset
*------------------------------------------------------------------------------
* The electrodes carry +-10 mV against the body from the start. After the
* reset and six edges the macro runs normally. TM_SHORT rises at t_enter and
* falls at t_leave; each change gets 4 CLK edges at 10 MHz, a pause, then 512
* more, so that SETTLE falls t_hold after the enables are final. SETTLE holds
* the summing nodes while the short switches move INP and INN, and the
* electrodes settle behind them (51 kOhm with 47 nF, 2.4 ms). Each output's
* largest distance from VCM is read from 0.1 ms after each release to the
* next change or the end.

.param t_hold = 12m
.param t_release = 200u
.param t_clk = 210u
.param t_enter = 1m
.param t_enter_clk = {t_enter + 1u}
.param t_enter_end = {t_enter_clk + 0.3u + t_hold}
.param t_leave = {t_enter_end + 3m}
.param t_leave_clk = {t_leave + 1u}
.param t_leave_end = {t_leave_clk + 0.3u + t_hold}
.param t_stop = {t_leave_end + 5m}

.include $ROOT/benches/inc/frontend.inc
.include $ROOT/benches/inc/logic.inc
.include $ROOT/benches/inc/reset_op.inc

* logic: reset, then short mode in and out
VRST   RST_S   0  pwl(0 0 {t_release} 0 {t_release + 5n} {vdd})
.include $ROOT/benches/inc/mode_clock.inc
VSHORT SHORT_S 0  pwl(0 0 {t_enter} 0 {t_enter + 5n} {vdd} {t_leave} {vdd} {t_leave + 5n} 0)
VINJ   INJ_S   0  0
VMON   MON_S   0  0
RTSTEP TSTEP   VCM 1k

* electrode offset, 20 mV differential
VSIGP  ELP     BODY  dc 10m
VSIGN  ELN     BODY  dc -10m

VSUPPLY VSUP   0     {vdd}

BDEVP  DEVP    0  v = abs(v(outp) - v(vcm))
BDEVN  DEVN    0  v = abs(v(outn) - v(vcm))

.options method=gear reltol=1e-4

.csparam tsettle = {t_release - 1u}
.csparam enter_from = {t_enter_end + 0.1m}
.csparam enter_to = {t_leave}
.csparam leave_from = {t_leave_end + 0.1m}
.csparam leave_to = {t_stop}
.csparam t_stop = {t_stop}

.control
save v(outp) v(outn) v(vcm) v(devp) v(devn) v(xdut.xp) v(xdut.xn) v(xdut.fbp) v(xdut.fbn) v(en4) v(en0) v(inp) v(inn)
tran 10u $&t_stop
.include $ROOT/benches/inc/settle_read.ctl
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
