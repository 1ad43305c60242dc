settle_sw: on-resistance of the settle switch
*------------------------------------------------------------------------------
* settle_sw.sp  the figure quoted in ip/capnet_gen.tcl for the settle switch
*------------------------------------------------------------------------------
* One sg13_hv_nmos of 0.3/4.5 um, gate at {vdd}, the feedback side at 0.15 V
* and the summing side 10 mV above it. No row judges the figure.

VG    G     0     dc {vdd}
VF    F     0     dc 0.15
VX    X     0     dc 0.16
XSW   X     G     F     0     sg13_hv_nmos w=0.3u l=4.5u  ng=1

.control
op
let ron_kohm = -0.01 / i(VX) / 1000
echo "ron_kohm = $&ron_kohm"
.endc
.end
