capnet_ratio: Cin/Cfb and Ctest/Cfb of each side from the summing-node currents
*------------------------------------------------------------------------------
* capnet_ratio.sp  capacitor ratios of the network alone
*------------------------------------------------------------------------------
* XP and XN sit at their rest level through 0 V sources, whose currents are
* the summing nodes' charge. One driven node at a time takes 1 V of AC, so
* each current is one capacitor together with the wiring that reaches the
* summing node from that node. Every top plate rests at VCM as in normal
* mode, so every unit has the same bias.

*------------------------------------------------------------------------------
* rest levels
*------------------------------------------------------------------------------
VREST  REST   0      dc 0.1 ac 0
VXP    REST   XP     dc 0
VXN    REST   XN     dc 0
VFBP   FBP    0      dc 0.1
VFBN   FBN    0      dc 0.1
VSET   SETTLE 0      dc 0

VINP   INP    0      dc {vcm} ac 0
VOUTP  OUTP   0      dc {vcm} ac 0
VCTP   CTP    0      dc {vcm} ac 0
VINN   INN    0      dc {vcm} ac 0
VOUTN  OUTN   0      dc {vcm} ac 0
VCTN   CTN    0      dc {vcm} ac 0

XDUT   INP INN XP XN OUTP OUTN FBP FBN CTP CTN 0 SETTLE capnet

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

* one driven node a run, plots ac1 to ac6
alter @VINP[acmag] = 1
ac lin 1 10 10
let current = mag(i(VXP))
alter @VINP[acmag] = 0
alter @VOUTP[acmag] = 1
ac lin 1 10 10
let current = mag(i(VXP))
alter @VOUTP[acmag] = 0
alter @VCTP[acmag] = 1
ac lin 1 10 10
let current = mag(i(VXP))
alter @VCTP[acmag] = 0
alter @VINN[acmag] = 1
ac lin 1 10 10
let current = mag(i(VXN))
alter @VINN[acmag] = 0
alter @VOUTN[acmag] = 1
ac lin 1 10 10
let current = mag(i(VXN))
alter @VOUTN[acmag] = 0
alter @VCTN[acmag] = 1
ac lin 1 10 10
let current = mag(i(VXN))

* ratios at 10 Hz
let input_p  = ac1.current
let output_p = ac2.current
let test_p   = ac3.current
let input_n  = ac4.current
let output_n = ac5.current
let test_n   = ac6.current
let ratio_p = input_p / output_p
let ratio_n = input_n / output_n
let ratio_diff_pct = 100 * (ratio_p / ratio_n - 1)
let ctest_p = test_p / output_p
let ctest_n = test_n / output_n
let cfb_p_ff = output_p / (2 * pi * 10) * 1e15
let cfb_n_ff = output_n / (2 * pi * 10) * 1e15
echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"
echo "ratio_diff_pct = $&ratio_diff_pct"
echo "ctest_p = $&ctest_p"
echo "ctest_n = $&ctest_n"
echo "cfb_p_ff = $&cfb_p_ff"
echo "cfb_n_ff = $&cfb_n_ff"

else
  echo "capnet_ratio: summing node not at rest"
end
.endc
.end
