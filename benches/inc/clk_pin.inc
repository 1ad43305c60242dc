*------------------------------------------------------------------------------
* clk_pin.inc  CLK from the deck's analog CLK_S
*------------------------------------------------------------------------------
* For a few edges written out in CLK_S. The pin is fed through 1 kOhm into
* 100 fF and reaches the logic through the pins' adc_bridge (logic.inc).
* The logic's outputs follow an edge by d_cosim's default 1 ns.

.param logic_delay = 1n

RCLK   CLK_S   CLK      1k
CCLK   CLK     0        100f
ATMCLK [CLK]   [DCLK]   tm_rx
