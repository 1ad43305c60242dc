*------------------------------------------------------------------------------
* release.inc  normal mode after a reset, logic outputs driven
*------------------------------------------------------------------------------
* SETTLE is asserted from the operating point, as RST_N leaves it, and falls
* at 100 us with a 2 ns edge; the other enables stay low.

REN0   EN0    0      1k
REN1   EN1    0      1k
REN2   EN2    0      1k
REN3   EN3    0      1k
VEN4   EN4S   0      pwl(0 {vdd} 100u {vdd} 100.002u 0)
REN4   EN4S   EN4    1k
