*------------------------------------------------------------------------------
* ota.spice  two-stage Miller OTA, low-1/f input pair
*------------------------------------------------------------------------------
* Pair operating point, one device of 800/4 um at 6 uA, from benches/pair_op.sp:
*   corner    VSG      gm       sqrtsff(1k)   cgg      gate current
*   tt        0.630 V  124 uS   11.8 nV/rtHz  6.52 pF  0 (hv, none modelled)
*   ss_cold   0.717 V  133 uS   11.6 nV/rtHz  6.47 pF  0
*   ff_hot    0.519 V  111 uS   12.1 nV/rtHz  6.58 pF  0

.subckt ota VDD VSS XP XN OUTP OUTN FBP FBN VCMFB VPU IB_OTA

*------------------------------------------------------------------------------
* Bias distribution
*------------------------------------------------------------------------------
* 1 uA reference diode, three 8/6 um fingers; every PMOS source below is a
* count of such fingers. At 2 um the copies' drain-voltage error moved the
* control current the CM loop needs by 6% over the corners, 25 mV of output
* CM; at 6 um it stays within 2%.
XMPB   IB_OTA IB_OTA VDD   VDD  sg13_lv_pmos w=24u  l=6u  ng=3
* 3 uA copy into the load-bias diode stack
XMPL   NR     IB_OTA VDD   VDD  sg13_lv_pmos w=72u  l=6u  ng=9
* Pair replica. XMPL's drain sits a pair VSG above the summing nodes' level,
* as the tails' drains do, so the loads' copy and both tails err alike with
* supply and corner and the control share stays a third of the loads. Gated
* from FBP and FBN, which rest where XP and XN do; at the pair's current per
* square, 1 um long to keep the gate load on FBP and FBN near 0.1 pF.
XMLR1  NL     FBP    NR    NR   sg13_hv_pmos w=50u  l=1u  ng=5
XMLR2  NL     FBN    NR    NR   sg13_hv_pmos w=50u  l=1u  ng=5
* 1 uA copy into the follower-sink diode
XMPF   NF     IB_OTA VDD   VDD  sg13_lv_pmos w=24u  l=6u  ng=3

* load-bias diode, twelve 2 um fingers a device; the loads have 24 such
* fingers, so each load sinks 6 uA by device count. At 3 uA the loads' gate
* tunnelling, near 14 nA at ff_hot, takes 0.4% of it rather than 1%.
XMNL1  NL     NL     NL2   VSS  sg13_lv_nmos w=24u  l=10u ng=12
XMNL2  NL2    NL     NL3   VSS  sg13_lv_nmos w=24u  l=10u ng=12
XMNL3  NL3    NL     NL4   VSS  sg13_lv_nmos w=24u  l=10u ng=12
XMNL4  NL4    NL     VSS   VSS  sg13_lv_nmos w=24u  l=10u ng=12

* follower-sink diode, 1 uA; sinks take half its width
XMNF   NF     NF     VSS   VSS  sg13_lv_nmos w=2u   l=4u  ng=1

*------------------------------------------------------------------------------
* First stage
*------------------------------------------------------------------------------
* fixed tail 8 uA; with the 4 uA control share it meets the loads'
* 12 uA
XMT    TAIL   IB_OTA VDD   VDD  sg13_lv_pmos w=192u l=6u  ng=24
* CM control tail, 4 uA at balance, four times VCMFB's diode in the cmfb.
* Tail current is common to both sides, so its noise stays off the signal
* and D1, D2 carry no control device.
XMTC   TAIL   VCMFB  VDD   VDD  sg13_lv_pmos w=96u  l=6u  ng=12

* input pair: thick oxide for zero gate current on XP/XN, 3,200 um2 a side
* for flicker, weak inversion for gm/I; n-well on the common source
XM1    D1     XP     TAIL  TAIL sg13_hv_pmos w=800u l=4u  ng=80
XM2    D2     XN     TAIL  TAIL sg13_hv_pmos w=800u l=4u  ng=80

