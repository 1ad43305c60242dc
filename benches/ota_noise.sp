timbre-exg OTA input noise with a noiseless feedback network
*------------------------------------------------------------------------------
* ota_noise.sp  OTA's noise referred to the channel input, capacitive scaling
*------------------------------------------------------------------------------
* The reference, the OTA and the CMFB in the macro's wiring, closed by a
* noiseless network of the drawn values: Cin 40 pF, Cfb 400 fF and Ctest
* 1.6 pF a side, ideal, and 1000 TOhm (noisy=0) from each feedback node to its
* summing node for the DC level. The OTA and its bias are then the only
* sources, and the noise referred to the electrodes is the OTA's own input
* noise times (Cin + Cfb + Ctest + Cp) / Cin, Cp being the pair's gate
* capacitance, and cpar the wiring and plate capacitance from each summing
* node to ground (the channel model's bench sets it from the capacitor
* network's own bench). The operating point is solved from nodesets taken
* at the end of a power-up transient. Writes inoise.dat for the model's fit.

.param cpar = 0

* supply, ramped in the power-up transient, {vdd} for the solves
.include $ROOT/benches/inc/supply_ramp.inc
XSUPPLY VDD   0      supply_ramp tramp=1m level={vdd}
VREF   VCM    0      {vcm}

Xbias  VDD 0 IB_OTA IB_CMFB IB_TEST IB_CH2A IB_CH2B 0             bias
Xota   VDD 0 XP XN OUTP OUTN FBP FBN VCMFB VPU IB_OTA             ota
Xcmfb  VDD 0 OUTP OUTN VCM VCMFB VPU IB_CMFB                      cmfb
VTEST  IB_TEST VDD 0

* noiseless network, side P then side N
CINP   INP    XP     40p
CFBP   OUTP   XP     400f
CTP    VCM    XP     1.6p
RPRP   FBP    XP     {rpr_ohm} noisy=0
CINN   INN    XN     40p
CFBN   OUTN   XN     400f
CTN    VCM    XN     1.6p
RPRN   FBN    XN     {rpr_ohm} noisy=0
CPARP  XP     0      {cpar}
CPARN  XN     0      {cpar}

* inputs and ADC load
VSIGP  INP    VCM    dc 0 ac 0.5
VSIGN  INN    VCM    dc 0 ac 0.5 180
XADCP  OUTP   0      cap_cmim w=36.5u l=36.5u
XADCN  OUTN   0      cap_cmim w=36.5u l=36.5u

* nodesets, written from the end of the power-up transient
.param ns_xp = 0.1    ns_xn = 0.1    ns_fbp = 0.1   ns_fbn = 0.1
.param ns_outp = 0.5  ns_outn = 0.5  ns_d1 = 0.45   ns_d2 = 0.45
.param ns_tail = 0.85 ns_vcmfb = 0.7
.nodeset v(xp)={ns_xp} v(xn)={ns_xn} v(fbp)={ns_fbp} v(fbn)={ns_fbn}
+        v(outp)={ns_outp} v(outn)={ns_outn} v(xota.d1)={ns_d1} v(xota.d2)={ns_d2}
+        v(xota.tail)={ns_tail} v(vcmfb)={ns_vcmfb}

.param rpr_ohm = 1e6
.options method=gear reltol=1e-4

.control
* power-up from 0 V with the summing nodes tied to their feedback nodes
* through 1 MOhm, as the settle state does; hanging on 1000 TOhm the
* power-up took 126,094 time points and 11 min of CPU at ss_cold
tran 10u 3m uic
let last = length(time) - 1
let ns_xp = v(fbp)[last]
let ns_xn = v(fbn)[last]
let ns_fbp = v(fbp)[last]
let ns_fbn = v(fbn)[last]
let ns_outp = v(outp)[last]
let ns_outn = v(outn)[last]
let ns_d1 = v(xota.d1)[last]
let ns_d2 = v(xota.d2)[last]
let ns_tail = v(xota.tail)[last]
let ns_vcmfb = v(vcmfb)[last]
alterparam ns_xp = $&ns_xp
alterparam ns_xn = $&ns_xn
alterparam ns_fbp = $&ns_fbp
alterparam ns_fbn = $&ns_fbn
alterparam ns_outp = $&ns_outp
alterparam ns_outn = $&ns_outn
alterparam ns_d1 = $&ns_d1
alterparam ns_d2 = $&ns_d2
alterparam ns_tail = $&ns_tail
alterparam ns_vcmfb = $&ns_vcmfb
alterparam rpr_ohm = 1e15
reset

* A failed solve must stop the bench, not fall back to a transient.
optran 1 1 1 0 1 0
op
let settle_mv = 1000 * max(abs(v(xp) - v(fbp)), abs(v(xn) - v(fbn)))
echo "settle_mv = $&settle_mv"
noise v(outp,outn) VSIGP dec 40 0.1 100k
setplot noise1
wrdata inoise.dat inoise_spectrum
let at_1hz = inoise_spectrum[0]
.endc
.end
