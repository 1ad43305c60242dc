*------------------------------------------------------------------------------
* reset_op.inc  nodesets at the state that a reset holds
*------------------------------------------------------------------------------
* For the benches that solve an operating point with RST_N low or with
* SETTLE driven high (release.inc). The pseudo-resistors' midpoints are held
* by nothing else there. The benches that start from 0 V with uic (ecg,
* recover) leave this file out: in ecg the nodesets stopped the run at its
* first time point.

.nodeset v(xdut.xp)=0.095  v(xdut.xn)=0.095  v(xdut.fbp)=0.095  v(xdut.fbn)=0.095
+        v(outp)={vcm}     v(outn)={vcm}     v(xdut.xota.d1)=0.45 v(xdut.xota.d2)=0.45
+        v(xdut.xota.tail)={vdd - 0.47}      v(xdut.vcmfb)={vdd - 0.4}
+        v(xdut.xbias.pg)={vdd - 0.28}       v(xdut.xbias.ng)=0.36
+        v(xdut.xcap.prp1)=0.095 v(xdut.xcap.prp2)=0.095
+        v(xdut.xcap.prn1)=0.095 v(xdut.xcap.prn2)=0.095
