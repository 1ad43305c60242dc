bias start-up after a supply ramp
*------------------------------------------------------------------------------
* startup.sp  reference current 200 us after power-up
*------------------------------------------------------------------------------

.param tmeas = {tramp+200u}
.param tmax  = {tmeas/2000}

.options method=gear

*------------------------------------------------------------------------------
* Supply ramp, 100 PWL steps
*------------------------------------------------------------------------------
.include $ROOT/benches/inc/supply_ramp.inc
XSUP    vsup    0        supply_ramp tramp={tramp} level={vdd}
RSUP    vsup    vdd      1

*------------------------------------------------------------------------------
* Device under test
*------------------------------------------------------------------------------
* CH2_ON held low: the second channel is off
XDUT    vdd 0 ib_ota ib_cmfb ib_test ib_ch2a ib_ch2b 0 bias

*------------------------------------------------------------------------------
* Next-stage loads
*------------------------------------------------------------------------------
* the devices that take each output in the macro: the OTA's and the CMFB's
* reference diodes (XMPB), the park PMOS of tmsw as normal mode leaves it,
* and a diode of the OTA's size for each second-channel output
XLOTA   dota    dota     vdd  vdd  sg13_lv_pmos  w=24u  l=6u    ng=3
XLCMFB  dcmfb   dcmfb    vdd  vdd  sg13_lv_pmos  w=12u  l=6u    ng=2
XLTEST  dtest   0        vdd  vdd  sg13_lv_pmos  w=1u   l=0.5u  ng=1
XLCH2A  dch2a   dch2a    vdd  vdd  sg13_lv_pmos  w=24u  l=6u    ng=3
XLCH2B  dch2b   dch2b    vdd  vdd  sg13_lv_pmos  w=24u  l=6u    ng=3
VMOTA   dota    ib_ota   0
VMCMFB  dcmfb   ib_cmfb  0
VMTEST  dtest   ib_test  0
VMCH2A  dch2a   ib_ch2a  0
VMCH2B  dch2b   ib_ch2b  0

*------------------------------------------------------------------------------
* Transient and figures
*------------------------------------------------------------------------------
.save v(vdd) v(ib_ota) v(xdut.st) i(vmota) i(vmcmfb) i(vmtest) i(vmch2a) i(vmch2b)
.tran 10n {tmeas} 0 {tmax} uic

.meas tran iref_a    FIND i(vmota)                         AT={tmeas}
.meas tran vst_v     FIND v(xdut.st)                       AT={tmeas}
.meas tran vpin_v    FIND v(ib_ota)                        AT={tmeas}
.meas tran ich2_a    FIND i(vmch2a)                        AT={tmeas}
.meas tran iref_ua   param='iref_a*1e6'
.meas tran vst_mv    param='vst_v*1e3'
.meas tran ich2_na   param='ich2_a*1e9'

.end
