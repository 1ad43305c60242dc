*------------------------------------------------------------------------------
* release.inc  normal mode after a reset, logic outputs driven
*------------------------------------------------------------------------------
* SETTLE is asserted from the operating point, as RST_N leaves it, and falls
* at 1 ms with a 2 ns edge; the other enables stay low. At ss_cold the
* operating point is found only by ngspice's transient fallback, since the
* pseudo-resistors' midpoints are held by femtosiemens, and it can leave a
* summing node hundreds of millivolts off; 1 ms is over 20 time constants
* of the settle switch there (settle_mv reads what is left).

REN0   EN0    0      1k
REN1   EN1    0      1k
REN2   EN2    0      1k
REN3   EN3    0      1k
VEN4   EN4S   0      pwl(0 {vdd} 1m {vdd} 1.000002m 0)
REN4   EN4S   EN4    1k
