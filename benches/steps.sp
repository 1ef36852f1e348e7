* Gain steps of the attenuator at every code
.param vdd=3.3 ref=1.0
Vdd vdd 0 {vdd}
Vref ref 0 {ref}
Vin in 0 dc {ref} ac 1
Vg0 g0 0 0
Vg1 g1 0 0
Ctap tap 0 50f
Xdut in ref g0 g1 tap vdd 0 attenuator

.control
* code 0 to 3 on G1 G0, each at the supply or at 0 V; the gain from IN to TAP at 100 kHz, kept in
* the const plot, which outlives each analysis's own
op
let high = v(vdd)
set op_plot = $curplot
setplot const
let high = {$op_plot}.high
foreach code 0 1 2 3
  setplot const
  let g1 = high * floor($code / 2)
  let g0 = high * ($code - 2 * floor($code / 2))
  alter vg0 dc = g0
  alter vg1 dc = g1
  ac lin 1 100k 100k
  let gain = db(mag(v(tap)))
  set ac_plot = $curplot
  setplot const
  let gain$code = {$ac_plot}.gain
end

* each code's error against -6.02 dB a step, and the signed error of the code whose error is largest
setplot const
let error1 = gain1 - gain0 + 6.02
let error2 = gain2 - gain0 + 12.04
let error3 = gain3 - gain0 + 18.06
.include worst_step.inc
print gain0 gain1 gain2 gain3
print error1 error2 error3
print step_error_db
.endc
.end
