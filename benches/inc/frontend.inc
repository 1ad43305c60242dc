*------------------------------------------------------------------------------
* frontend.inc  supply, electrodes, ADC load around the macro
*------------------------------------------------------------------------------
* The deck drives ELP and ELN (the electrode sources, referred to BODY), the
* EN0 to EN4 lines, TSTEP, and the supply node VSUP.

.include $ROOT/ip/timbre_afe.spice

* supply and references
RSUP   VSUP   VDD    1
CDEC   VDD    0      100n
VREF   VCMS   0      {vcm}
RVCM   VCMS   VCM    1k
VBODY  BODY   0      dc {vcm} ac 0

* electrode models, noiseless: 51 kOhm in parallel with 47 nF a side
RELP   ELP     INP    51k noisy=0
CELP   ELP     INP    47n
RELN   ELN     INN    51k noisy=0
CELN   ELN     INN    47n

* ADC sampling capacitors, 2 pF a side
XADCP  OUTP   0      cap_cmim w=36.5u l=36.5u
XADCN  OUTN   0      cap_cmim w=36.5u l=36.5u

* tester on ATEST: 10 MOhm, 10 pF
RATE   ATEST  0      10meg
CATE   ATEST  0      10p

XDUT   VDD 0 INP INN OUTP OUTN VCM TSTEP ATEST EN0 EN1 EN2 EN3 EN4 timbre_afe
