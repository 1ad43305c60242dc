bias operating point
*------------------------------------------------------------------------------
* bias_op.sp  bias currents at three output voltages
*------------------------------------------------------------------------------

.options method=gear

*------------------------------------------------------------------------------
* Supply and output pins
*------------------------------------------------------------------------------
* IB_OTA at its normal level, IB_CMFB at the low end, IB_TEST at the rail.
* The second-channel outputs sit at the rail while CH2_ON is low, where
* their leakage is greatest.
VDD     vdd     0     {vdd}
VOTA    vota    0     {vdd-0.6}
VCMFB   vcmfb   0     0.3
VTEST   vtest   0     {vdd}
VCH2A   vch2a   0     {vdd}
VCH2B   vch2b   0     {vdd}
XDUT    vdd 0 vota vcmfb vtest vch2a vch2b 0 bias
.nodeset v(xdut.PG)={vdd-0.3} v(xdut.NG)=0.35

* the same with CH2_ON high and the second-channel pins at VDD - 0.6 V, on a
* supply of its own
VDDON   vddon   0     {vdd}
VON     von     0     {vdd-0.6}
VONA    vona    0     {vdd-0.6}
VONB    vonb    0     {vdd-0.6}
VCMFB2  vcmfb2  0     0.3
VTEST2  vtest2  0     {vdd}
XON     vddon 0 von vcmfb2 vtest2 vona vonb vddon bias
.nodeset v(xon.PG)={vdd-0.3} v(xon.NG)=0.35

*------------------------------------------------------------------------------
* Operating point and figures
*------------------------------------------------------------------------------
.control
op
let iout_ua    = -i(vota)*1e6
let iout_lo_ua = -i(vcmfb)*1e6
let iout_hi_ua = -i(vtest)*1e6
let idd_ua     = -i(vdd)*1e6
let vr_mv      = (v(vdd)-v(xdut.S2))*1e3
let vng        = v(xdut.NG)
let vpg        = v(xdut.PG)
let vst        = v(xdut.ST)
print iout_ua iout_lo_ua iout_hi_ua idd_ua vr_mv vng vpg vst

* second-channel outputs: leakage with CH2_ON low, current with it high, and
* the move of IB_OTA between the two
let ich2_off_na    = -(i(vch2a)+i(vch2b))/2*1e9
let ich2a_ua       = -i(vona)*1e6
let ich2b_ua       = -i(vonb)*1e6
let ich2_shift_pct = (i(von)/i(vota)-1)*100
let vch2_drain     = v(xon.O4D)
print ich2_off_na ich2a_ua ich2b_ua ich2_shift_pct vch2_drain
.endc

.end
