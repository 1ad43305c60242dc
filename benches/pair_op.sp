pair_op: one input-pair device at its operating point
*------------------------------------------------------------------------------
* pair_op.sp  the figures that sized the OTA's input pair
*------------------------------------------------------------------------------
* One sg13_hv_pmos of 800/4 um (80 fingers) at 6 uA, its n-well on its
* source, gate at the summing node's rest level, drain at the first-stage
* output's level. Prints VSG, gm, the PSP model's input-referred flicker
* density at 1 kHz (sqrtsff), the gate capacitance and the gate current.
* No row judges these; ip/ota.spice quotes them.

VDD   VDD   0     dc {vdd}
VG    G     0     dc 0.2
VD    D     0     dc 0.35
IT    VDD   S     dc 6u
XM1   D     G     S     S     sg13_hv_pmos w=800u l=4u ng=80

.options method=gear

.control
op
let vsg_v = v(S) - v(G)
let gm_us = @n.xm1.nsg13_hv_pmos[gm] * 1e6
let sqrtsff_nv = @n.xm1.nsg13_hv_pmos[sqrtsff] * 1e9
let cgg_pf = @n.xm1.nsg13_hv_pmos[cgg] * 1e12
let ig_pa = abs(i(VG)) * 1e12
echo "vsg_v = $&vsg_v"
echo "gm_us = $&gm_us"
echo "sqrtsff_nv = $&sqrtsff_nv"
echo "cgg_pf = $&cgg_pf"
echo "ig_pa = $&ig_pa"
.endc
.end
