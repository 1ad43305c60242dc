*------------------------------------------------------------------------------
* correlate.inc  products for a gain fitted by correlation
*------------------------------------------------------------------------------
* The deck sets f_corr and drives OUTD (the differential output) and IND
* (the differential electrode signal without its DC part).

BOS    OS      0  v = v(outd) * sin(2 * pi * {f_corr} * time)
BOC    OC      0  v = v(outd) * cos(2 * pi * {f_corr} * time)
BIS    IS      0  v = v(ind) * sin(2 * pi * {f_corr} * time)
BIC    IC      0  v = v(ind) * cos(2 * pi * {f_corr} * time)
