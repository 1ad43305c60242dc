bias operating point
*------------------------------------------------------------------------------
* bias_op.sp  bias currents at three output voltages
*------------------------------------------------------------------------------

.options method=gear

*------------------------------------------------------------------------------
* Supply and output pins
*------------------------------------------------------------------------------
* IB_OTA at its normal level, IB_CMFB at the low end, IB_TEST at the rail
VDD     vdd     0     {vdd}
VOTA    vota    0     {vdd-0.6}
VCMFB   vcmfb   0     0.3
VTEST   vtest   0     {vdd}
XDUT    vdd 0 vota vcmfb vtest bias
.nodeset v(xdut.PG)={vdd-0.3} v(xdut.NG)=0.35

*------------------------------------------------------------------------------
* Operating point and figures
*------------------------------------------------------------------------------
.control
save all @n.xdut.xms1.nsg13_lv_nmos[ids] @n.xdut.xms3d.nsg13_hv_pmos[ids]
save @n.xdut.xmn2c.nsg13_lv_nmos[ids]
op
let iout_ua    = -i(vota)*1e6
let iout_lo_ua = -i(vcmfb)*1e6
let iout_hi_ua = -i(vtest)*1e6
let icore_ua   = @n.xdut.xmn2c.nsg13_lv_nmos[ids]*1e6
let idd_ua     = -i(vdd)*1e6
let istart_na  = @n.xdut.xms1.nsg13_lv_nmos[ids]*1e9
let ipull_na   = @n.xdut.xms3d.nsg13_hv_pmos[ids]*1e9
let vr_mv      = (v(vdd)-v(xdut.S2))*1e3
let vng        = v(xdut.NG)
let vpg        = v(xdut.PG)
let vst        = v(xdut.ST)
print iout_ua iout_lo_ua iout_hi_ua icore_ua idd_ua istart_na ipull_na vr_mv vng vpg vst
.endc

.end
