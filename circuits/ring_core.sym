v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* ring_core is defined in circuits/ring_core.spice"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 70 -40 70 120 {}
L 4 -70 120 70 120 {}
L 4 -70 -40 -70 120 {}
L 4 -90 0 -70 0 {}
L 4 -90 40 -70 40 {}
L 4 70 40 90 40 {}
L 4 70 60 90 60 {}
L 4 70 80 90 80 {}
L 4 70 0 90 0 {}
L 4 70 20 90 20 {}
L 4 50 -60 50 -40 {}
L 4 50 120 50 140 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=VCTRL dir=in}
B 5 87.5 37.5 92.5 42.5 {name=P1 dir=inout}
B 5 87.5 57.5 92.5 62.5 {name=P2 dir=inout}
B 5 87.5 77.5 92.5 82.5 {name=P3 dir=inout}
B 5 87.5 -2.5 92.5 2.5 {name=CKV dir=out}
B 5 87.5 17.5 92.5 22.5 {name=VRING dir=inout}
B 5 -92.5 37.5 -87.5 42.5 {name=IPED dir=inout}
B 5 47.5 -62.5 52.5 -57.5 {name=VDD dir=inout}
B 5 47.5 137.5 52.5 142.5 {name=VSS dir=inout}
T {VCTRL} -65 -6 0 0 0.2 0.2 {}
T {P1} 65 34 0 1 0.2 0.2 {}
T {P2} 65 54 0 1 0.2 0.2 {}
T {P3} 65 74 0 1 0.2 0.2 {}
T {CKV} 65 -6 0 1 0.2 0.2 {}
T {VRING} 65 14 0 1 0.2 0.2 {}
T {IPED} -65 34 0 0 0.2 0.2 {}
T {VDD} 50 -36 0 0 0.2 0.2 {hcenter=true}
T {VSS} 50 104 0 0 0.2 0.2 {hcenter=true}
T {@symname} -70 -62 0 0 0.3 0.3 {}
T {@name} -70 126 0 0 0.2 0.2 {}
