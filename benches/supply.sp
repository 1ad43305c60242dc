timbre-exg supply current
*------------------------------------------------------------------------------
* supply.sp  whole-macro supply current in normal mode
*------------------------------------------------------------------------------
* Idle current is read from a transient, because a failed operating point
* turns silently into a transient one. The average is taken from 2 ms to 4 ms.

.include $ROOT/benches/inc/frontend.inc

.include $ROOT/benches/inc/release.inc
.include $ROOT/benches/inc/reset_op.inc
VTSTEP TSTEP  0      {vcm}

VSIGP  ELP     BODY   dc 0
VSIGN  ELN     BODY   dc 0

VSUPPLY VSUP  0      {vdd}

.options method=gear reltol=1e-4

.control
tran 20u 4m
let tsettle = 0.99m
.include $ROOT/benches/inc/settle_read.ctl
meas tran isup avg i(vsupply) from=2m to=4m
let idd = -isup * 1e6
echo "idd_ua = $&idd"
.endc
.end
