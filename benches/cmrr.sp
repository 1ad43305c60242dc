timbre-exg common-mode rejection at 50 Hz
*------------------------------------------------------------------------------
* cmrr.sp  CMRR at 50 Hz with a fixed 0.05 % Cin imbalance
*------------------------------------------------------------------------------
* The imbalance is 20 fF (0.05 % of Cin) added beside the INP side's Cin,
* reaching the summing node by its flattened name. Mismatch samples come
* from the kit's mismatch models.

.include $ROOT/benches/inc/frontend.inc

* normal mode, logic outputs low
REN0   EN0    0      1k
REN1   EN1    0      1k
REN2   EN2    0      1k
REN3   EN3    0      1k
REN4   EN4    0      1k
VTSTEP TSTEP  0      {vcm}

* fixed Cin imbalance
CIMB   INP    xdut.xp 20f

* electrode sources for DM; the body source (VBODY) carries the CM
VSIGP  ELP     BODY   dc 0 ac 0.5
VSIGN  ELN     BODY   dc 0 ac 0.5 180

VSUPPLY VSUP  0      {vdd}

.options method=gear

.control
op
ac lin 1 50 50
let adm = mag(v(outp) - v(outn))
alter @vsigp[acmag] = 0
alter @vsign[acmag] = 0
alter @vbody[acmag] = 1
ac lin 1 50 50
let acm = mag(v(outp) - v(outn))
let cmrr = db(ac1.adm / acm)
let cmrr_db = cmrr
echo "cmrr_db = $&cmrr_db"
.endc
.end
