v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* pfd is defined in circuits/pfd.spice"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 100 {}
L 4 -60 100 60 100 {}
L 4 -60 -40 -60 100 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
L 4 40 -60 40 -40 {}
L 4 40 100 40 120 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=REF dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=DIV dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=UP dir=out}
B 5 77.5 17.5 82.5 22.5 {name=UPB dir=out}
B 5 77.5 37.5 82.5 42.5 {name=DN dir=out}
B 5 77.5 57.5 82.5 62.5 {name=DNB dir=out}
B 5 37.5 -62.5 42.5 -57.5 {name=VDD dir=inout}
B 5 37.5 117.5 42.5 122.5 {name=VSS dir=inout}
T {REF} -55 -6 0 0 0.2 0.2 {}
T {DIV} -55 14 0 0 0.2 0.2 {}
T {UP} 55 -6 0 1 0.2 0.2 {}
T {UPB} 55 14 0 1 0.2 0.2 {}
T {DN} 55 34 0 1 0.2 0.2 {}
T {DNB} 55 54 0 1 0.2 0.2 {}
T {VDD} 40 -36 0 0 0.2 0.2 {hcenter=true}
T {VSS} 40 84 0 0 0.2 0.2 {hcenter=true}
T {@symname} -60 -62 0 0 0.3 0.3 {}
T {@name} -60 106 0 0 0.2 0.2 {}
