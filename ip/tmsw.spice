*------------------------------------------------------------------------------
* tmsw.spice  test-mode switches with local drivers
*------------------------------------------------------------------------------
.subckt tmsw VDD VSS INP INN VCM TSTEP CTP CTN OUTP OUTN ATEST IB_TEST
+ EN0 EN1 EN2 EN3 EN4 SETTLE

*------------------------------------------------------------------------------
* input receivers
*------------------------------------------------------------------------------
* minimum inverters, so the EN pins see one small gate each
XN_EN0A  en0_bar    EN0        VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XP_EN0A  en0_bar    EN0        VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
XN_EN0B  en0_buf    en0_bar    VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XP_EN0B  en0_buf    en0_bar    VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1

XN_EN1A  en1_bar    EN1        VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XP_EN1A  en1_bar    EN1        VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
XN_EN1B  en1_buf    en1_bar    VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XP_EN1B  en1_buf    en1_bar    VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1

XN_EN2A  en2_bar    EN2        VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XP_EN2A  en2_bar    EN2        VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
XN_EN2B  en2_buf    en2_bar    VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XP_EN2B  en2_buf    en2_bar    VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1

XN_EN3A  en3_bar    EN3        VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XP_EN3A  en3_bar    EN3        VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
XN_EN3B  en3_buf    en3_bar    VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XP_EN3B  en3_buf    en3_bar    VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1

* SETTLE for the capacitor network's two settle switches: a buffer on VDD,
* so the switch gates never rise above the supply while it ramps
XN_EN4A  en4_bar    EN4        VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XP_EN4A  en4_bar    EN4        VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
XN_EN4B  SETTLE     en4_bar    VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XP_EN4B  SETTLE     en4_bar    VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1

*------------------------------------------------------------------------------
* short: INP and INN to VCM
*------------------------------------------------------------------------------
* L 0.5u holds channel leakage near 1 pA, W keeps ron under 7k at ss_cold 0.6 V
* two fingers put one shared drain on the pin and halve its junction leakage
XN_SHP   INP        en0_buf    VCM        VSS  sg13_lv_nmos  w=2.0u   l=0.5u   ng=2
XP_SHP   INP        en0_bar    VCM        VDD  sg13_lv_pmos  w=4.0u   l=0.5u   ng=2
XN_SHN   INN        en0_buf    VCM        VSS  sg13_lv_nmos  w=2.0u   l=0.5u   ng=2
XP_SHN   INN        en0_bar    VCM        VDD  sg13_lv_pmos  w=4.0u   l=0.5u   ng=2

*------------------------------------------------------------------------------
* inject: non-overlapping drive for the CTP gates
*------------------------------------------------------------------------------
* Each gate's enable waits for the other gate's NMOS drive to fall, because
* that is the last of its two gate signals to turn off. The long-channel
* feedback inverters stretch that wait to a few hundred picoseconds.
XN_TSA1  tstep_on_b en1_buf    tstep_mid  VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XN_TSA2  tstep_mid  vcm_off    VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XP_TSA1  tstep_on_b en1_buf    VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
XP_TSA2  tstep_on_b vcm_off    VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
XN_TSB   tstep_on   tstep_on_b VSS        VSS  sg13_lv_nmos  w=0.60u  l=0.13u  ng=1
XP_TSB   tstep_on   tstep_on_b VDD        VDD  sg13_lv_pmos  w=1.20u  l=0.13u  ng=1
XN_TSC   tstep_off  tstep_on   VSS        VSS  sg13_lv_nmos  w=0.30u  l=1.0u   ng=1
XP_TSC   tstep_off  tstep_on   VDD        VDD  sg13_lv_pmos  w=0.60u  l=1.0u   ng=1

XN_VCA1  vcm_on_b   en1_bar    vcm_mid    VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XN_VCA2  vcm_mid    tstep_off  VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XP_VCA1  vcm_on_b   en1_bar    VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
XP_VCA2  vcm_on_b   tstep_off  VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
XN_VCB   vcm_on     vcm_on_b   VSS        VSS  sg13_lv_nmos  w=0.60u  l=0.13u  ng=1
XP_VCB   vcm_on     vcm_on_b   VDD        VDD  sg13_lv_pmos  w=1.20u  l=0.13u  ng=1
XN_VCC   vcm_off    vcm_on     VSS        VSS  sg13_lv_nmos  w=0.30u  l=1.0u   ng=1
XP_VCC   vcm_off    vcm_on     VDD        VDD  sg13_lv_pmos  w=0.60u  l=1.0u   ng=1

