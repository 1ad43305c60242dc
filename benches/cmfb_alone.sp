timbre-exg CMFB alone common-mode transconductance
*------------------------------------------------------------------------------
* cmfb_alone.sp  DDA common-mode transconductance, loaded as in the macro
*------------------------------------------------------------------------------
* Both outputs follow one step source on top of VCM, so the sweep moves the
* output CM alone. The figure is the slope of the control tail's current
* over +-10 mV about VCM.

VSUP   VDD    0      {vdd}
VREF   VCM    0      {vcm}
VSTEP  CMO    VCM    0
VOUTP  OUTP   CMO    0
VOUTN  OUTN   CMO    0

* bias sink into IB_CMFB
IB     IB_CMFB 0     1u

* the OTA's control tail on VCMFB, drain held at its rest level
XMTC   TD     VCMFB  VDD   VDD  sg13_lv_pmos w=96u l=6u ng=12
VTD    TD     0      0.8

* the OTA's two VPU gates
XMU1   VDD    VPU    VDD   VDD  sg13_lv_pmos w=2u  l=1u ng=1
XMU2   VDD    VPU    VDD   VDD  sg13_lv_pmos w=2u  l=1u ng=1

XDUT   VDD 0 OUTP OUTN VCM VCMFB VPU IB_CMFB cmfb

.options method=gear

.control
dc vstep -0.01 0.01 0.01
let itail = i(vtd)
let gcm = (itail[2] - itail[0]) / 0.02 * 1e6
echo "gcm_us = $&gcm"
.endc
.end
