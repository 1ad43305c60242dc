*------------------------------------------------------------------------------
* cmfb.spice  differential-difference CM feedback amplifier
*------------------------------------------------------------------------------

.subckt cmfb VDD VSS OUTP OUTN VCM VCMFB VPU IB_CMFB

*------------------------------------------------------------------------------
* Bias
*------------------------------------------------------------------------------
* 1 uA reference diode. Every PMOS copy is 6 um long: at 2 um the tails'
* drain-voltage error moved the DDA's balance current 8% from the OTA's
* control current over the corners, 30 mV of output CM.
XMPB   IB_CMFB IB_CMFB VDD  VDD  sg13_lv_pmos w=12u  l=6u  ng=2
* split tails, 0.5 uA each, so the degeneration resistors carry no DC
XMTA1  SA1    IB_CMFB VDD   VDD  sg13_lv_pmos w=6u   l=6u  ng=1
XMTA2  SA2    IB_CMFB VDD   VDD  sg13_lv_pmos w=6u   l=6u  ng=1
XMTB1  SB1    IB_CMFB VDD   VDD  sg13_lv_pmos w=6u   l=6u  ng=1
XMTB2  SB2    IB_CMFB VDD   VDD  sg13_lv_pmos w=6u   l=6u  ng=1
* Bias of the REF copy's cascode, 0.25 uA: XMCB at the cascode's current
* density, stacked on a quarter-width replica of the REF diode (NQ), so that
* the copy's drain sits at REF's level at every corner. A cascode on the REF
* diode itself did the same, but the loop bench then found no operating
* point at fs, 1.08 V, 0 C with fast passives.
XMPK   VB     IB_CMFB VDD   VDD  sg13_lv_pmos w=3u   l=6u  ng=1
XMCB   VB     VB     NQ    VSS  sg13_lv_nmos w=1u   l=4u  ng=1
XMQH   NQ     NQ     SQR   VSS  sg13_lv_nmos w=1u   l=4u  ng=1
XMQF   SQR    NQ     VSS   VSS  sg13_lv_nmos w=0.62u l=10u ng=1
* 0.25 uA into the follower-sink diode
XMPN   NK     IB_CMFB VDD   VDD  sg13_lv_pmos w=3u   l=6u  ng=1
XMKD   NK     NK     VSS   VSS  sg13_lv_nmos w=1u   l=4u  ng=1

*------------------------------------------------------------------------------
* Sense followers
*------------------------------------------------------------------------------
* The pairs take the outputs 0.15 to 0.2 V lower (FSP, FSN) against a
* matching replica of VCM (FSR). Taken directly, an output 0.25 V above VCM
* at 1.08 V left the pairs' tails no headroom. Wide and at 0.25 uA, so the
* shift is small enough that FSP still follows OUTP at 0.25 V at ss_cold.
XMFP   VDD    OUTP   FSP   VSS  sg13_lv_nmos w=20u  l=2u  ng=4
XMFN   VDD    OUTN   FSN   VSS  sg13_lv_nmos w=20u  l=2u  ng=4
XMFR   VDD    VCM    FSR   VSS  sg13_lv_nmos w=20u  l=2u  ng=4
XMKP   FSP    NK     VSS   VSS  sg13_lv_nmos w=1u   l=4u  ng=1
XMKN   FSN    NK     VSS   VSS  sg13_lv_nmos w=1u   l=4u  ng=1
XMKR   FSR    NK     VSS   VSS  sg13_lv_nmos w=1u   l=4u  ng=1

*------------------------------------------------------------------------------
* Sense pairs
*------------------------------------------------------------------------------
* pair A compares FSP with FSR, pair B compares FSN with FSR; wide for weak
* inversion and a low VSG. The output devices drain into DUM and only the
* VCM devices feed REF, so the loop keeps its sign with both outputs near
* VSS. DUM is a copy of the REF diode, so both devices of a pair sit at the
* same drain voltage and the balance carries no CLM offset.
* Each device is two 10/1 um fingers in n-wells of their own, drawn on the
* diagonals of a common-centroid quad, so each is two instances.
XMA1A  DUM    FSP    SA1   SA1  sg13_lv_pmos w=10u  l=1u  ng=1
XMA1B  DUM    FSP    SA1   SA1  sg13_lv_pmos w=10u  l=1u  ng=1
XMA2A  REF    FSR    SA2   SA2  sg13_lv_pmos w=10u  l=1u  ng=1
XMA2B  REF    FSR    SA2   SA2  sg13_lv_pmos w=10u  l=1u  ng=1
XMB1A  DUM    FSN    SB1   SB1  sg13_lv_pmos w=10u  l=1u  ng=1
XMB1B  DUM    FSN    SB1   SB1  sg13_lv_pmos w=10u  l=1u  ng=1
XMB2A  REF    FSR    SB2   SB2  sg13_lv_pmos w=10u  l=1u  ng=1
XMB2B  REF    FSR    SB2   SB2  sg13_lv_pmos w=10u  l=1u  ng=1

* degeneration: 0.5 uA through 400 kOhm gives a linear range near +-0.2 V,
* traded against CM loop gain; the pairs are odd, so DM beyond it cancels
XRA    SA1    SA2    VSS    rppd w=0.5u l=770u
XRB    SB1    SB2    VSS    rppd w=0.5u l=770u

*------------------------------------------------------------------------------
* Output
*------------------------------------------------------------------------------
* REF carries 1 uA at balance, 0 with both outputs low, 2 uA with both high.
* The REF mirrors are self-cascodes of 2.5/10 um feet under 4/4 um heads:
* the copy into VCMFB sets the output CM at rest over mismatch, and with
* 1/4 um feet it spread 2.7% a sigma, 9 mV of output CM.
XMR1   REF    REF    SR    VSS  sg13_lv_nmos w=4u   l=4u  ng=1
XMR2   SR     REF    VSS   VSS  sg13_lv_nmos w=2.5u l=10u ng=1
XMY1   DUM    DUM    SY    VSS  sg13_lv_nmos w=4u   l=4u  ng=1
XMY2   SY     DUM    VSS   VSS  sg13_lv_nmos w=2.5u l=10u ng=1

* VCMFB is a PMOS diode carrying the REF copy, so the OTA's control tail
* (four times its width, with the same 8/6 um finger) rises with the output CM.
XMSC   VCMFB  VB     SC    VSS  sg13_lv_nmos w=4u   l=4u  ng=1
XMS1   SC     REF    SS    VSS  sg13_lv_nmos w=4u   l=4u  ng=1
XMS2   SS     REF    VSS   VSS  sg13_lv_nmos w=2.5u l=10u ng=1
XMD    VCMFB  VCMFB  VDD   VDD  sg13_lv_pmos w=24u  l=6u  ng=3

*------------------------------------------------------------------------------
* High-CM detector
*------------------------------------------------------------------------------
* A second REF copy against a fixed 1.3 uA: VPU rests at VDD and falls
* only once the output CM is about 80 mV above VCM.
XMH    VPU    IB_CMFB VDD   VDD  sg13_lv_pmos w=15.6u l=6u ng=2
XMQ1   VPU    REF    SQ    VSS  sg13_lv_nmos w=4u   l=4u  ng=1
XMQ2   SQ     REF    VSS   VSS  sg13_lv_nmos w=2.5u l=10u ng=1

.ends cmfb
