timbre-exg bias alone reference current
*------------------------------------------------------------------------------
* bias_alone.sp  reference current at the pin, drawn cell
*------------------------------------------------------------------------------
* The outputs sit where the macro holds them: IB_OTA and IB_CMFB near VDD -
* 0.6 V, IB_TEST parked at VDD and the second channel off. A second copy with
* CH2_ON high gives the second-channel outputs' current.

.options method=gear

VDD     vdd     0     {vdd}
VOTA    vota    0     {vdd-0.6}
VCMFB   vcmfb   0     {vdd-0.6}
VTEST   vtest   0     {vdd}
VCH2A   vch2a   0     {vdd}
VCH2B   vch2b   0     {vdd}
XDUT    vdd 0 vota vcmfb vtest vch2a vch2b 0 bias

VDDON   vddon   0     {vdd}
VONOTA  vonota  0     {vdd-0.6}
VONA    vona    0     {vdd-0.6}
VONB    vonb    0     {vdd-0.6}
XON     vddon 0 vonota vonota vddon vona vonb vddon bias

.control
op
let iout_ua     = -i(vota)*1e6
let idd_ua      = -i(vdd)*1e6
let ich2_off_na = -(i(vch2a)+i(vch2b))/2*1e9
let ich2a_ua    = -i(vona)*1e6
let ich2b_ua    = -i(vonb)*1e6
print iout_ua idd_ua ich2_off_na ich2a_ua ich2b_ua
.endc

.end
