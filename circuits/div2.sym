v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* div2 is defined in circuits/div2.spice"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 40 -60 40 -40 {}
L 4 40 40 40 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CKV dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=CK2 dir=out}
B 5 37.5 -62.5 42.5 -57.5 {name=VDD dir=inout}
B 5 37.5 57.5 42.5 62.5 {name=VSS dir=inout}
T {CKV} -55 -6 0 0 0.2 0.2 {}
T {CK2} 55 -6 0 1 0.2 0.2 {}
T {VDD} 40 -36 0 0 0.2 0.2 {hcenter=true}
T {VSS} 40 24 0 0 0.2 0.2 {hcenter=true}
T {@symname} -60 -62 0 0 0.3 0.3 {}
T {@name} -60 46 0 0 0.2 0.2 {}
