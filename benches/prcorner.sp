prcorner: pseudo-resistor and Cfb high-pass corner
*------------------------------------------------------------------------------
* prcorner.sp  pseudo-resistor high-pass corner with Cfb
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* rest levels
*------------------------------------------------------------------------------
* XP is held at rest as the OTA's virtual ground holds it, and VX reads the
* current of each branch. SETTLE is low, as in normal mode.
VX    XP    0     dc 0.1
VFB   FBP   0     dc 0.1 ac 1
VOUT  OUTP  0     dc {vcm} ac 0
VINP  INP   0     dc {vcm}
VTSP  CTP   0     dc {vcm}
VXN   XN    0     dc 0.1
VFBN  FBN   0     dc 0.1
VINN  INN   0     dc {vcm}
VOUN  OUTN  0     dc {vcm}
VTSN  CTN   0     dc {vcm}

XDUT  INP INN XP XN OUTP OUTN FBP FBN CTP CTN 0 SET capnet
VSET  SET   0     dc 0

.options method=gear

* The pseudo-resistors' midpoints are held by femtosiemens, so they start at
* the rest level.
.nodeset v(xdut.prp1)=0.1 v(xdut.prp2)=0.1 v(xdut.prn1)=0.1 v(xdut.prn2)=0.1

.control
op
let rest_v = v(XP)
if abs(rest_v - 0.1) < 1e-3

* admittance of the pseudo-resistor, then of Cfb
ac dec 50 1e-6 1e3
let string = i(VX)
alter @VFB[acmag] = 0
alter @VOUT[acmag] = 1
ac dec 50 1e-6 1e3
let feedback = i(VX)

* Closed loop with an ideal OTA and a unity follower on FBP.
let response = feedback / (feedback + ac1.string)
let level = vdb(response)
let fhp = -1
meas ac fhp when level = -3.0103 rise=1
let resistance = re(1 / ac1.string)
let rpr = -1
meas ac rpr find resistance at=1e-3
if fhp > 0 and rpr > 0
  let rpr_tohm = rpr / 1e12
  echo "fhp_hz = $&fhp"
  echo "rpr_tohm = $&rpr_tohm"
else
  echo "prcorner: no -3 dB point found"
end

else
  echo "prcorner: summing node not at rest"
end
.endc
.end
