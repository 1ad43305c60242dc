timbre-exg supply current
*------------------------------------------------------------------------------
* supply.sp  whole-macro supply current in normal mode
*------------------------------------------------------------------------------
* Idle current is read from a transient, because a failed operating point
* turns silently into a transient one. The average is taken from 2 ms to 4 ms.

.include $ROOT/benches/inc/frontend.inc

* normal mode, logic outputs low
REN0   EN0    0      1k
REN1   EN1    0      1k
REN2   EN2    0      1k
REN3   EN3    0      1k
REN4   EN4    0      1k
VTSTEP TSTEP  0      {vcm}

VSIGP  ELP     BODY   dc 0
VSIGN  ELN     BODY   dc 0

VSUPPLY VSUP  0      {vdd}

.options method=gear

.control
tran 20u 4m
meas tran isup avg i(vsupply) from=2m to=4m
let idd = -isup * 1e6
echo "idd_ua = $&idd"
.endc
.end
