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
* network's own bench). Writes inoise.dat for the model's fit.

.param cpar = 0

VSUPPLY VDD   0      {vdd}
VREF   VCM    0      {vcm}

Xbias  VDD 0 IB_OTA IB_CMFB IB_TEST IB_CH2A IB_CH2B 0             bias
Xota   VDD 0 XP XN OUTP OUTN FBP FBN VCMFB VPU IB_OTA             ota
Xcmfb  VDD 0 OUTP OUTN VCM VCMFB VPU IB_CMFB                      cmfb
VTEST  IB_TEST VDD 0

* noiseless network, side P then side N
CINP   INP    XP     40p
CFBP   OUTP   XP     400f
CTP    VCM    XP     1.6p
RPRP   FBP    XP     1e15 noisy=0
CINN   INN    XN     40p
CFBN   OUTN   XN     400f
CTN    VCM    XN     1.6p
RPRN   FBN    XN     1e15 noisy=0
CPARP  XP     0      {cpar}
CPARN  XN     0      {cpar}

* inputs and ADC load
VSIGP  INP    VCM    dc 0 ac 0.5
VSIGN  INN    VCM    dc 0 ac 0.5 180
XADCP  OUTP   0      cap_cmim w=36.5u l=36.5u
XADCN  OUTN   0      cap_cmim w=36.5u l=36.5u

.nodeset v(xp)=0.1 v(xn)=0.1 v(fbp)=0.1 v(fbn)=0.1 v(outp)={vcm} v(outn)={vcm}

.options method=gear reltol=1e-4

.control
op
let settle_mv = 1000 * max(abs(v(xp) - v(fbp)), abs(v(xn) - v(fbn)))
echo "settle_mv = $&settle_mv"
noise v(outp,outn) VSIGP dec 40 0.1 100k
setplot noise1
wrdata inoise.dat inoise_spectrum
let at_1hz = inoise_spectrum[0]
.endc
.end
