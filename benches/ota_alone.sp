timbre-exg OTA alone supply current
*------------------------------------------------------------------------------
* ota_alone.sp  OTA supply current, biased as in the macro
*------------------------------------------------------------------------------
* The OTA's VDD pin has a source of its own, so the VCMFB diode and the
* sources of the bench are not in the figure. XP and XN sit at the summing
* nodes' rest level, and OUTP and OUTN are held at VCM in place of the CMFB
* loop. The current is averaged over a transient, because a failed
* operating point turns silently into a transient one.

VBIAS  VDD    0      {vdd}
VOTA   VDDA   0      {vdd}

* bias: 1 uA out of IB_OTA, VCMFB from a 1 uA diode as in the cmfb
IB     IB_OTA 0      1u
XMCM   VCMFB  VCMFB  VDD   VDD  sg13_lv_pmos w=24u l=6u ng=3
ICM    VCMFB  0      1u

VXP    XP     0      0.1
VXN    XN     0      0.1
VOUTP  OUTP   0      {vcm}
VOUTN  OUTN   0      {vcm}

XDUT   VDDA 0 XP XN OUTP OUTN FBP FBN VCMFB VDD IB_OTA ota

.options method=gear

.control
tran 1u 200u
meas tran iota avg i(vota) from=100u to=200u
let idd = -iota * 1e6
echo "idd_ua = $&idd"
.endc
.end
