*------------------------------------------------------------------------------
* cmfb.spice  differential-difference CM feedback amplifier
*------------------------------------------------------------------------------

.subckt cmfb VDD VSS OUTP OUTN VCM VCMFB VPU IB_CMFB

*------------------------------------------------------------------------------
* Tail sources
*------------------------------------------------------------------------------
* 1 uA reference diode
XMPB   IB_CMFB IB_CMFB VDD  VDD  sg13_lv_pmos w=4u   l=2u  ng=1
* split tails, 0.5 uA each, so the degeneration resistors carry no DC
XMTA1  SA1    IB_CMFB VDD   VDD  sg13_lv_pmos w=2u   l=2u  ng=1
XMTA2  SA2    IB_CMFB VDD   VDD  sg13_lv_pmos w=2u   l=2u  ng=1
XMTB1  SB1    IB_CMFB VDD   VDD  sg13_lv_pmos w=2u   l=2u  ng=1
XMTB2  SB2    IB_CMFB VDD   VDD  sg13_lv_pmos w=2u   l=2u  ng=1

*------------------------------------------------------------------------------
* Sense pairs
*------------------------------------------------------------------------------
* pair A compares OUTP with VCM, pair B compares OUTN with VCM; wide for
* weak inversion, which keeps VSG low for the ss_cold headroom. The output
* devices dump to VSS and only the VCM devices feed REF, so the loop keeps
* its sign with both outputs near VSS, where the pairs' sources fall below
* any diode voltage.
XMA1   VSS    OUTP   SA1   SA1  sg13_lv_pmos w=20u  l=1u  ng=2
XMA2   REF    VCM    SA2   SA2  sg13_lv_pmos w=20u  l=1u  ng=2
XMB1   VSS    OUTN   SB1   SB1  sg13_lv_pmos w=20u  l=1u  ng=2
XMB2   REF    VCM    SB2   SB2  sg13_lv_pmos w=20u  l=1u  ng=2

* degeneration: 0.5 uA through 400 kOhm gives a linear range near +-0.2 V,
* traded against CM loop gain; the pairs are odd, so DM beyond it cancels
XRA    SA1    SA2    VSS    rppd w=0.5u l=770u
XRB    SB1    SB2    VSS    rppd w=0.5u l=770u

*------------------------------------------------------------------------------
* Output
*------------------------------------------------------------------------------
* REF carries 1 uA at balance, 0 with both outputs low, 2 uA with both high.
* Its noise reaches only the CM, so the REF mirrors are short self-cascodes:
* fast, and the copies hold their ratio with drains near 0.8 V.
XMR1   REF    REF    SR    VSS  sg13_lv_nmos w=4u   l=4u  ng=1
XMR2   SR     REF    VSS   VSS  sg13_lv_nmos w=1u   l=4u  ng=1

* VCMFB is a PMOS diode carrying the REF copy, so the OTA's control tail
* (four times its width) rises with the output CM
XMS1   VCMFB  REF    SS    VSS  sg13_lv_nmos w=4u   l=4u  ng=1
XMS2   SS     REF    VSS   VSS  sg13_lv_nmos w=1u   l=4u  ng=1
XMD    VCMFB  VCMFB  VDD   VDD  sg13_lv_pmos w=8u   l=2u  ng=2

*------------------------------------------------------------------------------
* High-CM detector
*------------------------------------------------------------------------------
* A second REF copy against a fixed 1.3 uA: VPU rests at VDD and falls
* only once the output CM is about 80 mV above VCM.
XMH    VPU    IB_CMFB VDD   VDD  sg13_lv_pmos w=5.2u l=2u  ng=1
XMQ1   VPU    REF    SQ    VSS  sg13_lv_nmos w=4u   l=4u  ng=1
XMQ2   SQ     REF    VSS   VSS  sg13_lv_nmos w=1u   l=4u  ng=1

*------------------------------------------------------------------------------
* Estimated wire loads
*------------------------------------------------------------------------------
CWR    REF    VSS    20f
CWV    VCMFB  VSS    20f

.ends cmfb
