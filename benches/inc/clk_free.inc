*------------------------------------------------------------------------------
* clk_free.inc  free-running CLK as a digital source
*------------------------------------------------------------------------------
* CLK runs at 1/t_period with its first rising edge at t_clk, both set by
* the deck, and stays low before. It enters the logic as a digital signal:
* an analog pulse made every edge a pair of breakpoints 5 ns apart, and the
* time step had to grow back from a fraction of a nanosecond twice a period
* (317 s of CPU for the inject bench at tt, 42 s with this source). The
* logic sees its rising edges 2 ns after t_clk + k t_period, as it saw the
* analog pulse's.
*
* The analog steps now pass over CLK edges. Where an edge changes an
* enable inside a long step, d_cosim cuts the step back to that edge, and
* where the shorter step then failed to converge, time went back past an
* edge that the logic had already taken ("time reversal in Icarus Shim
* VPI", shortmode at ss_cold). The deck therefore places a clk_guard for
* every change of RST_N or a test pin: a pair of breakpoints 5 ns apart at
* each edge that moves the enables (edges 3, 4 and 1028 after the change),
* so that those edges fall on short steps, as the analog pulse's did.

.param logic_delay = 1n

* oscillator
VCLKCTL CLKCTL 0  1
.model clk_osc  d_osc(cntl_array=[0 1] freq_array=[{1 / t_period} {1 / t_period}]
+                     duty_cycle=0.5 rise_delay=1n fall_delay=1n
+                     init_phase={360 * (0.5 - t_clk / t_period - floor(0.5 - t_clk / t_period))})
ACLKOSC CLKCTL  DCLKRUN  clk_osc

* gate, opened a quarter period before the first edge
VCLKEN  CLKEN   0  pwl(0 0 {t_clk - t_period / 4} 0 {t_clk - t_period / 4 + 5n} {vdd})
ACLKEN  [CLKEN] [DCLKEN] tm_rx
.model clk_gate d_and(rise_delay=1n fall_delay=1n)
ACLKGATE [DCLKRUN DCLKEN] DCLK clk_gate

* rising edge n after time t, the first being n = 1
.func clk_after(t, n) {t_clk + (max(0, ceil((t - t_clk) / t_period)) + n - 1) * t_period}

.subckt clk_guard REF params: t_change=0
VGUARD GUARD REF pwl(0 0
+                    {clk_after(t_change, 3) - 1n}    0 {clk_after(t_change, 3) + 4n}    1
+                    {clk_after(t_change, 4) - 1n}    1 {clk_after(t_change, 4) + 4n}    0
+                    {clk_after(t_change, 1028) - 1n} 0 {clk_after(t_change, 1028) + 4n} 1)
RGUARD GUARD REF 1meg
.ends clk_guard
