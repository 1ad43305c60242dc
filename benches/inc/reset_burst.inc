*------------------------------------------------------------------------------
* reset_burst.inc  RST_N release and six CLK edges
*------------------------------------------------------------------------------
* The deck sets t_release, when RST_N rises, and t_clk, the first rising CLK
* edge; six edges follow at 100 kHz with 5 ns edges, then CLK stays low.

.include $ROOT/benches/inc/clk_pin.inc

VRST   RST_S   0  pwl(0 0 {t_release} 0 {t_release + 5n} {vdd})
VCLK   CLK_S   0  pwl(0 0 {t_clk} 0 {t_clk + 5n} {vdd}
+                     {t_clk + 5u} {vdd} {t_clk + 5.005u} 0 {t_clk + 10u} 0 {t_clk + 10.005u} {vdd}
+                     {t_clk + 15u} {vdd} {t_clk + 15.005u} 0 {t_clk + 20u} 0 {t_clk + 20.005u} {vdd}
+                     {t_clk + 25u} {vdd} {t_clk + 25.005u} 0 {t_clk + 30u} 0 {t_clk + 30.005u} {vdd}
+                     {t_clk + 35u} {vdd} {t_clk + 35.005u} 0 {t_clk + 40u} 0 {t_clk + 40.005u} {vdd}
+                     {t_clk + 45u} {vdd} {t_clk + 45.005u} 0 {t_clk + 50u} 0 {t_clk + 50.005u} {vdd}
+                     {t_clk + 55u} {vdd} {t_clk + 55.005u} 0)