*------------------------------------------------------------------------------
* inject: CTP and CTN gates
*------------------------------------------------------------------------------
* NMOS-heavy because at 0.5 V its VGS exceeds the PMOS VSG, ron 2.7k at ss_cold
XN_CTT   CTP        tstep_on   TSTEP      VSS  sg13_lv_nmos  w=8.0u   l=0.13u  ng=2
XP_CTT   CTP        tstep_on_b TSTEP      VDD  sg13_lv_pmos  w=8.0u   l=0.13u  ng=2
XN_CTV   CTP        vcm_on     VCM        VSS  sg13_lv_nmos  w=8.0u   l=0.13u  ng=2
XP_CTV   CTP        vcm_on_b   VCM        VDD  sg13_lv_pmos  w=8.0u   l=0.13u  ng=2
* always on, a copy of the CTP VCM gate for symmetry
XN_CTN   CTN        VDD        VCM        VSS  sg13_lv_nmos  w=8.0u   l=0.13u  ng=2
XP_CTN   CTN        VSS        VCM        VDD  sg13_lv_pmos  w=8.0u   l=0.13u  ng=2

*------------------------------------------------------------------------------
* monitor output CM
*------------------------------------------------------------------------------
* ron near 10k at ss_cold, a tenth of the resistor, for a few fF on OUTP
XN_MOP   OUTP       en2_buf    res_p      VSS  sg13_lv_nmos  w=2.0u   l=0.13u  ng=1
XP_MOP   OUTP       en2_bar    res_p      VDD  sg13_lv_pmos  w=2.0u   l=0.13u  ng=1
XN_MON   OUTN       en2_buf    res_n      VSS  sg13_lv_nmos  w=2.0u   l=0.13u  ng=1
XP_MON   OUTN       en2_bar    res_n      VDD  sg13_lv_pmos  w=2.0u   l=0.13u  ng=1
* 260 ohm/sq, 0.5u by 190u gives about 100k
XR_MOP   res_p      mid        VSS             rppd          w=0.5u   l=190u   b=0
XR_MON   res_n      mid        VSS             rppd          w=0.5u   l=190u   b=0
* carries no current when the tester reads ATEST
XN_MOA   mid        en2_buf    ATEST      VSS  sg13_lv_nmos  w=1.0u   l=0.13u  ng=1
XP_MOA   mid        en2_bar    ATEST      VDD  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1

*------------------------------------------------------------------------------
* monitor bias: non-overlapping drive
*------------------------------------------------------------------------------
* same scheme, IB_TEST reaches ATEST only once the park PMOS is off
XN_IBA1  ib_on_b    en3_buf    ib_mid     VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XN_IBA2  ib_mid     park_off   VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XP_IBA1  ib_on_b    en3_buf    VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
XP_IBA2  ib_on_b    park_off   VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
XN_IBB   ib_on      ib_on_b    VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XP_IBB   ib_on      ib_on_b    VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
XN_IBC   ib_off     ib_on      VSS        VSS  sg13_lv_nmos  w=0.30u  l=1.0u   ng=1
XP_IBC   ib_off     ib_on      VDD        VDD  sg13_lv_pmos  w=0.60u  l=1.0u   ng=1

XN_PKA1  park_on_b  en3_bar    park_mid   VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XN_PKA2  park_mid   ib_off     VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XP_PKA1  park_on_b  en3_bar    VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
XP_PKA2  park_on_b  ib_off     VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
XN_PKB   park_on    park_on_b  VSS        VSS  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
XP_PKB   park_on    park_on_b  VDD        VDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
XN_PKC   park_off   park_on    VSS        VSS  sg13_lv_nmos  w=0.30u  l=1.0u   ng=1
XP_PKC   park_off   park_on    VDD        VDD  sg13_lv_pmos  w=0.60u  l=1.0u   ng=1

*------------------------------------------------------------------------------
* monitor bias: IB_TEST gates
*------------------------------------------------------------------------------
* L 0.5u keeps VDD leakage off ATEST while parked, 1 uA drops tens of mV
XN_IBT   IB_TEST    ib_on      ATEST      VSS  sg13_lv_nmos  w=1.0u   l=0.5u   ng=1
XP_IBT   IB_TEST    ib_on_b    ATEST      VDD  sg13_lv_pmos  w=2.0u   l=0.5u   ng=1
* a lone PMOS parks the sink on VDD, L 0.5u so it leaks little into the reading
XP_PARK  IB_TEST    park_on_b  VDD        VDD  sg13_lv_pmos  w=1.0u   l=0.5u   ng=1

.ends tmsw
