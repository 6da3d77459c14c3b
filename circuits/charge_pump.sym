v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* charge_pump is defined in circuits/charge_pump.spice"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 360 {}
L 4 -80 360 80 360 {}
L 4 -80 -40 -80 360 {}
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
L 4 -100 260 -80 260 {}
L 4 -100 280 -80 280 {}
L 4 -100 300 -80 300 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 20 360 20 380 {}
L 4 -20 360 -20 380 {}
L 4 60 360 60 380 {}
L 4 60 -60 60 -40 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=UP dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=UPB dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=DN dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=DNB dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=CODE6 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=CODE5 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=CODE4 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=CODE3 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=CODE2 dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=CODE1 dir=in}
B 5 -102.5 197.5 -97.5 202.5 {name=CODE0 dir=in}
B 5 -102.5 217.5 -97.5 222.5 {name=OFFSET_EN dir=in}
B 5 -102.5 237.5 -97.5 242.5 {name=OFFSET_SCALE1 dir=in}
B 5 -102.5 257.5 -97.5 262.5 {name=OFFSET_SCALE0 dir=in}
B 5 -102.5 277.5 -97.5 282.5 {name=PRECHARGE1 dir=in}
B 5 -102.5 297.5 -97.5 302.5 {name=PRECHARGE0 dir=in}
B 5 17.5 377.5 22.5 382.5 {name=VCAL dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 97.5 17.5 102.5 22.5 {name=C1TOP dir=inout}
B 5 -22.5 377.5 -17.5 382.5 {name=IREF dir=inout}
B 5 57.5 -62.5 62.5 -57.5 {name=VDD dir=inout}
B 5 57.5 377.5 62.5 382.5 {name=VSS dir=inout}
T {UP} -75 -6 0 0 0.2 0.2 {}
T {UPB} -75 14 0 0 0.2 0.2 {}
T {DN} -75 34 0 0 0.2 0.2 {}
T {DNB} -75 54 0 0 0.2 0.2 {}
T {CODE6} -75 74 0 0 0.2 0.2 {}
T {CODE5} -75 94 0 0 0.2 0.2 {}
T {CODE4} -75 114 0 0 0.2 0.2 {}
T {CODE3} -75 134 0 0 0.2 0.2 {}
T {CODE2} -75 154 0 0 0.2 0.2 {}
T {CODE1} -75 174 0 0 0.2 0.2 {}
T {CODE0} -75 194 0 0 0.2 0.2 {}
T {OFFSET_EN} -75 214 0 0 0.2 0.2 {}
T {OFFSET_SCALE1} -75 234 0 0 0.2 0.2 {}
T {OFFSET_SCALE0} -75 254 0 0 0.2 0.2 {}
T {PRECHARGE1} -75 274 0 0 0.2 0.2 {}
T {PRECHARGE0} -75 294 0 0 0.2 0.2 {}
T {VCAL} 20 344 0 0 0.2 0.2 {hcenter=true}
T {OUT} 75 -6 0 1 0.2 0.2 {}
T {C1TOP} 75 14 0 1 0.2 0.2 {}
T {IREF} -20 344 0 0 0.2 0.2 {hcenter=true}
T {VDD} 60 -36 0 0 0.2 0.2 {hcenter=true}
T {VSS} 60 344 0 0 0.2 0.2 {hcenter=true}
T {@symname} -80 -62 0 0 0.3 0.3 {}
T {@name} -80 366 0 0 0.2 0.2 {}
