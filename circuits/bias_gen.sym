v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* bias_gen is defined in circuits/bias_gen.spice"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 70 -40 70 120 {}
L 4 -70 120 70 120 {}
L 4 -70 -40 -70 120 {}
L 4 -90 0 -70 0 {}
L 4 -90 20 -70 20 {}
L 4 -90 40 -70 40 {}
L 4 -90 60 -70 60 {}
L 4 -90 80 -70 80 {}
L 4 70 0 90 0 {}
L 4 70 20 90 20 {}
L 4 70 40 90 40 {}
L 4 70 60 90 60 {}
L 4 50 120 50 140 {}
L 4 50 -60 50 -40 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=EN dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=CAL_EN dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=CAL_SEL2 dir=in}
B 5 -92.5 57.5 -87.5 62.5 {name=CAL_SEL1 dir=in}
B 5 -92.5 77.5 -87.5 82.5 {name=CAL_SEL0 dir=in}
B 5 87.5 -2.5 92.5 2.5 {name=IREF dir=inout}
B 5 87.5 17.5 92.5 22.5 {name=IPED dir=inout}
B 5 87.5 37.5 92.5 42.5 {name=VCAL dir=out}
B 5 87.5 57.5 92.5 62.5 {name=VBN dir=out}
B 5 47.5 -62.5 52.5 -57.5 {name=VDD dir=inout}
B 5 47.5 137.5 52.5 142.5 {name=VSS dir=inout}
T {EN} -65 -6 0 0 0.2 0.2 {}
T {CAL_EN} -65 14 0 0 0.2 0.2 {}
T {CAL_SEL2} -65 34 0 0 0.2 0.2 {}
T {CAL_SEL1} -65 54 0 0 0.2 0.2 {}
T {CAL_SEL0} -65 74 0 0 0.2 0.2 {}
T {IREF} 65 -6 0 1 0.2 0.2 {}
T {IPED} 65 14 0 1 0.2 0.2 {}
T {VCAL} 65 34 0 1 0.2 0.2 {}
T {VBN} 65 54 0 1 0.2 0.2 {}
T {VDD} 50 -36 0 0 0.2 0.2 {hcenter=true}
T {VSS} 50 104 0 0 0.2 0.2 {hcenter=true}
T {@symname} -70 -62 0 0 0.3 0.3 {}
T {@name} -70 126 0 0 0.2 0.2 {}
