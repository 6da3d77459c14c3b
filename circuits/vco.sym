v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* vco is defined in circuits/vco.spice"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 120 {}
L 4 -60 120 60 120 {}
L 4 -60 -40 -60 120 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 -80 100 -60 100 {}
L 4 60 0 80 0 {}
L 4 40 -60 40 -40 {}
L 4 40 120 40 140 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VCTRL dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=BAND3 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=BAND2 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=BAND1 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=BAND0 dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=IPED dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=CKV dir=out}
B 5 37.5 -62.5 42.5 -57.5 {name=VDD dir=inout}
B 5 37.5 137.5 42.5 142.5 {name=VSS dir=inout}
T {VCTRL} -55 -6 0 0 0.2 0.2 {}
T {BAND3} -55 14 0 0 0.2 0.2 {}
T {BAND2} -55 34 0 0 0.2 0.2 {}
T {BAND1} -55 54 0 0 0.2 0.2 {}
T {BAND0} -55 74 0 0 0.2 0.2 {}
T {IPED} -55 94 0 0 0.2 0.2 {}
T {CKV} 55 -6 0 1 0.2 0.2 {}
T {VDD} 40 -36 0 0 0.2 0.2 {hcenter=true}
T {VSS} 40 104 0 0 0.2 0.2 {hcenter=true}
T {@symname} -60 -62 0 0 0.3 0.3 {}
T {@name} -60 126 0 0 0.2 0.2 {}
