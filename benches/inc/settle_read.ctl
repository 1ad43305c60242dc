*------------------------------------------------------------------------------
* settle_read.ctl  summing nodes at tsettle, while SETTLE holds them
*------------------------------------------------------------------------------
let settle_dxp = abs(v(xdut.xp) - v(xdut.fbp))
let settle_dxn = abs(v(xdut.xn) - v(xdut.fbn))
meas tran settle_dxp_at find settle_dxp at=tsettle
meas tran settle_dxn_at find settle_dxn at=tsettle
let settle_mv = 1000 * max(settle_dxp_at, settle_dxn_at)
echo "settle_mv = $&settle_mv"
