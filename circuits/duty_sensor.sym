v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* duty_sensor is defined in circuits/duty_sensor.spice"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 60 {}
L 4 -60 60 60 60 {}
L 4 -60 -40 -60 60 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 40 -60 40 -40 {}
L 4 40 60 40 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=OUT dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=AVG dir=out}
B 5 77.5 17.5 82.5 22.5 {name=AVGN dir=out}
B 5 37.5 -62.5 42.5 -57.5 {name=VDD dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=VSS dir=inout}
T {OUT} -55 -6 0 0 0.2 0.2 {}
T {AVG} 55 -6 0 1 0.2 0.2 {}
T {AVGN} 55 14 0 1 0.2 0.2 {}
T {VDD} 40 -36 0 0 0.2 0.2 {hcenter=true}
T {VSS} 40 44 0 0 0.2 0.2 {hcenter=true}
T {@symname} -60 -62 0 0 0.3 0.3 {}
T {@name} -60 66 0 0 0.2 0.2 {}
