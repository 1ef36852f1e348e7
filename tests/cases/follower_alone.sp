* One follower of the sizing table's units, body on source, fed 3 uA from an ideal source
.param ref=1.0 unit_w=2 unit_l=1 units=3
Vtap tap 0 {ref}
Ifeed 0 outp 3u
XMF 0 tap outp outp sg13_hv_pmos w={unit_w*1e-6} l={unit_l*1e-6} ng=1 m={units}
.control
op
let vgs_follower = v(outp) - v(tap)
print vgs_follower
.endc
.end
