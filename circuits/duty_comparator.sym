v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* duty_comparator is defined in circuits/duty_comparator.spice"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 80 {}
L 4 -80 80 80 80 {}
L 4 -80 -40 -80 80 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 60 -60 60 -40 {}
L 4 60 80 60 100 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=AVG dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=AVGN dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=CMP_CLK dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=DUTY_HI dir=out}
B 5 57.5 -62.5 62.5 -57.5 {name=VDD dir=inout}
B 5 57.5 97.5 62.5 102.5 {name=VSS dir=inout}
T {AVG} -75 -6 0 0 0.2 0.2 {}
T {AVGN} -75 14 0 0 0.2 0.2 {}
T {CMP_CLK} -75 34 0 0 0.2 0.2 {}
T {DUTY_HI} 75 -6 0 1 0.2 0.2 {}
T {VDD} 60 -36 0 0 0.2 0.2 {hcenter=true}
T {VSS} 60 64 0 0 0.2 0.2 {hcenter=true}
T {@symname} -80 -62 0 0 0.3 0.3 {}
T {@name} -80 86 0 0 0.2 0.2 {}
