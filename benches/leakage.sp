leakage: summing-node DC current at rest
*------------------------------------------------------------------------------
* leakage.sp  summing-node DC current at rest
*------------------------------------------------------------------------------
* One input device and side P of the capacitor network meet a summing node
* held at its rest level, 0.1 V (ac.xp_rest_mv), by two 0 V probes: VPG carries the input
* device's gate current, VPR everything the network draws (the anti-parallel
* diodes, the settle switch and the capacitors). FBP rests at the same level
* and SETTLE is low, as in normal mode. A thin-oxide device of half the area,
* biased alike, is printed for contrast and judged by no row.

VDD   VDD   0     dc {vdd}
VSUM  SUM   0     dc 0.1
VFB   FBP   0     dc 0.1
VDRN  DRN   0     dc 0.5

* summing node, one probe a branch
VPG   SUM   GHV   dc 0
VPR   SUM   XP    dc 0

* OTA input device, n-well on its source, at its 6 uA share of the tail
IHV   VDD   SHV   dc 6u
XHV   DRN   GHV   SHV   SHV   sg13_hv_pmos w=800u l=4u ng=80

* side P of the network; side N is held alike
XNET  INP INN XP XN OUTP OUTN FBP FBN CTP CTN 0 SET capnet
VSET  SET   0     dc 0
VINP  INP   0     dc {vcm}
VOUT  OUTP  0     dc {vcm}
VTSP  CTP   0     dc {vcm}
VXN   XN    0     dc 0.1
VFBN  FBN   0     dc 0.1
VINN  INN   0     dc {vcm}
VOUN  OUTN  0     dc {vcm}
VTSN  CTN   0     dc {vcm}

* thin-oxide contrast
VPL   GLV   0     dc 0.1
ILV   VDD   SLV   dc 6u
XLV   DRN   GLV   SLV   SLV   sg13_lv_pmos w=400u l=4u ng=40

* Femtoampere currents need an abstol far below ngspice's default
* picoampere. The pseudo-resistors' midpoints are held by femtosiemens, and
* at ss_cold Newton found no solution with them alone, only the transient
* fallback, which left 0.1 pA of gmin current in the reading; rshunt puts
* 1e-16 S from every node to ground, which adds 1e-5 pA at 0.1 V to the
* figure and lets the solve converge. At the cold fast-NMOS, slow-PMOS
* crossings the solve still ends in the transient operating point, where
* the default gmin of 1 pS read as 0.1 pA on the gate, so gmin is 1e-18 S.
.options method=gear abstol=1e-17 rshunt=1e16 gmin=1e-18
.nodeset v(xnet.prp1)=0.1 v(xnet.prp2)=0.1 v(xnet.prn1)=0.1 v(xnet.prn2)=0.1

.control
op
let source_v = v(SHV)
if source_v > 0.6 and source_v < 1.3
  let gate_pa = abs(i(VPG)) * 1e12
  let net_pa = abs(i(VPR)) * 1e12
  let leak_pa = gate_pa + net_pa
  let lv_gate_pa = abs(i(VPL)) * 1e12
  echo "leak_pa = $&leak_pa"
  echo "gate_pa = $&gate_pa"
  echo "net_pa = $&net_pa"
  echo "lv_gate_pa = $&lv_gate_pa"
  echo "source_v = $&source_v"
else
  echo "leakage: input device not in its operating region"
end
.endc
.end
