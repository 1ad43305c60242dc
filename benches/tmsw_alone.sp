timbre-exg test-mode switches alone, CTP break-before-make
*------------------------------------------------------------------------------
* tmsw_alone.sp  CTP gate overlap with the EN pins driven directly
*------------------------------------------------------------------------------
* EN1 is raised and lowered twice, once with the logic's 2 ns edges and once
* with 100 ns edges. A gate counts as on once its NMOS gate passes 0.3 V or
* its PMOS gate falls 0.3 V below VDD, which is below either threshold.

.options method=gear

* the resistor nodes float while mon_cm is off, which stalls gmin stepping
.nodeset v(xdut.mid)=0.5 v(xdut.res_p)=0.5 v(xdut.res_n)=0.5

*------------------------------------------------------------------------------
* supply and reference
*------------------------------------------------------------------------------
Vsup     vdd      0        {vdd}
Vvcm     vcm      0        {vcm}

*------------------------------------------------------------------------------
* enables, as from tm_ctrl's output cells
*------------------------------------------------------------------------------
* SETTLE released at 1 us, short from 2 to 4 us, inject from 5 to 7 us and
* from 9 to 11 us
Ven4     en4_s    0  PWL(0 {vdd} 1u {vdd} 1.002u 0)
Ven0     en0_s    0  PWL(0 0 2u 0 2.002u {vdd} 4u {vdd} 4.002u 0)
Ven1     en1_s    0  PWL(0 0 5u 0 5.002u {vdd} 7u {vdd} 7.002u 0
+                        9u 0 9.1u {vdd} 11u {vdd} 11.1u 0)
Ven2     en2_s    0        0
Ven3     en3_s    0        0
Ren0     en0_s    en0      1k
Ren1     en1_s    en1      1k
Ren2     en2_s    en2      1k
Ren3     en3_s    en3      1k
Ren4     en4_s    en4      1k

*------------------------------------------------------------------------------
* switches under test
*------------------------------------------------------------------------------
Xdut  vdd 0 inp inn vcm tstep ctp ctn outp outn atest ib_test en0 en1 en2 en3 en4
+     settle tmsw

*------------------------------------------------------------------------------
* loads as in the macro
*------------------------------------------------------------------------------
* electrodes at 20 mV of offset through 51k, Cin on the pins
Velp     elp      0        {vcm+0.02}
Veln     eln      0        {vcm-0.02}
Relp     elp      inp      51k
Reln     eln      inn      51k
Cinp     inp      0        40p
Cinn     inn      0        40p

* tester step at the top of its rest band, Ctest on CTP and CTN
Vtstep   tstep_s  0        {vcm+0.025}
Rtstep   tstep_s  tstep    1k
Cctp     ctp      0        1.6p
Cctn     ctn      0        1.6p

* the capacitor network's two settle switches, XP and FBP near 0.1 V
Vfb      fb       0        0.1
XSWP     fb       settle   fb       0    sg13_hv_nmos w=0.3u l=4.5u ng=1
XSWN     fb       settle   fb       0    sg13_hv_nmos w=0.3u l=4.5u ng=1

* OTA outputs at rest, tester on ATEST, bias sink on IB_TEST
Voutp    outp_s   0        0.5
Voutn    outn_s   0        0.5
Routp    outp_s   outp     10k
Routn    outn_s   outn     10k
Vhold    hold     0        0.6
Rhold    hold     atest    1k
Iib      ib_test  0        1u

*------------------------------------------------------------------------------
* observers
*------------------------------------------------------------------------------
Btstep   tstep_gate 0  V = (v(xdut.tstep_on) > 0.3) || (v(xdut.tstep_on_b) < v(vdd)-0.3) ? 1 : 0
Bvcm     vcm_gate   0  V = (v(xdut.vcm_on) > 0.3) || (v(xdut.vcm_on_b) < v(vdd)-0.3) ? 1 : 0
Bboth    both_on    0  V = v(tstep_gate) * v(vcm_gate)

.tran 1n 12u

*------------------------------------------------------------------------------
* overlap and gaps
*------------------------------------------------------------------------------
.meas tran overlap          integ v(both_on) from=0 to=12u
.meas tran overlap_ns       param='overlap * 1e9'

.meas tran t_vcm_off_fast   when v(vcm_gate)=0.5   fall=1
.meas tran t_tstep_on_fast  when v(tstep_gate)=0.5 rise=1
.meas tran t_tstep_off_fast when v(tstep_gate)=0.5 fall=1
.meas tran t_vcm_on_fast    when v(vcm_gate)=0.5   rise=1
.meas tran t_vcm_off_slow   when v(vcm_gate)=0.5   fall=2
.meas tran t_tstep_on_slow  when v(tstep_gate)=0.5 rise=2
.meas tran t_tstep_off_slow when v(tstep_gate)=0.5 fall=2
.meas tran t_vcm_on_slow    when v(vcm_gate)=0.5   rise=2

.meas tran gap_on_ns        param='(t_tstep_on_fast - t_vcm_off_fast) * 1e9'
.meas tran gap_off_ns       param='(t_vcm_on_fast - t_tstep_off_fast) * 1e9'
.meas tran gap_on_slow_ns   param='(t_tstep_on_slow - t_vcm_off_slow) * 1e9'
.meas tran gap_off_slow_ns  param='(t_vcm_on_slow - t_tstep_off_slow) * 1e9'

* CTP settled onto TSTEP while injecting, so both gates did switch
.meas tran ctp_inject       find v(ctp) at=6.9u
.meas tran vcm_inject       find v(vcm) at=6.9u
.meas tran ctp_inject_mv    param='(ctp_inject - vcm_inject) * 1e3'

.end
