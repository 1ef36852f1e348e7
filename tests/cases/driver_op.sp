* Operating point of one unit of the main follower and of its mirror output, TAP and VTH at REF
.param vdd=3.3 ref=1.0
Vdd vdd 0 {vdd}
Vtap tap 0 {ref}
Vvth vth 0 {ref}
Ibias ibias 0 2u
Xdut tap vth outp outn ibias vdd 0 vga_driver
.control
op
* one unit of each, every unit of a device at the same bias
let gm_follower = @n.xdut.xfollower_pair.xmf_1.nsg13_hv_pmos[gm]
let gds_follower = @n.xdut.xfollower_pair.xmf_1.nsg13_hv_pmos[gds]
let ids_follower = abs(@n.xdut.xfollower_pair.xmf_1.nsg13_hv_pmos[ids])
let gm_source = @n.xdut.xdriver_mirror.xmbf_1.nsg13_hv_pmos[gm]
let gds_source = @n.xdut.xdriver_mirror.xmbf_1.nsg13_hv_pmos[gds]
let ids_source = abs(@n.xdut.xdriver_mirror.xmbf_1.nsg13_hv_pmos[ids])
print gm_follower gds_follower ids_follower gm_source gds_source ids_source
.endc
.end
