v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Comparator symbol at INN = vcm, INP driven by the trip search of benches/trips.inc copied beside the netlist} 60 -220 0 0 0.4 0.4 {}
N 100 -100 100 -80 {lab=vdd}
N 100 -20 100 0 {lab=GND}
N 200 -100 200 -80 {lab=inn}
N 200 -20 200 0 {lab=GND}
N 360 -70 400 -70 {lab=inp}
N 360 -30 400 -30 {lab=inn}
N 560 -50 640 -50 {lab=out}
N 640 -50 640 -20 {lab=out}
N 640 40 640 60 {lab=GND}
N 480 -140 480 -120 {lab=vdd}
N 480 20 480 60 {lab=GND}
C {vsource.sym} 100 -50 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {vsource.sym} 200 -50 0 0 {name=Vinn value="\{vcm\}" savecurrent=false}
C {gnd.sym} 100 0 0 0 {name=l1 lab=GND}
C {gnd.sym} 200 0 0 0 {name=l2 lab=GND}
C {lab_pin.sym} 100 -100 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -100 0 0 {name=p2 sig_type=std_logic lab=inn}
C {comparator.sym} 480 -50 0 0 {name=xdut}
C {ipin.sym} 360 -70 0 0 {name=p3 lab=inp}
C {lab_pin.sym} 360 -30 0 0 {name=p4 sig_type=std_logic lab=inn}
C {lab_pin.sym} 480 -140 0 0 {name=p5 sig_type=std_logic lab=vdd}
C {gnd.sym} 480 60 0 0 {name=l3 lab=GND}
C {capa.sym} 640 10 0 0 {name=Cload m=1 value=0.1p footprint=1206 device="ceramic capacitor"}
C {gnd.sym} 640 60 0 0 {name=l4 lab=GND}
C {lab_pin.sym} 640 -50 2 0 {name=p6 sig_type=std_logic lab=out}
C {code_shown.sym} 60 120 0 0 {name=search only_toplevel=false value="
.param vdd=3.3 vcm=1.65
.option itl1=5000 itl2=2000
.control
let trip_span = 0.2
let trip_step = 1m
let trip_far = 10m
let trip_zone = 1m
let trip_resolution = 0.1m
.endc
.include trips.inc
.control
print trip_upper trip_lower
.endc
"}
