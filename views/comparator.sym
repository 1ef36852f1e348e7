v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @@INP @@INN @@OUT @@VDD @@VSS @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -50 -60 50 {}
L 4 -60 -50 60 0 {}
L 4 -60 50 60 0 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -70 0 -25 {}
L 4 0 25 0 70 {}
L 4 -55 -20 -45 -20 {}
L 4 -50 -25 -50 -15 {}
L 4 -55 20 -45 20 {}
L 4 -30 8 -10 8 {}
L 4 -10 8 -10 -8 {}
L 4 -20 -8 0 -8 {}
L 4 -20 -8 -20 8 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {INP} -80 -35 0 0 0.15 0.15 {}
T {INN} -80 5 0 0 0.15 0.15 {}
T {OUT} 80 -15 0 1 0.15 0.15 {}
T {VDD} 5 -70 0 0 0.15 0.15 {}
T {VSS} 5 57.5 0 0 0.15 0.15 {}
T {@symname} 20 25 0 0 0.2 0.2 {}
T {@name} 20 -40 0 0 0.2 0.2 {}
