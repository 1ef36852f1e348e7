* Tap that the gain decoder puts on TAP at each code: each tap at its own level, TAP loaded by 1 Gohm
.param vdd=3.3
Vdd vdd 0 {vdd}
Vg0 g0 0 0
Vg1 g1 0 0
Vt0 t0 0 0.4
Vt1 t1 0 0.8
Vt2 t2 0 1.2
Vt3 t3 0 1.6
Rtap tap 0 1G
Xdut g1 g0 t0 t1 t2 t3 tap vdd 0 gain_decoder
.control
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
  op
  echo "tap_$code = $&v(tap)"
  echo "selects_$code = $&v(xdut.s0) $&v(xdut.s1) $&v(xdut.s2) $&v(xdut.s3)"
end
.endc
.end
