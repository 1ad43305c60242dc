leakage: summing-node DC current at rest
*------------------------------------------------------------------------------
* leakage.sp  summing-node DC current at rest
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* supplies and rest levels
*------------------------------------------------------------------------------
VDD   VDD   0     dc {vdd}
VSUM  SUM   0     dc 0.2
VFB   FBP   0     dc 0.2
VDRN  DRN   0     dc 0.5

*------------------------------------------------------------------------------
* summing node
*------------------------------------------------------------------------------
* Each branch reaches SUM through its own 0 V probe.
VPG   SUM   GHV   dc 0
VPR   SUM   XP    dc 0

* OTA input device, n-well on its source
IHV   VDD   SHV   dc 6u
XHV   DRN   GHV   SHV   SHV   sg13_hv_pmos w=800u l=4u ng=80

* side P of the network: the string to FBP and the top plates
XNET  INP INN XP XN OUTP OUTN FBP FBN CTP CTN 0 capnet
VINP  INP   0     dc {vcm}
VOUT  OUTP  0     dc {vcm}
VTSP  CTP   0     dc {vcm}
VXN   XN    0     dc 0.2
VFBN  FBN   0     dc 0.2
VINN  INN   0     dc {vcm}
VOUN  OUTN  0     dc {vcm}
VTSN  CTN   0     dc {vcm}

*------------------------------------------------------------------------------
* thin-oxide contrast
*------------------------------------------------------------------------------
VPL   GLV   0     dc 0.2
ILV   VDD   SLV   dc 6u
XLV   DRN   GLV   SLV   SLV   sg13_lv_pmos w=400u l=4u ng=40

.options method=gear

* The string's nodes conduct only femtoamperes, and the operating point does
* not converge on them at ss_cold. The bench starts them at rest and steps
* the circuit in time instead, reading the currents once the sources settle.
.ic v(SHV)=0.9 v(SLV)=0.8
.ic v(XNET.XPRP.M1)=0.2 v(XNET.XPRP.M2)=0.2 v(XNET.XPRP.M3)=0.2 v(XNET.XPRP.M4)=0.2 v(XNET.XPRP.M5)=0.2
+ v(XNET.XPRP.M6)=0.2 v(XNET.XPRP.N1)=0.2 v(XNET.XPRP.N2)=0.2 v(XNET.XPRP.N3)=0.2 v(XNET.XPRP.N4)=0.2 v(XNET.XPRP.N5)=0.2

.control
tran 10u 2m uic
let last = length(time) - 1
let source_v = v(SHV)[last]
let rest_v = v(XNET.XPRP.M1)[last]

* The string's share is read at the device on XP (channel, junction and gate
* currents summed as magnitudes), because the probe VPR also carries the MIM
* model's numerical residue of about 0.5 pA, which is no device current.
let channel = @n.xnet.xprp.xa1.nsg13_lv_pmos[ids]
let junction = @n.xnet.xprp.xa1.nsg13_lv_pmos[isb]
let tunnel = @n.xnet.xprp.xa1.nsg13_lv_pmos[igs]
if source_v > 0.6 and source_v < 1.2 and abs(rest_v - 0.2) < 0.1
  let gate_pa = abs(i(VPG)[last]) * 1e12
  let pr_pa = (abs(channel) + abs(junction) + abs(tunnel)) * 1e12
  let leak_pa = gate_pa + pr_pa
  let mim_residue_pa = abs(i(VPR)[last]) * 1e12
  let lv_gate_pa = abs(i(VPL)[last]) * 1e12
  echo "leak_pa = $&leak_pa"
  echo "gate_pa = $&gate_pa"
  echo "pr_pa = $&pr_pa"
  echo "lv_gate_pa = $&lv_gate_pa"
  echo "mim_residue_pa = $&mim_residue_pa"
  echo "source_v = $&source_v"
  echo "rest_v = $&rest_v"
else
  echo "leakage: operating point not settled"
end
.endc
.end
