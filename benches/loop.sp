timbre-exg differential and common-mode loop gain
*------------------------------------------------------------------------------
* loop.sp  loop gains broken at the OTA outputs (Tian double injection)
*------------------------------------------------------------------------------
* The macro is timbre_afe's own wiring (benches/inc/afe_loop.inc, typed out
* from it by benches/loop_wiring.tcl), except that each OTA output reaches
* its loads through a 0 V injection source. Each loop is run twice:
* voltage injection (VIP, VIN) and current injection (IIP, IIN). Then
* Tv = -v(driver)/v(load), Ti = i(driver)/i(load) and
* T = (Tv Ti - 1)/(Tv + Ti + 2), which holds for any impedance at the break.

* supply and references
.include $ROOT/benches/inc/supply_ramp.inc
XSUPPLY VSUP  0      supply_ramp tramp=1m level={vdd}
RSUP   VSUP   VDD    1
CDEC   VDD    0      100n
VREF   VCMS   0      {vcm}
RVCM   VCMS   VCM    1k
VBODY  BODY   0      {vcm}

* electrodes, quiet
RELP   BODY   INP    51k noisy=0
CELP   BODY   INP    47n
RELN   BODY   INN    51k noisy=0
CELN   BODY   INN    47n

* ADC load and tester
XADCP  OUTP   0      cap_cmim w=36.5u l=36.5u
XADCN  OUTN   0      cap_cmim w=36.5u l=36.5u
RATE   ATEST  0      10meg
CATE   ATEST  0      10p

* macro, OTA outputs broken out to DRVP, DRVN
.include $ROOT/benches/inc/afe_loop.inc

XDUT   VDD 0 INP INN OUTP OUTN VCM TSTEP ATEST EN0 EN1 EN2 EN3 EN4 DRVP DRVN
+      afe_loop
.include $ROOT/benches/inc/normal.inc
VTSTEP TSTEP  0      {vcm}

* injection
VIP    OUTP   DRVP   dc 0 ac 0
VIN    OUTN   DRVN   dc 0 ac 0
IIP    0      OUTP   dc 0 ac 0
IIN    0      OUTN   dc 0 ac 0

.options method=gear

.control
.include $ROOT/benches/inc/settle_op.ctl

* differential loop
alter @vip[acmag] = 1
alter @vin[acmag] = 1
alter @vin[acphase] = 180
ac dec 20 1 100meg
let tv_dm = -(v(drvp) - v(drvn)) / (v(outp) - v(outn))
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
alter @iin[acphase] = 180
ac dec 20 1 100meg
let idrv = (i(vip) - i(vin)) / 2
let ti_dm = idrv / (1 - idrv)
let t_dm = (ac1.tv_dm * ti_dm - 1) / (ac1.tv_dm + ti_dm + 2)
let t_dm_db = db(t_dm)
let t_dm_ph = cph(t_dm) * 180 / pi
meas ac f_dm when t_dm_db=0 fall=last
meas ac ph_dm find t_dm_ph at=f_dm
meas ac ph_dm_low find t_dm_ph at=10
let pm_dm = 180 + ph_dm - 360 * floor(ph_dm_low / 360 + 0.5)
echo "pm_dm_deg = $&pm_dm"
echo "f_dm_hz = $&f_dm"

* common-mode loop
alter @iip[acmag] = 0
alter @iin[acmag] = 0
alter @iin[acphase] = 0
alter @vip[acmag] = 1
alter @vin[acmag] = 1
alter @vin[acphase] = 0
ac dec 20 1 100meg
let tv_cm = -(v(drvp) + v(drvn)) / (v(outp) + v(outn))
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
ac dec 20 1 100meg
let icm = (i(vip) + i(vin)) / 2
let ti_cm = icm / (1 - icm)
let t_cm = (ac3.tv_cm * ti_cm - 1) / (ac3.tv_cm + ti_cm + 2)
let t_cm_db = db(t_cm)
let t_cm_ph = cph(t_cm) * 180 / pi
meas ac f_cm when t_cm_db=0 fall=last
meas ac ph_cm find t_cm_ph at=f_cm
meas ac ph_cm_low find t_cm_ph at=10
let pm_cm = 180 + ph_cm - 360 * floor(ph_cm_low / 360 + 0.5)
echo "pm_cm_deg = $&pm_cm"
echo "f_cm_hz = $&f_cm"
.endc
.end
