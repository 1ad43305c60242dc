timbre-exg power-up recovery with the body and VCM ramping
*------------------------------------------------------------------------------
* recover.sp  power-up from all nodes at 0 V, outputs back at VCM
*------------------------------------------------------------------------------
* Supply, VCM reference and body ramp together over 1 ms from an all-zero
* state, so Cin lifts XP and XN with the body. The host holds RST_N low
* through the ramp, releases it at 2 ms and gives six CLK edges; SETTLE holds
* the summing nodes at the feedback nodes until the fourth. The figure is the
* worst distance of either output from VCM over the last 5 ms of a 50 ms run.

.include $ROOT/ip/timbre_afe.spice

* supply, references and body ramp together, as a host LDO would give them,
* each in 100 PWL steps
.param tramp = 1m
.include $ROOT/benches/inc/supply_ramp.inc
XSUPPLY VSUP  0      supply_ramp tramp={tramp} level={vdd}
RSUP   VSUP   VDD    1
CDEC   VDD    0      100n
XREF   VCMS   0      supply_ramp tramp={tramp} level={vcm}
RVCM   VCMS   VCM    1k
XBODY  BODY   0      supply_ramp tramp={tramp} level={vcm}

* electrodes, ADC load, tester
RELP   BODY   INP    51k noisy=0
CELP   BODY   INP    47n
RELN   BODY   INN    51k noisy=0
CELN   BODY   INN    47n
XADCP  OUTP   0      cap_cmim w=36.5u l=36.5u
XADCN  OUTN   0      cap_cmim w=36.5u l=36.5u
RATE   ATEST  0      10meg
CATE   ATEST  0      10p

XDUT   VDD 0 INP INN OUTP OUTN VCM TSTEP ATEST EN0 EN1 EN2 EN3 EN4 timbre_afe

.include $ROOT/benches/inc/logic.inc

* logic: reset through the ramp, release at 2 ms, six CLK edges, pins low
.param t_release = 2m
.param t_clk = 2.01m
.include $ROOT/benches/inc/reset_burst.inc
VSHORT SHORT_S 0  0
VINJ   INJ_S   0  0
VMON   MON_S   0  0
RTSTEP TSTEP  VCM    1k

.options method=gear reltol=1e-4

.control
tran 5u 50m uic
let tsettle = 2.035m
.include $ROOT/benches/inc/settle_read.ctl
meas tran outp_max max v(outp) from=45m to=50m
meas tran outp_min min v(outp) from=45m to=50m
meas tran outn_max max v(outn) from=45m to=50m
meas tran outn_min min v(outn) from=45m to=50m
meas tran vcm_end find v(vcm) at=50m
let dev = max(abs(outp_max - vcm_end), abs(outp_min - vcm_end))
let dev = max(dev, max(abs(outn_max - vcm_end), abs(outn_min - vcm_end)))
let dev_mv = dev * 1000
echo "out_dev_mv = $&dev_mv"
.endc
.end
