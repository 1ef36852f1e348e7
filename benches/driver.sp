* VGA driver: gain, levels, swing, offset and supply current
.param vdd=3.3 ref=1.0
Vdd vdd 0 {vdd}
Vtap tap 0 dc {ref} ac 1
Vvth vth 0 {ref}
Ibias ibias 0 2u
Coutp outp 0 50f
Coutn outn 0 50f
Xdut tap vth outp outn ibias vdd 0 vga_driver

.control
* levels, offset and current with TAP and VTH at REF, kept in the const plot
op
let level_outp = v(outp)
let level_outn = v(outn)
let offset_mv = 1000 * (v(outp) - v(outn))
let idd_ua = -1e6 * i(vdd)
let low = v(tap) - 0.4
let high = v(tap) + 0.4
set op_plot = $curplot
setplot const
let level_outp = {$op_plot}.level_outp
let level_outn = {$op_plot}.level_outn
let offset_mv = {$op_plot}.offset_mv
let idd_ua = {$op_plot}.idd_ua
let low = {$op_plot}.low
let high = {$op_plot}.high

* gain from TAP to OUTP at 100 kHz
ac lin 1 100k 100k
let gain_db = db(mag(v(outp) / v(tap)))
set ac_plot = $curplot
setplot const
let gain_db = {$ac_plot}.gain_db

* OUTP over TAP from REF - 0.4 V to REF + 0.4 V
dc vtap $&low $&high 0.8
let swing_gain = (v(outp)[1] - v(outp)[0]) / (v(tap)[1] - v(tap)[0])
set dc_plot = $curplot
setplot const
let swing_gain = {$dc_plot}.swing_gain

echo "level_v = $&level_outp"
echo "level_v = $&level_outn"
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
echo "gain_db = $&gain_db"
echo "swing_gain = $&swing_gain"
.endc
.end
