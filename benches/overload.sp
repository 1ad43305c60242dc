timbre-exg recovery from an electrode overload through a reset
*------------------------------------------------------------------------------
* overload.sp  300 mV electrode step, minimum reset, 4 edges of CLK
*------------------------------------------------------------------------------
* After a reset and six CLK edges at 100 kHz the macro runs normally. At 1 ms
* INP's electrode steps by 300 mV in 1 us, which drives both outputs to the
* rails. At 2 ms the host gives the minimum reset pulse (rst_pulse), then 4
* CLK edges at 32.768 kHz, and CLK stops. The pulse must outlast
* the electrode's own settling (51 kOhm with 47 nF, 2.4 ms): SETTLE moves the
* summing node back to FBP, Cin carries that step onto INP, and whatever of
* it the electrode has not settled at the release reaches the outputs
* times 100. A 2 mVpp differential sine at 100 Hz starts 1 ms after the
* release. Over 25 ms to 45 ms (two periods) the gain is fitted by
* correlation and each output's mean is compared with VCM.
* settle_mv is read at the end of the reset pulse, while SETTLE holds the
* summing nodes.

.param rst_pulse = 10m
.param trst = 2m
.param trel = {trst + rst_pulse}
.param tck = {1 / 32768}

.include $ROOT/benches/inc/frontend.inc
.include $ROOT/benches/inc/logic.inc
.include $ROOT/benches/inc/reset_op.inc

* logic: power-up reset and six edges, then the overload reset and 4 edges
.include $ROOT/benches/inc/clk_pin.inc
VRST   RST_S   0  pwl(0 0 20u 0 20.005u {vdd} {trst} {vdd} {trst + 5n} 0
+                     {trel} 0 {trel + 5n} {vdd})
VCLK   CLK_S   0  pwl(0 0 30u 0 30.005u {vdd} 35u {vdd} 35.005u 0 40u 0 40.005u {vdd}
+                     45u {vdd} 45.005u 0 50u 0 50.005u {vdd} 55u {vdd} 55.005u 0
+                     60u 0 60.005u {vdd} 65u {vdd} 65.005u 0 70u 0 70.005u {vdd}
+                     75u {vdd} 75.005u 0 80u 0 80.005u {vdd} 85u {vdd} 85.005u 0
+                     {trel + 15u} 0 {trel + 15.005u} {vdd}
+                     {trel + 15u + 0.5 * tck} {vdd} {trel + 15.005u + 0.5 * tck} 0
+                     {trel + 15u + tck} 0 {trel + 15.005u + tck} {vdd}
+                     {trel + 15u + 1.5 * tck} {vdd} {trel + 15.005u + 1.5 * tck} 0
+                     {trel + 15u + 2 * tck} 0 {trel + 15.005u + 2 * tck} {vdd}
+                     {trel + 15u + 2.5 * tck} {vdd} {trel + 15.005u + 2.5 * tck} 0
+                     {trel + 15u + 3 * tck} 0 {trel + 15.005u + 3 * tck} {vdd}
+                     {trel + 15u + 3.5 * tck} {vdd} {trel + 15.005u + 3.5 * tck} 0)
VSHORT SHORT_S 0  0
VINJ   INJ_S   0  0
VMON   MON_S   0  0
RTSTEP TSTEP   VCM 1k

* electrode sources: the step on INP's electrode, the sine split
VSTEP  STP     BODY  pwl(0 0 1m 0 1.001m 0.3)
VSIGP  ELP     STP   sin(0 0.5m 100 {trel + 1m})
VSIGN  ELN     BODY  sin(0 -0.5m 100 {trel + 1m})

VSUPPLY VSUP   0     {vdd}

* correlation at the sine's frequency, the step left out
.param f_corr = 100
BOUTD  OUTD    0  v = v(outp) - v(outn)
BIND   IND     0  v = v(elp) - v(eln) - v(stp) + v(body)
.include $ROOT/benches/inc/correlate.inc

.options method=gear reltol=1e-4

.csparam tend = {trel - 1u}
.csparam vcm_ref = {vcm}
.csparam corr_from = 25m
.csparam corr_to = 45m

.control
tran 20u 45m
let tsettle = tend
.include $ROOT/benches/inc/settle_read.ctl
.include $ROOT/benches/inc/correlate.ctl
meas tran outp_mean avg v(outp) from=25m to=45m
meas tran outn_mean avg v(outn) from=25m to=45m
meas tran rail_p find v(outp) at=1.9m
let gain_db = db(corr_gain)
let out_dev_mv = 1000 * max(abs(outp_mean - vcm_ref), abs(outn_mean - vcm_ref))
echo "rail_p_v = $&rail_p"
echo "gain_db = $&gain_db"
echo "out_dev_mv = $&out_dev_mv"
.endc
.end
