v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wire estimate} -155 144 0 0 0.2 0.2 {}
T {wire estimate} 1895 164 0 0 0.2 0.2 {}
T {wire estimate} 1015 144 0 0 0.2 0.2 {}
T {wire estimate} 1455 144 0 0 0.2 0.2 {}
T {wire estimate} 1815 544 0 0 0.2 0.2 {}
T {wire estimate} 2155 324 0 0 0.2 0.2 {}
T {wire estimate} 2265 324 0 0 0.2 0.2 {}
N 80 0 320 0 {lab=UP}
N 80 20 320 20 {lab=UPB}
N 80 40 320 40 {lab=DN}
N 80 60 320 60 {lab=DNB}
N 520 0 740 0 {lab=VCTRL_PUMP}
N 520 20 740 20 {lab=C1TOP}
N 900 0 1100 0 {lab=VCTRL}
N 1260 0 1560 0 {lab=CKV}
N 1720 400 1900 400 {lab=CK2}
N 2060 400 2280 400 {lab=CKB}
N 2060 420 2280 420 {lab=CKBN}
C {pfd.sym} 0 0 0 0 {name=x_pfd}
C {charge_pump.sym} 420 0 0 0 {name=x_pump}
C {loop_filter.sym} 820 0 0 0 {name=x_filter}
C {bias_gen.sym} 420 480 0 0 {name=x_bias}
C {vco.sym} 1180 0 0 0 {name=x_vco}
C {mmd.sym} 1640 0 0 0 {name=x_mmd}
C {div2.sym} 1640 400 0 0 {name=x_div2}
C {clock_buffer.sym} 1980 400 0 0 {name=x_buffer}
C {duty_corrector.sym} 2380 400 0 0 {name=x_corrector}
C {ipin.sym} -80 0 0 0 {name=p1 lab=REF}
C {lab_pin.sym} -80 20 0 0 {name=l1 lab=DIV}
C {lab_pin.sym} 80 0 0 1 {name=l2 lab=UP}
C {lab_pin.sym} 80 20 0 1 {name=l3 lab=UPB}
C {lab_pin.sym} 80 40 0 1 {name=l4 lab=DN}
C {lab_pin.sym} 80 60 0 1 {name=l5 lab=DNB}
C {lab_pin.sym} 40 -60 1 0 {name=l6 lab=VDD}
C {lab_pin.sym} 40 120 3 0 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VCTRL_PUMP}
C {lab_pin.sym} 520 20 0 1 {name=l9 lab=C1TOP}
C {lab_pin.sym} 480 -60 1 0 {name=l10 lab=VDD}
C {lab_pin.sym} 900 0 0 1 {name=l14 lab=VCTRL}
C {lab_pin.sym} 860 80 3 0 {name=l15 lab=VSS}
C {lab_pin.sym} 470 420 1 0 {name=l19 lab=VDD}
C {ipin.sym} 1100 20 0 0 {name=p15 lab=BAND3}
C {ipin.sym} 1100 40 0 0 {name=p16 lab=BAND2}
C {ipin.sym} 1100 60 0 0 {name=p17 lab=BAND1}
C {ipin.sym} 1100 80 0 0 {name=p18 lab=BAND0}
C {lab_pin.sym} 1260 0 0 1 {name=l21 lab=CKV}
C {lab_pin.sym} 1220 -60 1 0 {name=l22 lab=VDD}
C {lab_pin.sym} 1220 140 3 0 {name=l23 lab=VSS}
C {ipin.sym} 1560 20 0 0 {name=p19 lab=N4}
C {ipin.sym} 1560 40 0 0 {name=p20 lab=N3}
C {ipin.sym} 1560 60 0 0 {name=p21 lab=N2}
C {ipin.sym} 1560 80 0 0 {name=p22 lab=N1}
C {ipin.sym} 1560 100 0 0 {name=p23 lab=N0}
C {opin.sym} 1720 0 0 0 {name=p24 lab=DIV}
C {lab_pin.sym} 1680 -60 1 0 {name=l24 lab=VDD}
C {lab_pin.sym} 1680 160 3 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1560 400 0 0 {name=l26 lab=CKV}
C {lab_pin.sym} 1720 400 0 1 {name=l27 lab=CK2}
C {lab_pin.sym} 1680 340 1 0 {name=l28 lab=VDD}
C {lab_pin.sym} 1680 460 3 0 {name=l29 lab=VSS}
C {lab_pin.sym} 2060 400 0 1 {name=l30 lab=CKB}
C {lab_pin.sym} 2060 420 0 1 {name=l31 lab=CKBN}
C {lab_pin.sym} 2020 340 1 0 {name=l32 lab=VDD}
C {lab_pin.sym} 2020 480 3 0 {name=l33 lab=VSS}
C {ipin.sym} 2280 440 0 0 {name=p130 lab=THERM7N}
C {ipin.sym} 2280 460 0 0 {name=p131 lab=THERM6N}
C {ipin.sym} 2280 480 0 0 {name=p132 lab=THERM5N}
C {ipin.sym} 2280 500 0 0 {name=p133 lab=THERM4N}
C {ipin.sym} 2280 520 0 0 {name=p134 lab=THERM3N}
C {ipin.sym} 2280 540 0 0 {name=p135 lab=THERM2N}
C {ipin.sym} 2280 560 0 0 {name=p136 lab=THERM1N}
C {ipin.sym} 2280 580 0 0 {name=p137 lab=FINE3}
C {ipin.sym} 2280 600 0 0 {name=p138 lab=FINE2}
C {ipin.sym} 2280 620 0 0 {name=p139 lab=FINE1}
C {ipin.sym} 2280 640 0 0 {name=p140 lab=FINE0}
C {ipin.sym} 2280 660 0 0 {name=p32 lab=CMP_CLK}
C {opin.sym} 2480 400 0 0 {name=p34 lab=CLK_OUT}
C {opin.sym} 2480 420 0 0 {name=p35 lab=DUTY_HI}
C {lab_pin.sym} 2440 340 1 0 {name=l34 lab=VDD}
C {lab_pin.sym} 2440 720 3 0 {name=l35 lab=VSS}
C {opin.sym} 1060 -60 0 0 {name=p36 lab=VCTRL}
C {opin.sym} 1500 -60 0 0 {name=p37 lab=CKV}
C {iopin.sym} -260 600 0 0 {name=p38 lab=VDD}
C {iopin.sym} -260 640 0 0 {name=p39 lab=VSS}
C {capa.sym} -170 120 0 0 {name=Cwire_ref
m=1
value=10f}
C {lab_pin.sym} -170 90 1 0 {name=l36 lab=REF}
C {lab_pin.sym} -170 150 3 0 {name=l37 lab=VSS}
C {capa.sym} 1880 140 0 0 {name=Cwire_div
m=1
value=20f}
C {lab_pin.sym} 1880 110 1 0 {name=l38 lab=DIV}
C {lab_pin.sym} 1880 170 3 0 {name=l39 lab=VSS}
C {capa.sym} 1000 120 0 0 {name=Cwire_vctrl
m=1
value=10f}
C {lab_pin.sym} 1000 90 1 0 {name=l40 lab=VCTRL}
C {lab_pin.sym} 1000 150 3 0 {name=l41 lab=VSS}
C {capa.sym} 1440 120 0 0 {name=Cwire_ckv
m=1
value=20f}
C {lab_pin.sym} 1440 90 1 0 {name=l42 lab=CKV}
C {lab_pin.sym} 1440 150 3 0 {name=l43 lab=VSS}
C {capa.sym} 1800 520 0 0 {name=Cwire_ck2
m=1
value=10f}
C {lab_pin.sym} 1800 490 1 0 {name=l44 lab=CK2}
C {lab_pin.sym} 1800 550 3 0 {name=l45 lab=VSS}
C {capa.sym} 2140 300 0 0 {name=Cwire_ckb
m=1
value=15f}
C {lab_pin.sym} 2140 270 1 0 {name=l46 lab=CKB}
C {lab_pin.sym} 2140 330 3 0 {name=l47 lab=VSS}
C {capa.sym} 2250 300 0 0 {name=Cwire_ckbn
m=1
value=15f}
C {lab_pin.sym} 2250 270 1 0 {name=l48 lab=CKBN}
C {lab_pin.sym} 2250 330 3 0 {name=l49 lab=VSS}
C {ipin.sym} 320 80 0 0 {name=p101 lab=CODE6}
C {ipin.sym} 320 100 0 0 {name=p102 lab=CODE5}
C {ipin.sym} 320 120 0 0 {name=p103 lab=CODE4}
C {ipin.sym} 320 140 0 0 {name=p104 lab=CODE3}
C {ipin.sym} 320 160 0 0 {name=p105 lab=CODE2}
C {ipin.sym} 320 180 0 0 {name=p106 lab=CODE1}
C {ipin.sym} 320 200 0 0 {name=p107 lab=CODE0}
C {ipin.sym} 320 220 0 0 {name=p108 lab=OFFSET_EN}
C {ipin.sym} 320 240 0 0 {name=p109 lab=OFFSET_SCALE1}
C {ipin.sym} 320 260 0 0 {name=p110 lab=OFFSET_SCALE0}
C {ipin.sym} 320 280 0 0 {name=p111 lab=PRECHARGE1}
C {ipin.sym} 320 300 0 0 {name=p112 lab=PRECHARGE0}
C {lab_pin.sym} 400 380 3 0 {name=l113 lab=IREF}
C {lab_pin.sym} 440 380 3 0 {name=l114 lab=VCAL}
C {lab_pin.sym} 480 380 3 0 {name=l115 lab=VSS}
C {ipin.sym} 330 480 0 0 {name=p116 lab=BIAS_EN}
C {ipin.sym} 330 500 0 0 {name=p117 lab=CAL_EN}
C {ipin.sym} 330 520 0 0 {name=p118 lab=CAL_SEL2}
C {ipin.sym} 330 540 0 0 {name=p119 lab=CAL_SEL1}
C {ipin.sym} 330 560 0 0 {name=p120 lab=CAL_SEL0}
C {lab_pin.sym} 510 480 0 1 {name=l121 lab=IREF}
C {lab_pin.sym} 510 500 0 1 {name=l122 lab=IPED}
C {lab_pin.sym} 510 520 0 1 {name=l123 lab=VCAL}
C {lab_pin.sym} 510 540 0 1 {name=l124 lab=VBN}
C {lab_pin.sym} 470 620 3 0 {name=l125 lab=VSS}
C {lab_pin.sym} 1100 100 0 0 {name=l126 lab=IPED}
