*------------------------------------------------------------------------------
* correlate.ctl  gain over corr_from to corr_to
*------------------------------------------------------------------------------
* The window must hold whole periods of f_corr and of any interference.

meas tran os integ v(os) from=$&corr_from to=$&corr_to
meas tran oc integ v(oc) from=$&corr_from to=$&corr_to
meas tran is integ v(is) from=$&corr_from to=$&corr_to
meas tran ic integ v(ic) from=$&corr_from to=$&corr_to
let corr_gain = sqrt(os^2 + oc^2) / sqrt(is^2 + ic^2)
