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
L 4 80 -40 80 220 {}
L 4 -80 220 80 220 {}
L 4 -80 -40 -80 220 {}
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
L 4 80 0 100 0 {}
L 4 60 -60 60 -40 {}
L 4 60 220 60 240 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CKB dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=CKBN dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=TRIM6 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=TRIM5 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=TRIM4 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=TRIM3 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=TRIM2 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=TRIM1 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=TRIM0 dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=EN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 57.5 -62.5 62.5 -57.5 {name=VDD dir=inout}
B 5 57.5 237.5 62.5 242.5 {name=VSS dir=inout}
T {CKB} -75 -6 0 0 0.2 0.2 {}
T {CKBN} -75 14 0 0 0.2 0.2 {}
T {TRIM6} -75 34 0 0 0.2 0.2 {}
T {TRIM5} -75 54 0 0 0.2 0.2 {}
T {TRIM4} -75 74 0 0 0.2 0.2 {}
T {TRIM3} -75 94 0 0 0.2 0.2 {}
T {TRIM2} -75 114 0 0 0.2 0.2 {}
T {TRIM1} -75 134 0 0 0.2 0.2 {}
T {TRIM0} -75 154 0 0 0.2 0.2 {}
T {EN} -75 174 0 0 0.2 0.2 {}
T {OUT} 75 -6 0 1 0.2 0.2 {}
T {VDD} 60 -36 0 0 0.2 0.2 {hcenter=true}
T {VSS} 60 204 0 0 0.2 0.2 {hcenter=true}
T {@symname} -80 -62 0 0 0.3 0.3 {}
T {@name} -80 226 0 0 0.2 0.2 {}
