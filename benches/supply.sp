* Supply current of the comparator at INN = vcm
.param vdd=3.3 vcm=1.65
Vdd vdd 0 {vdd}
Vinn inn 0 {vcm}
Vinp inp inn 0.2
Xdut inp inn out vdd 0 comparator

* Allow more Newton steps. N8 carries almost no current while OUT is high, and the
* fallback after failed gmin and source stepping, a short transient, leaves it unsettled.
* With OUT low at ff_res_high, -40 C, 3.63 V the sizes of commit e7ac679 need 4000 steps,
* and with fewer the fallback read 20.2 uA against the 15.75 uA of the converged point.
.option itl1=5000

.control
* Output high, INP 200 mV above INN
op
if v(out) lt v(vdd) / 2
  echo "Error: OUT is low with INP 200 mV above INN"
end
let idd_ua = -i(vdd) * 1e6
print idd_ua

* Output low, INP 200 mV below INN
alter vinp dc = -0.2
op
if v(out) gt v(vdd) / 2
  echo "Error: OUT is high with INP 200 mV below INN"
end
let idd_ua = -i(vdd) * 1e6
print idd_ua
.endc
.end
