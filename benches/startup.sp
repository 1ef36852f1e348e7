* Start-up of the reference after a supply ramp and INP steps across the window
.param vdd=3.3 vcm=1.65
.param ramp=1u window=20u swing=0.15 edge=1n

* VDD ramps from 0, then INP steps from below the window to above it and back
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vinn inn 0 {vcm}
Vinp inp 0 dc {vcm - swing} pwl(0 {vcm - swing} {ramp + window} {vcm - swing}
+ {ramp + window + edge} {vcm + swing} {ramp + 2 * window} {vcm + swing}
+ {ramp + 2 * window + edge} {vcm - swing})
Cload out 0 0.1p
Vbreak break 0 dc 0 pwl(0 0 {ramp} 0 {ramp + 100n} 1 r={ramp})
Xdut inp inn out vdd 0 comparator

* The reference current is read as the voltage across RB, which carries it alone. The
* resistance is fixed within the 1 % band, so a 1 % change of that voltage is a 1 % change of
* the current. Signoff renumbers devices, so a device current is not probed.

* Give the operating point 5000 Newton steps. With the default 100 it fails at ss and fs, -40 C,
* with 500 at ff, -40 C, 2.97 V on the sizes of commit e7ac679, and with 1000 at ss, -40 C,
* 3.3 V on the extracted netlist of the first whole layout. ngspice's pseudo-transient fallback
* then returns a state with no current in RB.
.option itl1=5000

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* Operating point at the final supply and INP; op takes the sources' dc values
op
let rb_dc_v = v(xdut.b) - v(xdut.e)
print rb_dc_v

* Ramp in 1 us and in 1 ms, each followed by three windows of 20 us. The corners of Vbreak
* hold every step after the ramp within 100 ns, so that the settling is read between close
* samples, while the ramp itself takes steps of up to 1 us.
foreach ramp_us 1 1000
  alterparam ramp = {$ramp_us * 1e-6}
  reset
  let stop = ($ramp_us + 60) * 1e-6
  tran 10n $&stop 0 1u
  let rb_v = v(xdut.b) - v(xdut.e)
  wrdata startup_{$ramp_us}us.txt v(vdd) v(inp) rb_v
end
.endc
.end
