*------------------------------------------------------------------------------
* logic.inc  tm_ctrl through d_cosim, pins with real edges
*------------------------------------------------------------------------------
* The deck drives RST_S, SHORT_S, INJ_S and MON_S. Each pin is fed through
* 1 kOhm into 100 fF. The deck also brings the logic's clock DCLK, from an
* analog CLK_S through benches/inc/clk_pin.inc or from a digital oscillator
* through benches/inc/clk_free.inc, and each of those sets logic_delay, the
* time from an input edge to the outputs that it changes. EN0 to EN4 leave
* through dac_bridge with 2 ns edges into the switch drivers of tmsw.

RRST   RST_S   RST_N    1k
CRST   RST_N   0        100f
RSHORT SHORT_S TM_SHORT 1k
CSHORT TM_SHORT 0       100f
RINJ   INJ_S   TM_INJ   1k
CINJ   TM_INJ  0        100f
RMON   MON_S   TM_MON   1k
CMON   TM_MON  0        100f

* One threshold at VDD/2: separate low and high levels let the bridge pass X
* between them, which Icarus counts as two CLK edges.
*
* ngspice solves the operating point before the co-simulation has run, while
* d_cosim holds every output low. EN4 therefore leaves the co-simulation
* inverted (rtl/tm_ctrl_cosim.sv) and its bridge maps a low to VDD, so the
* operating point is the reset state, SETTLE asserted and the summing nodes
* held. With SETTLE open there, only femtosiemens held the summing nodes and
* Newton often failed.
.model tm_rx    adc_bridge in_low={vdd/2} in_high={vdd/2}
.model tm_tx    dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n
.model tm_tx_n  dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=2n t_fall=2n
.model tm_logic d_cosim simulation="ivlng" delay={logic_delay} sim_args=["$ROOT/build/tm_ctrl_cosim.vvp"]

ATMRX  [TM_MON TM_INJ TM_SHORT RST_N]     [DMON DINJ DSHORT DRST]      tm_rx
ATMCTL [DMON DINJ DSHORT DRST DCLK]       [DEN4N DEN3 DEN2 DEN1 DEN0]  tm_logic
ATMTX  [DEN3 DEN2 DEN1 DEN0]              [EN3 EN2 EN1 EN0]            tm_tx
ATMTXN [DEN4N]                            [EN4]                        tm_tx_n
