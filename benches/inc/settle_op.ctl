*------------------------------------------------------------------------------
* settle_op.ctl  power-up in the settle state, then normal mode
*------------------------------------------------------------------------------
* The settle state is reached by a transient from every node at 0 V, the
* supply ramping over 1 ms in 100 PWL steps and SETTLE following it, as a
* reset at power-up leaves the macro. A DC solve of the settle state failed
* outright at slow NMOS, fast PMOS, 1.08 V, 0 C with fast passives.

* power-up, 2 ms of settle state after the ramp; the 1 us step of the tran
* line makes the first time point 0.1 us, as a 1 us first point failed in
* one mismatch sample at tt
tran 1u 3m 0 2u uic
let last = length(time) - 1
let ns_xp = v(xdut.fbp)[last]
let ns_xn = v(xdut.fbn)[last]
let ns_fbp = v(xdut.fbp)[last]
let ns_fbn = v(xdut.fbn)[last]
let ns_outp = v(outp)[last]
let ns_outn = v(outn)[last]
let ns_d1 = v(xdut.xota.d1)[last]
let ns_d2 = v(xdut.xota.d2)[last]
let ns_tail = v(xdut.xota.tail)[last]
let ns_vcmfb = v(xdut.vcmfb)[last]
let ns_pg = v(xdut.xbias.pg)[last]
let ns_ng = v(xdut.xbias.ng)[last]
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
alterparam ns_pg = $&ns_pg
alterparam ns_ng = $&ns_ng
alterparam settle = 0
reset

* A failed solve must stop the bench, not fall back to a transient.
optran 1 1 1 0 1 0
option vntol=5e-4 abstol=1e-10 itl1=1000
op

let settle_mv = 1000 * max(abs(v(xdut.xp) - v(xdut.fbp)), abs(v(xdut.xn) - v(xdut.fbn)))
echo "settle_mv = $&settle_mv"
