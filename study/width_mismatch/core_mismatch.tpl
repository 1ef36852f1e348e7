* Allstot core window with mismatch

* Load the hv models and fix the seed
* Set mm_ok to 0 to hold a device group at its nominal
.lib cornerMOShv.lib $section
.option seed=$seed
.param vdd=$vdd itail=$itail wload=$wload mm_pair=$mm_pair mm_load=$mm_load

* Place every unit as its own instance, because the kit draws mismatch per instance
.subckt core inp inn n3 n4 vdd vss tail
xm1u1 n3 inp tail vss sg13_hv_nmos w=2u l=2u mm_ok={mm_pair}
xm1u2 n3 inp tail vss sg13_hv_nmos w=2u l=2u mm_ok={mm_pair}
xm1u3 n3 inp tail vss sg13_hv_nmos w=2u l=2u mm_ok={mm_pair}
xm1u4 n3 inp tail vss sg13_hv_nmos w=2u l=2u mm_ok={mm_pair}
xm2u1 n4 inn tail vss sg13_hv_nmos w=2u l=2u mm_ok={mm_pair}
xm2u2 n4 inn tail vss sg13_hv_nmos w=2u l=2u mm_ok={mm_pair}
xm2u3 n4 inn tail vss sg13_hv_nmos w=2u l=2u mm_ok={mm_pair}
xm2u4 n4 inn tail vss sg13_hv_nmos w=2u l=2u mm_ok={mm_pair}
xm3u1 n3 n3 vdd vdd sg13_hv_pmos w={wload} l=1u mm_ok={mm_load}
xm3u2 n3 n3 vdd vdd sg13_hv_pmos w={wload} l=1u mm_ok={mm_load}
xm3u3 n3 n3 vdd vdd sg13_hv_pmos w={wload} l=1u mm_ok={mm_load}
xm3u4 n3 n3 vdd vdd sg13_hv_pmos w={wload} l=1u mm_ok={mm_load}
xm3u5 n3 n3 vdd vdd sg13_hv_pmos w={wload} l=1u mm_ok={mm_load}
xm4u1 n4 n4 vdd vdd sg13_hv_pmos w={wload} l=1u mm_ok={mm_load}
xm4u2 n4 n4 vdd vdd sg13_hv_pmos w={wload} l=1u mm_ok={mm_load}
xm4u3 n4 n4 vdd vdd sg13_hv_pmos w={wload} l=1u mm_ok={mm_load}
xm4u4 n4 n4 vdd vdd sg13_hv_pmos w={wload} l=1u mm_ok={mm_load}
xm4u5 n4 n4 vdd vdd sg13_hv_pmos w={wload} l=1u mm_ok={mm_load}
xm5u1 n3 n4 vdd vdd sg13_hv_pmos w={wload} l=1u mm_ok={mm_load}
xm5u2 n3 n4 vdd vdd sg13_hv_pmos w={wload} l=1u mm_ok={mm_load}
xm5u3 n3 n4 vdd vdd sg13_hv_pmos w={wload} l=1u mm_ok={mm_load}
xm5u4 n3 n4 vdd vdd sg13_hv_pmos w={wload} l=1u mm_ok={mm_load}
xm5u5 n3 n4 vdd vdd sg13_hv_pmos w={wload} l=1u mm_ok={mm_load}
xm5u6 n3 n4 vdd vdd sg13_hv_pmos w={wload} l=1u mm_ok={mm_load}
xm5u7 n3 n4 vdd vdd sg13_hv_pmos w={wload} l=1u mm_ok={mm_load}
xm5u8 n3 n4 vdd vdd sg13_hv_pmos w={wload} l=1u mm_ok={mm_load}
xm6u1 n4 n3 vdd vdd sg13_hv_pmos w={wload} l=1u mm_ok={mm_load}
xm6u2 n4 n3 vdd vdd sg13_hv_pmos w={wload} l=1u mm_ok={mm_load}
xm6u3 n4 n3 vdd vdd sg13_hv_pmos w={wload} l=1u mm_ok={mm_load}
xm6u4 n4 n3 vdd vdd sg13_hv_pmos w={wload} l=1u mm_ok={mm_load}
xm6u5 n4 n3 vdd vdd sg13_hv_pmos w={wload} l=1u mm_ok={mm_load}
xm6u6 n4 n3 vdd vdd sg13_hv_pmos w={wload} l=1u mm_ok={mm_load}
xm6u7 n4 n3 vdd vdd sg13_hv_pmos w={wload} l=1u mm_ok={mm_load}
xm6u8 n4 n3 vdd vdd sg13_hv_pmos w={wload} l=1u mm_ok={mm_load}
.ends

* Bias the core with an ideal tail
vdd vdd 0 {vdd}
vinn inn 0 1.65
vinp inp 0 1.65
itail tail 0 {itail}
x1 inp inn n3 n4 vdd 0 tail core
.option temp=$temp

.control
set num_threads=1

* Sweep INP up for the upper trip
dc vinp 1.45 1.85 $step
let d = v(n3)-v(n4)
meas dc up when d=0 cross=1
meas dc up_extra when d=0 cross=2

* Sweep INP down for the lower trip
dc vinp 1.85 1.45 -$step
let d = v(n3)-v(n4)
meas dc dn when d=0 cross=1
meas dc dn_extra when d=0 cross=2
.endc
.end
