v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* loop_filter is defined in circuits/loop_filter.spice"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 60 {}
L 4 -60 60 60 60 {}
L 4 -60 -20 -60 60 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 40 60 40 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=C1TOP dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 37.5 77.5 42.5 82.5 {name=VSS dir=inout}
T {IN} -55 -6 0 0 0.2 0.2 {}
T {C1TOP} -55 14 0 0 0.2 0.2 {}
T {OUT} 55 -6 0 1 0.2 0.2 {}
T {VSS} 40 44 0 0 0.2 0.2 {hcenter=true}
T {@symname} -60 -42 0 0 0.3 0.3 {}
T {@name} -60 66 0 0 0.2 0.2 {}
