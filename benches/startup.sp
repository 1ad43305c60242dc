bias start-up after a supply ramp
*------------------------------------------------------------------------------
* startup.sp  reference current 200 us after power-up
*------------------------------------------------------------------------------

.param tmeas = {tramp+200u}
.param tmax  = {tmeas/2000}

.options method=gear

*------------------------------------------------------------------------------
* Supply ramp
*------------------------------------------------------------------------------
VSUP    vsup    0        PWL(0 0 {tramp} {vdd})
RSUP    vsup    vdd      1

*------------------------------------------------------------------------------
* Device under test
*------------------------------------------------------------------------------
XDUT    vdd 0 ib_ota ib_cmfb ib_test bias

*------------------------------------------------------------------------------
* Next-stage loads
*------------------------------------------------------------------------------
* input diodes of the OTA (8/2 um) and CMFB (4/2 um), one for ATEST too
XLOTA   dota    dota     vdd  vdd  sg13_lv_pmos  w=8u  l=2u   ng=2
XLCMFB  dcmfb   dcmfb    vdd  vdd  sg13_lv_pmos  w=4u  l=2u   ng=1
XLTEST  dtest   dtest    vdd  vdd  sg13_lv_pmos  w=4u  l=2u   ng=1
VMOTA   dota    ib_ota   0
VMCMFB  dcmfb   ib_cmfb  0
VMTEST  dtest   ib_test  0

*------------------------------------------------------------------------------
* Transient and figures
*------------------------------------------------------------------------------
.save v(vdd) v(ib_ota) v(xdut.st) i(vmota) i(vmcmfb) i(vmtest)
.save @n.xdut.xms1.nsg13_lv_nmos[ids]
.tran 10n {tmeas} 0 {tmax} uic

.meas tran iref_a    FIND i(vmota)                         AT={tmeas}
.meas tran istart_a  FIND @n.xdut.xms1.nsg13_lv_nmos[ids]  AT={tmeas}
.meas tran vpin_v    FIND v(ib_ota)                        AT={tmeas}
.meas tran iref_ua   param='iref_a*1e6'
.meas tran istart_na param='istart_a*1e9'

.end
