tmsw test-mode switches driven by tm_ctrl through d_cosim
*------------------------------------------------------------------------------
* tmsw.sp  every test mode through the logic and switches
*------------------------------------------------------------------------------
.options method=gear

* the resistor nodes float while mon_cm is off, which stalls gmin stepping
.nodeset v(xdut.mid)=0.5 v(xdut.res_p)=0.5 v(xdut.res_n)=0.5
.nodeset v(xcm.mid)=0.5  v(xcm.res_p)=0.5  v(xcm.res_n)=0.5
.nodeset v(xsw.mid)=0    v(xsw.res_p)=0    v(xsw.res_n)=0
.nodeset v(cm_atest)=0.5 v(sw_atest)=0

*------------------------------------------------------------------------------
* supply and reference
*------------------------------------------------------------------------------
Vsup     vsup     0        {vdd}
Rsup     vsup     vddi     1
Vvcm     vcm      0        {vcm}

*------------------------------------------------------------------------------
* test pins, reset and clock
*------------------------------------------------------------------------------
* pins change every 10 us, CLK runs a burst of six edges after each change
Vshort   short_s  0  PWL(0 0 10u 0 10.01u {vdd} 20u {vdd} 20.01u 0 40u 0 40.01u {vdd}
+                        50u {vdd} 50.01u 0 70u 0 70.01u {vdd})
Vinj     inj_s    0  PWL(0 0 20u 0 20.01u {vdd} 30u {vdd} 30.01u 0 50u 0 50.01u {vdd}
+                        60u {vdd} 60.01u 0)
Vmon     mon_s    0  PWL(0 0 30u 0 30.01u {vdd} 60u {vdd} 60.01u 0)
Vrst     rst_s    0  PWL(0 0 2u 0 2.01u {vdd} 78u {vdd} 78.01u 0)
Rshort   short_s  tm_short  1k
Rinj     inj_s    tm_inj    1k
Rmon     mon_s    tm_mon    1k
Rrst     rst_s    rst_n     1k
Cshort   tm_short 0         100f
Cinj     tm_inj   0         100f
Cmon     tm_mon   0         100f
Crst     rst_n    0         100f

* PULSE with a pulse count stalls the time step once its pulses end,
* so the bursts are written out as a PWL with the same 5 ns edges
Vclk     clk_s    0  PWL(0 0 3u 0 3.005u {vdd} 3.5u {vdd} 3.505u 0 4u 0 4.005u {vdd} 4.5u {vdd} 4.505u 0 5u 0 5.005u {vdd} 5.5u {vdd} 5.505u 0
+                        6u 0 6.005u {vdd} 6.5u {vdd} 6.505u 0 7u 0 7.005u {vdd} 7.5u {vdd} 7.505u 0 8u 0 8.005u {vdd} 8.5u {vdd} 8.505u 0
+                        11u 0 11.005u {vdd} 11.5u {vdd} 11.505u 0 12u 0 12.005u {vdd} 12.5u {vdd} 12.505u 0 13u 0 13.005u {vdd} 13.5u {vdd} 13.505u 0
+                        14u 0 14.005u {vdd} 14.5u {vdd} 14.505u 0 15u 0 15.005u {vdd} 15.5u {vdd} 15.505u 0 16u 0 16.005u {vdd} 16.5u {vdd} 16.505u 0
+                        21u 0 21.005u {vdd} 21.5u {vdd} 21.505u 0 22u 0 22.005u {vdd} 22.5u {vdd} 22.505u 0 23u 0 23.005u {vdd} 23.5u {vdd} 23.505u 0
+                        24u 0 24.005u {vdd} 24.5u {vdd} 24.505u 0 25u 0 25.005u {vdd} 25.5u {vdd} 25.505u 0 26u 0 26.005u {vdd} 26.5u {vdd} 26.505u 0
+                        31u 0 31.005u {vdd} 31.5u {vdd} 31.505u 0 32u 0 32.005u {vdd} 32.5u {vdd} 32.505u 0 33u 0 33.005u {vdd} 33.5u {vdd} 33.505u 0
+                        34u 0 34.005u {vdd} 34.5u {vdd} 34.505u 0 35u 0 35.005u {vdd} 35.5u {vdd} 35.505u 0 36u 0 36.005u {vdd} 36.5u {vdd} 36.505u 0
+                        41u 0 41.005u {vdd} 41.5u {vdd} 41.505u 0 42u 0 42.005u {vdd} 42.5u {vdd} 42.505u 0 43u 0 43.005u {vdd} 43.5u {vdd} 43.505u 0
+                        44u 0 44.005u {vdd} 44.5u {vdd} 44.505u 0 45u 0 45.005u {vdd} 45.5u {vdd} 45.505u 0 46u 0 46.005u {vdd} 46.5u {vdd} 46.505u 0
+                        51u 0 51.005u {vdd} 51.5u {vdd} 51.505u 0 52u 0 52.005u {vdd} 52.5u {vdd} 52.505u 0 53u 0 53.005u {vdd} 53.5u {vdd} 53.505u 0
+                        54u 0 54.005u {vdd} 54.5u {vdd} 54.505u 0 55u 0 55.005u {vdd} 55.5u {vdd} 55.505u 0 56u 0 56.005u {vdd} 56.5u {vdd} 56.505u 0
+                        61u 0 61.005u {vdd} 61.5u {vdd} 61.505u 0 62u 0 62.005u {vdd} 62.5u {vdd} 62.505u 0 63u 0 63.005u {vdd} 63.5u {vdd} 63.505u 0
+                        64u 0 64.005u {vdd} 64.5u {vdd} 64.505u 0 65u 0 65.005u {vdd} 65.5u {vdd} 65.505u 0 66u 0 66.005u {vdd} 66.5u {vdd} 66.505u 0
+                        71u 0 71.005u {vdd} 71.5u {vdd} 71.505u 0 72u 0 72.005u {vdd} 72.5u {vdd} 72.505u 0 73u 0 73.005u {vdd} 73.5u {vdd} 73.505u 0
+                        74u 0 74.005u {vdd} 74.5u {vdd} 74.505u 0 75u 0 75.005u {vdd} 75.5u {vdd} 75.505u 0 76u 0 76.005u {vdd} 76.5u {vdd} 76.505u 0)
Rclk     clk_s    clk       1k
Cclk     clk      0         100f

