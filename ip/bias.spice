*------------------------------------------------------------------------------
* bias.spice  beta-multiplier reference with five sink outputs
*------------------------------------------------------------------------------

.subckt bias VDD VSS IB_OTA IB_CMFB IB_TEST IB_CH2A IB_CH2B CH2_ON

*------------------------------------------------------------------------------
* PMOS pair, K = 4
*------------------------------------------------------------------------------
* 80/1 um a unit keeps 1 uA in weak inversion (gm/ID near 32 /V at tt)
XMP1    PG      PG   VDD  VDD  sg13_lv_pmos  w=80u   l=1u   ng=8
* four units in their own n-well on S2, so body effect stays out of n UT ln 4
XMP2A   NG      PG   S2   S2   sg13_lv_pmos  w=80u   l=1u   ng=8
XMP2B   NG      PG   S2   S2   sg13_lv_pmos  w=80u   l=1u   ng=8
XMP2C   NG      PG   S2   S2   sg13_lv_pmos  w=80u   l=1u   ng=8
XMP2D   NG      PG   S2   S2   sg13_lv_pmos  w=80u   l=1u   ng=8

*------------------------------------------------------------------------------
* Reference resistor
*------------------------------------------------------------------------------
* 47 kOhm at tt sets 1.0 uA. The drop is 46 mV, above n UT ln 4 (40 mV),
* because XMP2 runs at a larger VSD than XMP1. Drawn as ten fingers, it is
* given as its centre line, which is what extraction reports. The length
* centres the current between ss_cold and ff_hot in the 0.8 to 1.3 uA row.
XR1     VDD     S2   VSS       rppd          w=1u    l=180.92u

*------------------------------------------------------------------------------
* NMOS mirror, 1:1
*------------------------------------------------------------------------------
* self-cascode stacks, 16/10 um over 4/20 um: the wide top device holds the
* lower pair's VDS, so the copies track within 2% from 0.3 V to VDD. The top
* device is four 4 um fingers, the feet's own, so a stack is one finger row.
XMN1A   PG      NG   N1   VSS  sg13_lv_nmos  w=16u   l=10u  ng=4
XMN1B   N1      NG   N1B  VSS  sg13_lv_nmos  w=4u    l=10u  ng=1
XMN1C   N1B     NG   VSS  VSS  sg13_lv_nmos  w=4u    l=10u  ng=1
XMN2A   NG      NG   N2   VSS  sg13_lv_nmos  w=16u   l=10u  ng=4
XMN2B   N2      NG   N2B  VSS  sg13_lv_nmos  w=4u    l=10u  ng=1
XMN2C   N2B     NG   VSS  VSS  sg13_lv_nmos  w=4u    l=10u  ng=1

*------------------------------------------------------------------------------
* Start-up
*------------------------------------------------------------------------------
* Thick-oxide pull-up with its gate on NG. It gives 20 to 60 nA while NG is
* low and falls to 0.3 to 20 nA once the core runs.
XMS3A   ST      NG   S3A  VDD  sg13_hv_pmos  w=0.3u  l=10u  ng=1
XMS3B   S3A     NG   S3B  VDD  sg13_hv_pmos  w=0.3u  l=10u  ng=1
XMS3C   S3B     NG   S3C  VDD  sg13_hv_pmos  w=0.3u  l=10u  ng=1
XMS3D   S3C     NG   VDD  VDD  sg13_hv_pmos  w=0.3u  l=10u  ng=1
* sense outruns the pull-up once NG passes about 0.2 V
XMS2    ST      NG   VSS  VSS  sg13_lv_nmos  w=1u    l=4u   ng=1
* injector pulls PG down while ST is high; long to keep its leakage low
XMS1    PG      ST   VSS  VSS  sg13_lv_nmos  w=0.3u  l=4u   ng=1

*------------------------------------------------------------------------------
* Sink outputs, 1 uA each
*------------------------------------------------------------------------------
* copies of the XMN2 stack
XMO1A   IB_OTA  NG   O1A  VSS  sg13_lv_nmos  w=16u   l=10u  ng=4
XMO1B   O1A     NG   O1B  VSS  sg13_lv_nmos  w=4u    l=10u  ng=1
XMO1C   O1B     NG   VSS  VSS  sg13_lv_nmos  w=4u    l=10u  ng=1

XMO2A   IB_CMFB NG   O2A  VSS  sg13_lv_nmos  w=16u   l=10u  ng=4
XMO2B   O2A     NG   O2B  VSS  sg13_lv_nmos  w=4u    l=10u  ng=1
XMO2C   O2B     NG   VSS  VSS  sg13_lv_nmos  w=4u    l=10u  ng=1

XMO3A   IB_TEST NG   O3A  VSS  sg13_lv_nmos  w=16u   l=10u  ng=4
XMO3B   O3A     NG   O3B  VSS  sg13_lv_nmos  w=4u    l=10u  ng=1
XMO3C   O3B     NG   VSS  VSS  sg13_lv_nmos  w=4u    l=10u  ng=1

*------------------------------------------------------------------------------
* Second-channel outputs, 1 uA each while CH2_ON is high
*------------------------------------------------------------------------------
* Copies of the XMN2 stack on a gate net of their own (G2), each behind a
* drain switch. CH2_ON low grounds G2 and opens it from NG, so the copies
* draw no gate current from NG; the drain switches then cut the 2.5 nA that
* a grounded thin-oxide copy still leaks at ff_hot. Every switch is thick
* oxide, which leaks picoamperes at VGS = 0.
* local inverter for XMSG's gate; 0.5 um gates leave room for the vias
XMIP    CH2_B   CH2_ON  VDD  VDD  sg13_lv_pmos  w=1u    l=0.5u  ng=1
XMIN    CH2_B   CH2_ON  VSS  VSS  sg13_lv_nmos  w=1u    l=0.5u  ng=1
* NG sits near 0.35 V, so an NMOS with VDD on its gate passes it
XMSP    G2      CH2_ON  NG   VSS  sg13_hv_nmos  w=1u    l=0.5u  ng=1
XMSG    G2      CH2_B   VSS  VSS  sg13_hv_nmos  w=1u    l=0.5u  ng=1

XMO4A   O4D     G2   O4A  VSS  sg13_lv_nmos  w=16u   l=10u  ng=4
XMO4B   O4A     G2   O4B  VSS  sg13_lv_nmos  w=4u    l=10u  ng=1
XMO4C   O4B     G2   VSS  VSS  sg13_lv_nmos  w=4u    l=10u  ng=1
* a cascode while on, its gate on VDD; 2/0.5 um keeps O4D near 0.3 V with
* the pin at VDD - 0.6 V at ss_cold
XMW4    IB_CH2A CH2_ON  O4D  VSS  sg13_hv_nmos  w=2u    l=0.5u  ng=1

XMO5A   O5D     G2   O5A  VSS  sg13_lv_nmos  w=16u   l=10u  ng=4
XMO5B   O5A     G2   O5B  VSS  sg13_lv_nmos  w=4u    l=10u  ng=1
XMO5C   O5B     G2   VSS  VSS  sg13_lv_nmos  w=4u    l=10u  ng=1
XMW5    IB_CH2B CH2_ON  O5D  VSS  sg13_hv_nmos  w=2u    l=0.5u  ng=1

.ends bias
