*------------------------------------------------------------------------------
* normal.inc  normal mode, solved from a power-up in the settle state
*------------------------------------------------------------------------------
* benches/inc/settle_op.ctl first powers the macro up from 0 V with SETTLE
* asserted (settle = 1), as a reset leaves it, copies the levels reached into
* the nodesets, clears settle and solves the operating point from there with
* no transient fallback. The deck's supply is benches/inc/supply_ramp.inc:
* its DC value is {vdd} and its ramp is seen by the transient alone. A
* summing node is then where its pseudo-resistor balances the leakage of
* its settle switch and diode, which the deck prints as settle_mv.
*
* At 0 C the pseudo-resistors conduct tens of fS and the input devices' gate
* currents carry rounding noise near 2e-18 A, so Newton's last steps on XP
* and XN stay near 0.3 mV. settle_op.ctl sets vntol to 0.5 mV and abstol to
* 100 pA for that solve so that it can end there.

.param settle = 1
.param ns_xp = 0.2    ns_xn = 0.2    ns_fbp = 0.2   ns_fbn = 0.2
.param ns_outp = 0.5  ns_outn = 0.5  ns_d1 = 0.45   ns_d2 = 0.45
.param ns_tail = 0.85 ns_vcmfb = 0.7 ns_pg = 0.8    ns_ng = 0.35

REN0   EN0    0      1k
REN1   EN1    0      1k
REN2   EN2    0      1k
REN3   EN3    0      1k
* SETTLE follows the supply through the power-up
EEN4   EN4S   0      VSUP   0   {settle}
REN4   EN4S   EN4    1k

.nodeset v(xdut.xp)={ns_xp} v(xdut.xn)={ns_xn} v(xdut.fbp)={ns_fbp} v(xdut.fbn)={ns_fbn}
+        v(outp)={ns_outp} v(outn)={ns_outn} v(xdut.xota.d1)={ns_d1} v(xdut.xota.d2)={ns_d2}
+        v(xdut.xota.tail)={ns_tail} v(xdut.vcmfb)={ns_vcmfb}
+        v(xdut.xbias.pg)={ns_pg} v(xdut.xbias.ng)={ns_ng}
+        v(xdut.xcap.prp1)={ns_fbp} v(xdut.xcap.prp2)={ns_fbp}
+        v(xdut.xcap.prn1)={ns_fbn} v(xdut.xcap.prn2)={ns_fbn}
.options reltol=1e-4