*------------------------------------------------------------------------------
* logic
*------------------------------------------------------------------------------
* The receiver threshold is a single level at VDD/2. Separate low and high
* levels make the bridge pass X between them, and Icarus then takes 0 to X
* and X to 1 as two rising edges of CLK.
.model rx     adc_bridge in_low={vdd/2} in_high={vdd/2}
.model tx     dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n
* EN4 leaves the co-simulation inverted (rtl/tm_ctrl_cosim.sv)
.model tx_n   dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=2n t_fall=2n
.model logic  d_cosim simulation="ivlng" sim_args=["$ROOT/build/tm_ctrl_cosim.vvp"]

Arx   [tm_mon tm_inj tm_short rst_n clk]  [d_mon d_inj d_short d_rst d_clk]  rx
Actl  [d_mon d_inj d_short d_rst d_clk]   [d_en4n d_en3 d_en2 d_en1 d_en0]   logic
Atx   [d_en3 d_en2 d_en1 d_en0]           [en3 en2 en1 en0]                  tx
Atxn  [d_en4n]                            [en4]                              tx_n

*------------------------------------------------------------------------------
* switches under test
*------------------------------------------------------------------------------
Xdut  vddi 0 inp inn vcm tstep ctp ctn outp outn atest ib_test en0 en1 en2 en3 en4
+     settle tmsw
* SETTLE's load: the gates of the capacitor network's two settle switches
Csettle  settle   0        2f

* electrodes, 51k each at 100 mV either side of VCM, capacitor left out
Velp     elp      0        {vcm+0.1}
Veln     eln      0        {vcm-0.1}
Relp     elp      inp      51k
Reln     eln      inn      51k

* tester step and Ctest loads
* 1 uA into CTP reads its on-resistance and stops well before the step
Vtstep   tstep    0  PWL(0 {vcm} 28u {vcm} 28.001u {vcm+0.025})
Cctp     ctp      0        1.6p
Cctn     ctn      0        1.6p
Ictp     0        ctp  PWL(0 1u 27.5u 1u 27.51u 0)

Voutp    outp_s   0        0.5
Voutn    outn_s   0        0.5
Routp    outp_s   outp     10k
Routn    outn_s   outn     10k

* ATEST held at 0.6 V through 1k, bias output modelled as a 1 uA sink
Vhold    hold     0        0.6
Rhold    hold     atest    1k
Iib      ib_test  0        1u

*------------------------------------------------------------------------------
* ATEST reading and leakage copy
*------------------------------------------------------------------------------
Vddcm    vddi     vdd_cm   0
Xcm   vdd_cm 0 cm_inp cm_inn vcm vcm cm_ctp cm_ctn cm_outp cm_outn cm_atest vdd_cm
+     en0 en1 en2 en3 en4 cm_settle tmsw
Ccmset   cm_settle 0       2f
Vlkp     cm_inp   0        {vcm-0.3}
Vlkn     cm_inn   0        {vcm+0.3}
Ccmp     cm_ctp   0        1.6p
Ccmn     cm_ctn   0        1.6p
Catest   cm_atest 0        2p
Vcmout   cm_out_s 0        0.5
Rcmoutp  cm_out_s cm_outp  10k
Rcmoutn  cm_out_s cm_outn  10k

