prcorner: pseudo-resistor and Cfb high-pass corner
*------------------------------------------------------------------------------
* prcorner.sp  pseudo-resistor high-pass corner with Cfb
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* rest levels
*------------------------------------------------------------------------------
* XP is held at rest as the OTA's virtual ground holds it, and VX reads the
* current of each branch. Left floating, XP's operating point is lost below
* double precision next to the kit's 55 mOhm plate resistors.
VX    XP    0     dc 0.2
VFB   FBP   0     dc 0.2 ac 1
VOUT  OUTP  0     dc {vcm} ac 0
VINP  INP   0     dc {vcm}
VTSP  CTP   0     dc {vcm}
VXN   XN    0     dc 0.2
VFBN  FBN   0     dc 0.2
VINN  INN   0     dc {vcm}
VOUN  OUTN  0     dc {vcm}
VTSN  CTN   0     dc {vcm}

XDUT  INP INN XP XN OUTP OUTN FBP FBN CTP CTN 0 capnet

* Newton does not converge on the string at ss_cold. There ngspice falls back
* to a transient operating point, which reaches rest only with this gmin.
.options gmin=1e-21

* The string's nodes start at rest, to avoid a failed operating point when
* each element conducts only femtoamperes.
.nodeset v(XDUT.XPRP.M1)=0.2 v(XDUT.XPRP.M2)=0.2 v(XDUT.XPRP.M3)=0.2
+ v(XDUT.XPRP.M4)=0.2 v(XDUT.XPRP.M5)=0.2 v(XDUT.XPRP.M6)=0.2
+ v(XDUT.XPRP.N1)=0.2 v(XDUT.XPRP.N2)=0.2 v(XDUT.XPRP.N3)=0.2
+ v(XDUT.XPRP.N4)=0.2 v(XDUT.XPRP.N5)=0.2

.control
op
let rest_v = v(XDUT.XPRP.N3)
if abs(rest_v - 0.2) < 1e-3

* admittance of the string, then of Cfb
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
  echo "prcorner: string not at rest"
end
.endc
.end
