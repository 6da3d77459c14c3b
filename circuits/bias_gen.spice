* bias_gen: resistor-defined reference current and calibration divider

.subckt bias_gen EN CAL_EN CAL_SEL1 CAL_SEL0 IREF VCAL VBN VDD VSS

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

* spare NMOS bias, 5 uA
XPVBN VBN PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
XNVBN VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20

* start-up
XPSTARTA START ENB PSTART VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, well under 1 uA; two of L=10 in series since the L=20 bin fails at ss
XPSTARTB PSTART ENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNSENSE START VG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNKICK PB START VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ draws current from PB while VG is low

* disable
XNOFFVG VG ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPOFFPB PB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* calibration select
XINVCAL CAL_EN VSS VSS VDD VDD CALENB sky130_fd_sc_hd__inv_1
XINVSEL1 CAL_SEL1 VSS VSS VDD VDD SELB1 sky130_fd_sc_hd__inv_1
XINVSEL0 CAL_SEL0 VSS VSS VDD VDD SELB0 sky130_fd_sc_hd__inv_1
XNORLOW CALENB CAL_SEL1 CAL_SEL0 VSS VSS VDD VDD TAPLOW sky130_fd_sc_hd__nor3_1
XNORHIGH CALENB SELB1 CAL_SEL0 VSS VSS VDD VDD TAPHIGH sky130_fd_sc_hd__nor3_1
XNORMID CALENB SELB0 VSS VSS VDD VDD TAPMID sky130_fd_sc_hd__nor2_1

* calibration divider
* VCAL is a fixed node of the chain and the tap is chosen by where the chain is
* grounded, so no switch sits in series with VCAL near mid-rail where a
* transmission gate is weak. With every switch open the chain floats.
XPCALEN CALTOP CALENB VDD VDD sky130_fd_pr__pfet_01v8 W=60 L=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ about one segment, counted in the upper section
XRCAL0 CALTOP CU1 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL1 CU1 CU2 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL2 CU2 CU3 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL3 CU3 CU4 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL4 CU4 CU5 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL5 CU5 CU6 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL6 CU6 CU7 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL7 CU7 CU8 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL8 CU8 CU9 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL9 CU9 CU10 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL10 CU10 VCAL VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL11 VCAL CL1 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL12 CL1 CL2 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL13 CL2 CL3 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL14 CL3 CL4 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL15 CL4 CL5 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL16 CL5 CL6 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL17 CL6 CL7 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL18 CL7 CL8 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL19 CL8 CL9 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL20 CL9 CL10 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL21 CL10 CL11 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL22 CL11 CL12 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL23 CL12 CL13 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL24 CL13 CL14 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL25 CL14 CL15 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL26 CL15 CL16 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL27 CL16 BOTLOW VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL28 BOTLOW CM1 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL29 CM1 CM2 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL30 CM2 CM3 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL31 CM3 BOTMID VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL32 BOTMID CH1 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL33 CH1 CH2 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL34 CH2 CH3 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL35 CH3 CH4 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL36 CH4 CH5 VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XRCAL37 CH5 BOTHIGH VSS sky130_fd_pr__res_high_po W=5.73 L=1 m=2
XNTAPLOW BOTLOW TAPLOW VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XNTAPMID BOTMID TAPMID VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XNTAPHIGH BOTHIGH TAPHIGH VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58

* wire estimates
CWIREVG VG VSS 5f
CWIREPB PB VSS 5f
CWIREVREF VREF VSS 3f
CWIREIREF IREF VSS 10f
CWIREVCAL VCAL VSS 15f

.ends bias_gen