*------------------------------------------------------------------------------
* short switch over 0 to 0.6 V
*------------------------------------------------------------------------------
* short held on, VCM swept slowly, 1 uA through each switch
Vswp     vcm_sw   0  PWL(0 0 80u 0.6)
Xsw   vddi 0 sw_inp sw_inn vcm_sw vcm_sw sw_ctp sw_ctn vcm_sw vcm_sw sw_atest sw_ib
+     vddi 0 0 0 0 sw_settle tmsw
Cswset   sw_settle 0       2f
Iswp     0        sw_inp   1u
Iswn     sw_inn   0        1u
Cswp     sw_ctp   0        1.6p
Cswn     sw_ctn   0        1.6p
Csat     sw_atest 0        2p

*------------------------------------------------------------------------------
* observers
*------------------------------------------------------------------------------
* A gate counts as on once its NMOS gate passes 0.3 V or its PMOS gate falls
* 0.3 V below VDD, which is below either threshold.
Bcode    code     0  V = (v(en0) + 2*v(en1) + 4*v(en2) + 8*v(en3)) / v(vddi)
Bctp     ctp_ovl  0  V = ((v(xdut.tstep_on) > 0.3) || (v(xdut.tstep_on_b) < v(vddi)-0.3))
+                     && ((v(xdut.vcm_on) > 0.3) || (v(xdut.vcm_on_b) < v(vddi)-0.3)) ? 1 : 0
Bib      ib_ovl   0  V = ((v(xdut.ib_on) > 0.3) || (v(xdut.ib_on_b) < v(vddi)-0.3))
+                     && (v(xdut.park_on_b) < v(vddi)-0.3) ? 1 : 0
Blag     ctp_lag  0  V = v(tstep) - v(ctp)
Bron     ron_sw   0  V = max(v(sw_inp)-v(vcm_sw), v(vcm_sw)-v(sw_inn)) * 1e-3 / 1u

.tran 10n 80u

*------------------------------------------------------------------------------
* enable codes at rest
*------------------------------------------------------------------------------
.meas tran code_reset          find v(code) at=1.5u
.meas tran code_normal         find v(code) at=9u
.meas tran code_short          find v(code) at=19u
.meas tran code_inject         find v(code) at=27u
.meas tran code_mon_cm         find v(code) at=39u
.meas tran code_mon_cm_short   find v(code) at=49u
.meas tran code_mon_bias       find v(code) at=59u
.meas tran code_normal_again   find v(code) at=69u
.meas tran code_short_again    find v(code) at=77u
.meas tran code_async_reset    find v(code) at=79.5u

*------------------------------------------------------------------------------
* enable edges after each pin change
*------------------------------------------------------------------------------
.meas tran t_short_on       when v(en0)={vdd/2} rise=1 td=10u
.meas tran t_inject_on      when v(en1)={vdd/2} rise=1 td=20u
.meas tran t_inject_off     when v(en1)={vdd/2} fall=1 td=30u
.meas tran t_short_off      when v(en0)={vdd/2} fall=1 td=30u
.meas tran t_mon_cm_on      when v(en2)={vdd/2} rise=1 td=30u
.meas tran t_mon_cm_off     when v(en2)={vdd/2} fall=1 td=50u
.meas tran t_mon_bias_on    when v(en3)={vdd/2} rise=1 td=50u
.meas tran t_mon_bias_off   when v(en3)={vdd/2} fall=1 td=60u
.meas tran t_reset_off      when v(en0)={vdd/2} fall=1 td=78u

.meas tran short_on_ns        param='(t_short_on - 10u) * 1e9'
.meas tran inject_on_ns       param='(t_inject_on - 20u) * 1e9'
.meas tran inject_off_ns      param='(t_inject_off - 30u) * 1e9'
.meas tran short_off_ns       param='(t_short_off - 30u) * 1e9'
.meas tran mon_cm_on_ns       param='(t_mon_cm_on - 30u) * 1e9'
.meas tran mon_cm_off_ns      param='(t_mon_cm_off - 50u) * 1e9'
.meas tran mon_bias_on_ns     param='(t_mon_bias_on - 50u) * 1e9'
.meas tran mon_bias_off_ns    param='(t_mon_bias_off - 60u) * 1e9'
.meas tran reset_off_ns       param='(t_reset_off - 78u) * 1e9'

