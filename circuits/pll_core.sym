v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -40 90 -40 {}
L 4 90 -40 90 800 {}
L 4 -90 800 90 800 {}
L 4 -90 -40 -90 800 {}
L 4 -110 0 -90 0 {}
L 4 -110 20 -90 20 {}
L 4 -110 40 -90 40 {}
L 4 -110 60 -90 60 {}
L 4 -110 80 -90 80 {}
L 4 -110 100 -90 100 {}
L 4 -110 120 -90 120 {}
L 4 -110 140 -90 140 {}
L 4 -110 160 -90 160 {}
L 4 -110 180 -90 180 {}
L 4 -110 200 -90 200 {}
L 4 -110 220 -90 220 {}
L 4 -110 240 -90 240 {}
L 4 -110 260 -90 260 {}
L 4 -110 280 -90 280 {}
L 4 -110 300 -90 300 {}
L 4 -110 320 -90 320 {}
L 4 -110 340 -90 340 {}
L 4 -110 360 -90 360 {}
L 4 -110 380 -90 380 {}
L 4 -110 400 -90 400 {}
L 4 -110 420 -90 420 {}
L 4 -110 440 -90 440 {}
L 4 -110 460 -90 460 {}
L 4 -110 480 -90 480 {}
L 4 -110 500 -90 500 {}
L 4 -110 520 -90 520 {}
L 4 -110 540 -90 540 {}
L 4 -110 560 -90 560 {}
L 4 -110 580 -90 580 {}
L 4 -110 600 -90 600 {}
L 4 -110 620 -90 620 {}
L 4 -110 640 -90 640 {}
L 4 -110 660 -90 660 {}
L 4 -110 680 -90 680 {}
L 4 -110 700 -90 700 {}
L 4 -110 720 -90 720 {}
L 4 -110 740 -90 740 {}
L 4 -110 760 -90 760 {}
L 4 90 0 110 0 {}
L 4 90 20 110 20 {}
L 4 90 40 110 40 {}
L 4 90 60 110 60 {}
L 4 90 80 110 80 {}
L 4 70 -60 70 -40 {}
L 4 70 800 70 820 {}
B 5 -112.5 -2.5 -107.5 2.5 {name=REF dir=in}
B 5 -112.5 17.5 -107.5 22.5 {name=N4 dir=in}
B 5 -112.5 37.5 -107.5 42.5 {name=N3 dir=in}
B 5 -112.5 57.5 -107.5 62.5 {name=N2 dir=in}
B 5 -112.5 77.5 -107.5 82.5 {name=N1 dir=in}
B 5 -112.5 97.5 -107.5 102.5 {name=N0 dir=in}
B 5 -112.5 117.5 -107.5 122.5 {name=CODE6 dir=in}
B 5 -112.5 137.5 -107.5 142.5 {name=CODE5 dir=in}
B 5 -112.5 157.5 -107.5 162.5 {name=CODE4 dir=in}
B 5 -112.5 177.5 -107.5 182.5 {name=CODE3 dir=in}
B 5 -112.5 197.5 -107.5 202.5 {name=CODE2 dir=in}
B 5 -112.5 217.5 -107.5 222.5 {name=CODE1 dir=in}
B 5 -112.5 237.5 -107.5 242.5 {name=CODE0 dir=in}
B 5 -112.5 257.5 -107.5 262.5 {name=OFFSET_EN dir=in}
B 5 -112.5 277.5 -107.5 282.5 {name=OFFSET_SCALE1 dir=in}
B 5 -112.5 297.5 -107.5 302.5 {name=OFFSET_SCALE0 dir=in}
B 5 -112.5 317.5 -107.5 322.5 {name=PRECHARGE1 dir=in}
B 5 -112.5 337.5 -107.5 342.5 {name=PRECHARGE0 dir=in}
B 5 -112.5 357.5 -107.5 362.5 {name=BIAS_EN dir=in}
B 5 -112.5 377.5 -107.5 382.5 {name=CAL_EN dir=in}
B 5 -112.5 397.5 -107.5 402.5 {name=CAL_SEL2 dir=in}
B 5 -112.5 417.5 -107.5 422.5 {name=CAL_SEL1 dir=in}
B 5 -112.5 437.5 -107.5 442.5 {name=CAL_SEL0 dir=in}
B 5 -112.5 457.5 -107.5 462.5 {name=BAND3 dir=in}
B 5 -112.5 477.5 -107.5 482.5 {name=BAND2 dir=in}
B 5 -112.5 497.5 -107.5 502.5 {name=BAND1 dir=in}
B 5 -112.5 517.5 -107.5 522.5 {name=BAND0 dir=in}
B 5 -112.5 537.5 -107.5 542.5 {name=THERM7N dir=in}
B 5 -112.5 557.5 -107.5 562.5 {name=THERM6N dir=in}
B 5 -112.5 577.5 -107.5 582.5 {name=THERM5N dir=in}
B 5 -112.5 597.5 -107.5 602.5 {name=THERM4N dir=in}
B 5 -112.5 617.5 -107.5 622.5 {name=THERM3N dir=in}
B 5 -112.5 637.5 -107.5 642.5 {name=THERM2N dir=in}
B 5 -112.5 657.5 -107.5 662.5 {name=THERM1N dir=in}
B 5 -112.5 677.5 -107.5 682.5 {name=FINE3 dir=in}
B 5 -112.5 697.5 -107.5 702.5 {name=FINE2 dir=in}
B 5 -112.5 717.5 -107.5 722.5 {name=FINE1 dir=in}
B 5 -112.5 737.5 -107.5 742.5 {name=FINE0 dir=in}
B 5 -112.5 757.5 -107.5 762.5 {name=CMP_CLK dir=in}
B 5 107.5 -2.5 112.5 2.5 {name=DIV dir=out}
B 5 107.5 17.5 112.5 22.5 {name=VCTRL dir=out}
B 5 107.5 37.5 112.5 42.5 {name=CKV dir=out}
B 5 107.5 57.5 112.5 62.5 {name=CLK_OUT dir=out}
B 5 107.5 77.5 112.5 82.5 {name=DUTY_HI dir=out}
B 5 67.5 -62.5 72.5 -57.5 {name=VDD dir=inout}
B 5 67.5 817.5 72.5 822.5 {name=VSS dir=inout}
T {REF} -85 -6 0 0 0.2 0.2 {}
T {N4} -85 14 0 0 0.2 0.2 {}
T {N3} -85 34 0 0 0.2 0.2 {}
T {N2} -85 54 0 0 0.2 0.2 {}
T {N1} -85 74 0 0 0.2 0.2 {}
T {N0} -85 94 0 0 0.2 0.2 {}
T {CODE6} -85 114 0 0 0.2 0.2 {}
T {CODE5} -85 134 0 0 0.2 0.2 {}
T {CODE4} -85 154 0 0 0.2 0.2 {}
T {CODE3} -85 174 0 0 0.2 0.2 {}
T {CODE2} -85 194 0 0 0.2 0.2 {}
T {CODE1} -85 214 0 0 0.2 0.2 {}
T {CODE0} -85 234 0 0 0.2 0.2 {}
T {OFFSET_EN} -85 254 0 0 0.2 0.2 {}
T {OFFSET_SCALE1} -85 274 0 0 0.2 0.2 {}
T {OFFSET_SCALE0} -85 294 0 0 0.2 0.2 {}
T {PRECHARGE1} -85 314 0 0 0.2 0.2 {}
T {PRECHARGE0} -85 334 0 0 0.2 0.2 {}
T {BIAS_EN} -85 354 0 0 0.2 0.2 {}
T {CAL_EN} -85 374 0 0 0.2 0.2 {}
T {CAL_SEL2} -85 394 0 0 0.2 0.2 {}
T {CAL_SEL1} -85 414 0 0 0.2 0.2 {}
T {CAL_SEL0} -85 434 0 0 0.2 0.2 {}
T {BAND3} -85 454 0 0 0.2 0.2 {}
T {BAND2} -85 474 0 0 0.2 0.2 {}
T {BAND1} -85 494 0 0 0.2 0.2 {}
T {BAND0} -85 514 0 0 0.2 0.2 {}
T {THERM7N} -85 534 0 0 0.2 0.2 {}
T {THERM6N} -85 554 0 0 0.2 0.2 {}
T {THERM5N} -85 574 0 0 0.2 0.2 {}
T {THERM4N} -85 594 0 0 0.2 0.2 {}
T {THERM3N} -85 614 0 0 0.2 0.2 {}
T {THERM2N} -85 634 0 0 0.2 0.2 {}
T {THERM1N} -85 654 0 0 0.2 0.2 {}
T {FINE3} -85 674 0 0 0.2 0.2 {}
T {FINE2} -85 694 0 0 0.2 0.2 {}
T {FINE1} -85 714 0 0 0.2 0.2 {}
T {FINE0} -85 734 0 0 0.2 0.2 {}
T {CMP_CLK} -85 754 0 0 0.2 0.2 {}
T {DIV} 85 -6 0 1 0.2 0.2 {}
T {VCTRL} 85 14 0 1 0.2 0.2 {}
T {CKV} 85 34 0 1 0.2 0.2 {}
T {CLK_OUT} 85 54 0 1 0.2 0.2 {}
T {DUTY_HI} 85 74 0 1 0.2 0.2 {}
T {VDD} 70 -36 0 0 0.2 0.2 {hcenter=true}
T {VSS} 70 784 0 0 0.2 0.2 {hcenter=true}
T {@symname} -90 -62 0 0 0.3 0.3 {}
T {@name} -90 806 0 0 0.2 0.2 {}