* loads, 6 uA a side: stacks of four 10 um devices, L3 = 10 L1,
* so the load term of the input-referred flicker vanishes
XM3A   D1     NL     S3A   VSS  sg13_lv_nmos w=48u  l=10u ng=24
XM3B   S3A    NL     S3B   VSS  sg13_lv_nmos w=48u  l=10u ng=24
XM3C   S3B    NL     S3C   VSS  sg13_lv_nmos w=48u  l=10u ng=24
XM3D   S3C    NL     VSS   VSS  sg13_lv_nmos w=48u  l=10u ng=24
XM4A   D2     NL     S4A   VSS  sg13_lv_nmos w=48u  l=10u ng=24
XM4B   S4A    NL     S4B   VSS  sg13_lv_nmos w=48u  l=10u ng=24
XM4C   S4B    NL     S4C   VSS  sg13_lv_nmos w=48u  l=10u ng=24
XM4D   S4C    NL     VSS   VSS  sg13_lv_nmos w=48u  l=10u ng=24

* Latch release. With XP high (power-up, a CM step) the pair starves, the
* fixed loads pull D1 and D2 low and both outputs rise to VDD, which FBP and
* the pseudo-resistors would hold. The cmfb pulls VPU low once the output CM
* is well above VCM, and these sources then outrun the fixed loads.
XMU1   D1     VPU    VDD   VDD  sg13_lv_pmos w=2u   l=1u  ng=1
XMU2   D2     VPU    VDD   VDD  sg13_lv_pmos w=2u   l=1u  ng=1

*------------------------------------------------------------------------------
* Second stage
*------------------------------------------------------------------------------
* D1 drives OUTN and D2 drives OUTP, so XP is the inverting input of OUTP
* self-cascodes: the wide top device stays saturated over the narrow bottom
* one, which lifts the output resistance. 2 um long, so D1 sits near 0.45 V:
* at 4 um a slow NMOS held D1 so high against a fast PMOS pair's low tail
* (sf, 70 C) that the pair kept 124 mV of VSD and the OTA 69 dB. Shorter
* still starved the load stacks at ff_hot and moved the output CM.
XM6A   OUTN   D1     S6    VSS  sg13_lv_nmos w=8u   l=2u  ng=1
XM6B   S6     D1     VSS   VSS  sg13_lv_nmos w=2u   l=2u  ng=1
XM7A   OUTP   D2     S7    VSS  sg13_lv_nmos w=8u   l=2u  ng=1
XM7B   S7     D2     VSS   VSS  sg13_lv_nmos w=2u   l=2u  ng=1
* 4 uA sources
XM8    OUTN   IB_OTA VDD   VDD  sg13_lv_pmos w=96u  l=6u  ng=12
XM9    OUTP   IB_OTA VDD   VDD  sg13_lv_pmos w=96u  l=6u  ng=12

* Miller compensation, 4 pF: sized for the CM loop, whose VCMFB pole sits
* near 1 MHz; the nulling resistor is near 1/gm6
XCC1   D1     ZN     cap_cmim w=51.6u l=51.6u
XRZ1   ZN     OUTN   VSS    rppd w=0.5u l=100u
XCC2   D2     ZP     cap_cmim w=51.6u l=51.6u
XRZ2   ZP     OUTP   VSS    rppd w=0.5u l=100u

*------------------------------------------------------------------------------
* Level-shift followers
*------------------------------------------------------------------------------
* FBP, FBN sit near 0.4 V below the outputs at 0.5 uA: each follower is a
* stack of two 1/8 um devices, 16 um in all, so that the summing nodes rest
* near 0.1 V. That leaves the tails 0.28 V at ss_cold and moves the
* summing nodes' leakage balance (settle_mv) from 6.6 to 4.5 mV.
XMS1A  VDD    OUTP   MS1   VSS  sg13_lv_nmos w=1u   l=8u  ng=1
XMS1B  MS1    OUTP   FBP   VSS  sg13_lv_nmos w=1u   l=8u  ng=1
XMS2A  VDD    OUTN   MS2   VSS  sg13_lv_nmos w=1u   l=8u  ng=1
XMS2B  MS2    OUTN   FBN   VSS  sg13_lv_nmos w=1u   l=8u  ng=1
XMK1   FBP    NF     VSS   VSS  sg13_lv_nmos w=1u   l=4u  ng=1
XMK2   FBN    NF     VSS   VSS  sg13_lv_nmos w=1u   l=4u  ng=1

.ends ota