* rising CLK edges counted from the first one after the pin change
.meas tran short_on_edges     param='floor((t_short_on - 11u) / 1u) + 1'
.meas tran inject_on_edges    param='floor((t_inject_on - 21u) / 1u) + 1'
.meas tran inject_off_edges   param='floor((t_inject_off - 31u) / 1u) + 1'
.meas tran short_off_edges    param='floor((t_short_off - 31u) / 1u) + 1'
.meas tran mon_cm_on_edges    param='floor((t_mon_cm_on - 31u) / 1u) + 1'
.meas tran mon_cm_off_edges   param='floor((t_mon_cm_off - 51u) / 1u) + 1'
.meas tran mon_bias_on_edges  param='floor((t_mon_bias_on - 51u) / 1u) + 1'
.meas tran mon_bias_off_edges param='floor((t_mon_bias_off - 61u) / 1u) + 1'

*------------------------------------------------------------------------------
* break before make
*------------------------------------------------------------------------------
.meas tran ctp_overlap    integ v(ctp_ovl) from=0 to=80u
.meas tran ib_overlap     integ v(ib_ovl)  from=0 to=80u
.meas tran overlap_ns     param='ctp_overlap * 1e9'
.meas tran ib_overlap_ns  param='ib_overlap * 1e9'

.meas tran t_vcm_gate_off    when v(xdut.vcm_on)=0.3            fall=1 td=20u
.meas tran t_tstep_gate_on   when v(xdut.tstep_on_b)={vdd-0.3}  fall=1 td=20u
.meas tran t_tstep_gate_off  when v(xdut.tstep_on)=0.3          fall=1 td=30u
.meas tran t_vcm_gate_on     when v(xdut.vcm_on_b)={vdd-0.3}    fall=1 td=30u
.meas tran ctp_gap_on_ns     param='(t_tstep_gate_on - t_vcm_gate_off) * 1e9'
.meas tran ctp_gap_off_ns    param='(t_vcm_gate_on - t_tstep_gate_off) * 1e9'

*------------------------------------------------------------------------------
* on-resistance and injection step
*------------------------------------------------------------------------------
.meas tran inp_short      find v(inp)  at=19u
.meas tran elp_short      find v(elp)  at=19u
.meas tran vcm_short      find v(vcm)  at=19u
.meas tran ron_short_kohm param='51 * (inp_short - vcm_short) / (elp_short - inp_short)'
.meas tran ron_short_max_kohm max v(ron_sw) from=1u to=80u

.meas tran ctp_short      find v(ctp)   at=19u
.meas tran ctp_tstep      find v(ctp)   at=27.4u
.meas tran tstep_low      find v(tstep) at=27.4u
.meas tran ron_ctp_vcm_kohm   param='(ctp_short - vcm_short) / 1u / 1k'
.meas tran ron_ctp_tstep_kohm param='(ctp_tstep - tstep_low) / 1u / 1k'

.meas tran ctp_before     find v(ctp) at=27.99u
.meas tran ctp_final      find v(ctp) at=29.9u
.meas tran ctp_step_mv    param='(ctp_final - ctp_before) * 1e3'
.meas tran t_ctp_settled  when v(ctp_lag)=25u fall=1 td=28.001u
.meas tran ctp_settle_ns  param='(t_ctp_settled - 28u) * 1e9'

*------------------------------------------------------------------------------
* monitor readings
*------------------------------------------------------------------------------
.meas tran atest_cm_v         find v(cm_atest) at=39u
.meas tran atest_cm_short_v   find v(cm_atest) at=49u
.meas tran arm_atest          find v(atest)    at=39u
.meas tran arm_current        find i(vhold)    at=39u
.meas tran r_arm_kohm         param='(2 * (arm_atest - 0.5) / (-arm_current) - 10k) / 1k'
.meas tran ib_hold            find i(vhold)    at=59u
.meas tran ib_atest_ua        param='-ib_hold * 1e6'
.meas tran ib_idle            find i(vhold)    at=69u
.meas tran ib_atest_off_na    param='-ib_idle * 1e9'
.meas tran ib_test_park_v     find v(ib_test)  at=69u

*------------------------------------------------------------------------------
* leakage and idle current, normal mode, CLK stopped
*------------------------------------------------------------------------------
.meas tran leak_inp           find i(vlkp)  at=69u
.meas tran leak_inn           find i(vlkn)  at=69u
.meas tran idd_cm             find i(vddcm) at=69u
.meas tran inp_leak_pa        param='abs(leak_inp) * 1e12'
.meas tran inn_leak_pa        param='abs(leak_inn) * 1e12'
.meas tran idd_idle_na        param='idd_cm * 1e9'

.end
