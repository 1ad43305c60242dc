*------------------------------------------------------------------------------
* logic.inc  tm_ctrl through d_cosim, pins with real edges
*------------------------------------------------------------------------------
* The deck drives CLK_S, RST_S, SHORT_S, INJ_S and MON_S. Each pin is fed
* through 1 kOhm into 100 fF. EN0 to EN4 leave through dac_bridge with 2 ns
* edges into the switch drivers of tmsw.

RCLK   CLK_S   CLK      1k
CCLK   CLK     0        100f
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
.model tm_rx    adc_bridge in_low={vdd/2} in_high={vdd/2}
.model tm_tx    dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n
.model tm_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/tm_ctrl_cosim.vvp"]

ATMRX  [TM_MON TM_INJ TM_SHORT RST_N CLK] [DMON DINJ DSHORT DRST DCLK] tm_rx
ATMCTL [DMON DINJ DSHORT DRST DCLK]       [DLOG4 DEN3 DEN2 DEN1 DEN0]  tm_logic
ATMTX  [DEN4 DEN3 DEN2 DEN1 DEN0]         [EN4 EN3 EN2 EN1 EN0]        tm_tx

* operating point
* ngspice solves the operating point before the co-simulation has run, so
* every EN would start low and SETTLE open, with only femtosiemens holding
* the summing nodes; Newton then often failed, and the transient fallback
* could leave a run railed. The gate repeats the logic's asynchronous set of
* SETTLE by RST_N low, so the operating point is the one that a reset holds;
* with RST_N high it passes EN4 unchanged.
.model tm_or    d_or rise_delay=1n fall_delay=1n
ASETOP [DLOG4 ~DRST]                      DEN4                         tm_or

