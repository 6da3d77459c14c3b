v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* duty_trim_driver is defined in circuits/duty_trim_driver.spice"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 280 {}
L 4 -80 280 80 280 {}
L 4 -80 -40 -80 280 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 -100 160 -80 160 {}
L 4 -100 180 -80 180 {}
L 4 -100 200 -80 200 {}
L 4 -100 220 -80 220 {}
L 4 -100 240 -80 240 {}
L 4 80 0 100 0 {}
L 4 60 -60 60 -40 {}
L 4 60 280 60 300 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CKB dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=CKBN dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=THERM7N dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=THERM6N dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=THERM5N dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=THERM4N dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=THERM3N dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=THERM2N dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=THERM1N dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=FINE3 dir=in}
B 5 -102.5 197.5 -97.5 202.5 {name=FINE2 dir=in}
B 5 -102.5 217.5 -97.5 222.5 {name=FINE1 dir=in}
B 5 -102.5 237.5 -97.5 242.5 {name=FINE0 dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 57.5 -62.5 62.5 -57.5 {name=VDD dir=inout}
B 5 57.5 297.5 62.5 302.5 {name=VSS dir=inout}
T {CKB} -75 -6 0 0 0.2 0.2 {}
T {CKBN} -75 14 0 0 0.2 0.2 {}
T {THERM7N} -75 34 0 0 0.2 0.2 {}
T {THERM6N} -75 54 0 0 0.2 0.2 {}
T {THERM5N} -75 74 0 0 0.2 0.2 {}
T {THERM4N} -75 94 0 0 0.2 0.2 {}
T {THERM3N} -75 114 0 0 0.2 0.2 {}
T {THERM2N} -75 134 0 0 0.2 0.2 {}
T {THERM1N} -75 154 0 0 0.2 0.2 {}
T {FINE3} -75 174 0 0 0.2 0.2 {}
T {FINE2} -75 194 0 0 0.2 0.2 {}
T {FINE1} -75 214 0 0 0.2 0.2 {}
T {FINE0} -75 234 0 0 0.2 0.2 {}
T {OUT} 75 -6 0 1 0.2 0.2 {}
T {VDD} 60 -36 0 0 0.2 0.2 {hcenter=true}
T {VSS} 60 264 0 0 0.2 0.2 {hcenter=true}
T {@symname} -80 -62 0 0 0.3 0.3 {}
T {@name} -80 286 0 0 0.2 0.2 {}
