* bias_gen: resistor-defined reference and pedestal currents, calibration divider

.subckt bias_gen EN CAL_EN CAL_SEL2 CAL_SEL1 CAL_SEL0 IREF IPED VCAL VBN VDD VSS

XINVEN EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_1

* reference voltage, a sixth of VDD
XPDIVEN DIVTOP ENB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDIV0 DIVTOP DIV1 VSS sky130_fd_pr__res_high_po W=0.35 L=78
XRDIV1 DIV1 DIV2 VSS sky130_fd_pr__res_high_po W=0.35 L=78
XRDIV2 DIV2 DIV3 VSS sky130_fd_pr__res_high_po W=0.35 L=78
XRDIV3 DIV3 DIV4 VSS sky130_fd_pr__res_high_po W=0.35 L=78
XRDIV4 DIV4 VREF VSS sky130_fd_pr__res_high_po W=0.35 L=78
XRDIV5 VREF VSS VSS sky130_fd_pr__res_high_po W=0.35 L=78

* error amplifier
XPTAIL TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 $ 5 uA
XPINP AMPD VREF TAIL VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, so the tail clears VG
XPINM VG VS TAIL VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNLOADD AMPD AMPD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNLOADO VG AMPD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCCOMP VG VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* current defined by VREF across the resistor
* The units are the filter's resistor drawn 0.1 um longer, which brings the
* current to 20 uA at tt while Icp R1 still tracks.
XNCORE PB VG VS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ LVT keeps VG low for the amplifier
XRBIAS0 VS RS1 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9
XRBIAS1 RS1 RS2 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9
XRBIAS2 RS2 RS3 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9
XRBIAS3 RS3 RS4 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9
XRBIAS4 RS4 RS5 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9
XRBIAS5 RS5 RS6 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9
XRBIAS6 RS6 RS7 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9
XRBIAS7 RS7 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=6.9
XPCORE PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20 $ matches the pump reference diode

* output sink, a replica of the core branch
XNOUT IREF VG VSO VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XROUT0 VSO RO1 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9
XROUT1 RO1 RO2 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9
XROUT2 RO2 RO3 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9
XROUT3 RO3 RO4 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9
XROUT4 RO4 RO5 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9
XROUT5 RO5 RO6 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9
XROUT6 RO6 RO7 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9
XROUT7 RO7 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=6.9

* NMOS bias (5 uA) and the ring's pedestal reference (20 uA)
XPVBN VBN PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
XNVBN VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20
XNPED IPED VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=80 $ 20 uA, so the ring's bias filter settles in 0.6 us at power-up; long L for output resistance, needs 0.3 V

* start-up
XPSTARTA START ENB PSTART VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, well under 1 uA; two of L=10 in series since the L=20 bin fails at ss
XPSTARTB PSTART ENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNSENSE START VG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNKICK PB START VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ draws current from PB while VG is low

* disable
XNOFFVG VG ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPOFFPB PB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* calibration select, one-hot ground switch for tap k = CAL_SEL
XINVCAL CAL_EN VSS VSS VDD VDD CALENB sky130_fd_sc_hd__inv_1
XINVSEL2 CAL_SEL2 VSS VSS VDD VDD SELB2 sky130_fd_sc_hd__inv_1
XINVSEL1 CAL_SEL1 VSS VSS VDD VDD SELB1 sky130_fd_sc_hd__inv_1
XINVSEL0 CAL_SEL0 VSS VSS VDD VDD SELB0 sky130_fd_sc_hd__inv_1
XDEC0 CALENB CAL_SEL2 CAL_SEL1 CAL_SEL0 VSS VSS VDD VDD TAP0 sky130_fd_sc_hd__nor4_1
XDEC1 CALENB CAL_SEL2 CAL_SEL1 SELB0 VSS VSS VDD VDD TAP1 sky130_fd_sc_hd__nor4_1
XDEC2 CALENB CAL_SEL2 SELB1 CAL_SEL0 VSS VSS VDD VDD TAP2 sky130_fd_sc_hd__nor4_1
XDEC3 CALENB CAL_SEL2 SELB1 SELB0 VSS VSS VDD VDD TAP3 sky130_fd_sc_hd__nor4_1
XDEC4 CALENB SELB2 CAL_SEL1 CAL_SEL0 VSS VSS VDD VDD TAP4 sky130_fd_sc_hd__nor4_1
XDEC5 CALENB SELB2 CAL_SEL1 SELB0 VSS VSS VDD VDD TAP5 sky130_fd_sc_hd__nor4_1
XDEC6 CALENB SELB2 SELB1 CAL_SEL0 VSS VSS VDD VDD TAP6 sky130_fd_sc_hd__nor4_1
XDEC7 CALENB SELB2 SELB1 SELB0 VSS VSS VDD VDD TAP7 sky130_fd_sc_hd__nor4_1

* calibration divider
* VCAL is a fixed node of the chain and the tap is chosen by where the chain is
* grounded, so no switch sits in series with VCAL near the top of the window where
* a transmission gate is weak. With every switch open the chain floats.
XPCALEN CALTOP CALENB VDD VDD sky130_fd_pr__pfet_01v8 W=60 L=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ a fraction of a segment, counted in the upper section
XRCALU0 CALTOP CU1 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALU1 CU1 CU2 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALU2 CU2 CU3 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALU3 CU3 CU4 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALU4 CU4 CU5 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALU5 CU5 CU6 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALU6 CU6 CU7 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALU7 CU7 VCAL VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL1 VCAL CL1 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL2 CL1 CL2 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL3 CL2 CL3 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL4 CL3 CL4 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL5 CL4 CL5 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL6 CL5 CL6 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL7 CL6 CL7 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL8 CL7 CL8 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL9 CL8 CL9 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL10 CL9 CL10 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL11 CL10 CL11 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL12 CL11 CL12 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL13 CL12 CL13 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL14 CL13 CL14 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL15 CL14 CL15 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL16 CL15 BOT0 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL17 BOT0 CL17 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL18 CL17 BOT1 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL19 BOT1 CL19 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL20 CL19 CL20 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL21 CL20 BOT2 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL22 BOT2 CL22 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL23 CL22 CL23 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL24 CL23 BOT3 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL25 BOT3 CL25 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL26 CL25 CL26 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL27 CL26 CL27 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL28 CL27 BOT4 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL29 BOT4 CL29 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL30 CL29 CL30 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL31 CL30 CL31 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL32 CL31 CL32 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL33 CL32 BOT5 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL34 BOT5 CL34 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL35 CL34 CL35 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL36 CL35 CL36 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL37 CL36 CL37 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL38 CL37 CL38 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL39 CL38 CL39 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL40 CL39 BOT6 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL41 BOT6 CL41 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL42 CL41 CL42 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL43 CL42 CL43 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL44 CL43 CL44 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL45 CL44 CL45 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL46 CL45 CL46 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL47 CL46 CL47 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL48 CL47 CL48 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL49 CL48 CL49 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCALL50 CL49 BOT7 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XNTAP0 BOT0 TAP0 VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XNTAP1 BOT1 TAP1 VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XNTAP2 BOT2 TAP2 VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XNTAP3 BOT3 TAP3 VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XNTAP4 BOT4 TAP4 VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XNTAP5 BOT5 TAP5 VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XNTAP6 BOT6 TAP6 VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XNTAP7 BOT7 TAP7 VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58

* wire estimates
CWIREVG VG VSS 5f
CWIREPB PB VSS 5f
CWIREVREF VREF VSS 3f
CWIREIREF IREF VSS 10f
CWIREIPED IPED VSS 10f
CWIREVCAL VCAL VSS 15f

.ends bias_gen
