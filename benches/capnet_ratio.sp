capnet_ratio: Cin/Cfb, Ctest/Cfb and the coupling across Cfb of each side
*------------------------------------------------------------------------------
* capnet_ratio.sp  capacitor ratios of the network alone
*------------------------------------------------------------------------------
* XP and XN sit at their rest level through 0 V sources, whose currents are
* the summing nodes' charge. One driven node at a time takes 1 V of AC, so
* each current is one capacitor together with the wiring that reaches the
* summing node from that node. Every top plate rests at VCM as in normal
* mode, so every unit has the same bias.
*
* FBP and FBN follow OUTP and OUTN at the level-shift followers' gain, as
* in the macro, and the outputs are driven as a differential pair, so the
* output current counts every path from OUTP, FBP and the other side to the
* summing node. Its capacitive part less one Cfb unit of the kit's model is
* the coupling across Cfb; it holds the unit's own top-plate fringe, which
* the extraction gives every unit (1.6 to 1.8 fF, so 1.8 fF of OUTP to XP
* here). The followers' gain, (FBP - FBN) / (OUTP - OUTN) from 1 Hz to
* 1 kHz on a copy of benches/ac.sp with this network, is 0.46 at tt, 0.46
* at ss_cold and 0.40 at ff_hot.

.param follower = 0.46

*------------------------------------------------------------------------------
* rest levels
*------------------------------------------------------------------------------
VREST  REST   0      dc 0.1 ac 0
VXP    REST   XP     dc 0
VXN    REST   XN     dc 0
VSET   SETTLE 0      dc 0

VINP   INP    0      dc {vcm} ac 0
VOUTP  OUTP   0      dc {vcm} ac 0
VCTP   CTP    0      dc {vcm} ac 0
VINN   INN    0      dc {vcm} ac 0
VOUTN  OUTN   0      dc {vcm} ac 0
VCTN   CTN    0      dc {vcm} ac 0

* followers
VFREST FREST  0      dc 0.1
VOREST OREST  0      dc {vcm}
EFBP   FBP    FREST  OUTP   OREST  {follower}
EFBN   FBN    FREST  OUTN   OREST  {follower}

XDUT   INP INN XP XN OUTP OUTN FBP FBN CTP CTN 0 SETTLE capnet

* one Cfb unit alone, for the coupling
VUNIT  UNIT   0      dc {vcm} ac 1
VUREST REST   UREST  dc 0
XUNIT  UNIT   UREST  cap_cmim w=16.28u l=16.28u

* The pseudo-resistors' midpoints hang on femtosiemens, and at ss_cold
* Newton cannot settle them to 1 uV, so they start at rest and settle to
* 0.1 mV. Their level does not enter the capacitor currents.
.nodeset v(XDUT.PRP1)=0.1 v(XDUT.PRP2)=0.1 v(XDUT.PRN1)=0.1 v(XDUT.PRN2)=0.1
.options vntol=1e-4

.control
op
let rest_p = v(XP) - v(FBP)
let rest_n = v(XN) - v(FBN)
if abs(rest_p) < 1e-6 and abs(rest_n) < 1e-6

* outputs as a differential pair at 1, 10 and 100 Hz, plot ac1
alter @VOUTP[acmag] = 1
alter @VOUTN[acmag] = 1
alter @VOUTN[acphase] = 180
ac dec 1 1 100
let omega = 2 * pi * frequency
let output_p = -imag(i(VXP)) / omega
let output_n = imag(i(VXN)) / omega
let unit = -imag(i(VUREST)) / omega
alter @VOUTP[acmag] = 0
alter @VOUTN[acmag] = 0

* one driven node a run at 10 Hz, plots ac2 to ac5
alter @VINP[acmag] = 1
ac lin 1 10 10
let current = -imag(i(VXP)) / (2 * pi * 10)
alter @VINP[acmag] = 0
alter @VCTP[acmag] = 1
ac lin 1 10 10
let current = -imag(i(VXP)) / (2 * pi * 10)
alter @VCTP[acmag] = 0
alter @VINN[acmag] = 1
ac lin 1 10 10
let current = -imag(i(VXN)) / (2 * pi * 10)
alter @VINN[acmag] = 0
alter @VCTN[acmag] = 1
ac lin 1 10 10
let current = -imag(i(VXN)) / (2 * pi * 10)

let points = length(ac1.frequency)
if points = 3
let input_p  = ac2.current
let test_p   = ac3.current
let input_n  = ac4.current
let test_n   = ac5.current
let cfb_p = ac1.output_p[1]
let cfb_n = ac1.output_n[1]

* ratios at 10 Hz
let ratio_p = input_p / cfb_p
let ratio_n = input_n / cfb_n
let ratio_diff_pct = 100 * (ratio_p / ratio_n - 1)
let ctest_p = test_p / cfb_p
let ctest_n = test_n / cfb_n
let cfb_p_ff = cfb_p * 1e15
let cfb_n_ff = cfb_n * 1e15
echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"
echo "ratio_diff_pct = $&ratio_diff_pct"
echo "ctest_p = $&ctest_p"
echo "ctest_n = $&ctest_n"
echo "cfb_p_ff = $&cfb_p_ff"
echo "cfb_n_ff = $&cfb_n_ff"

* coupling across each Cfb
let coupling_p = (ac1.output_p - ac1.unit) * 1e15
let coupling_n = (ac1.output_n - ac1.unit) * 1e15
let coupling_p_1hz_ff   = coupling_p[0]
let coupling_p_10hz_ff  = coupling_p[1]
let coupling_p_100hz_ff = coupling_p[2]
let coupling_n_1hz_ff   = coupling_n[0]
let coupling_n_10hz_ff  = coupling_n[1]
let coupling_n_100hz_ff = coupling_n[2]
echo "coupling_p_1hz_ff = $&coupling_p_1hz_ff"
echo "coupling_p_10hz_ff = $&coupling_p_10hz_ff"
echo "coupling_p_100hz_ff = $&coupling_p_100hz_ff"
echo "coupling_n_1hz_ff = $&coupling_n_1hz_ff"
echo "coupling_n_10hz_ff = $&coupling_n_10hz_ff"
echo "coupling_n_100hz_ff = $&coupling_n_100hz_ff"

else
  echo "capnet_ratio: the output sweep has $&points points, not 3"
end
else
  echo "capnet_ratio: summing node not at rest"
end
.endc
.end
