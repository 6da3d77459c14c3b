* Duty trim driver for CLK_OUT

.subckt duty_trim_driver CKB CKBN THERM7N THERM6N THERM5N THERM4N THERM3N THERM2N THERM1N FINE3 FINE2 FINE1 FINE0 OUT VDD VSS

* trim path, fine stage
XMPA_trim trim_pa CKB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ well below the base, so the fine node still swings at slow from a 42% input
XMNA_trim trim_na CKB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same, for n mobility
XRUA_trim trim_pa trim_a VSS sky130_fd_pr__res_high_po w=0.69 l=1.0  $ base pull-up, 1.0 kohm as the short stub gave, at a length the kit draws
XRDA_trim trim_na trim_a VSS sky130_fd_pr__res_high_po w=0.69 l=1.0  $ base pull-down, same as the pull-up
XMPA0_trim trim_pu0 FINE0 trim_pa VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ scales with its leg
XRUA0_trim trim_pu0 trim_a VSS sky130_fd_pr__res_high_po w=0.35 l=24.6  $ unit leg
XMNA0_trim trim_pd0 FINE0 trim_na VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ scales with its leg
XRDA0_trim trim_pd0 trim_a VSS sky130_fd_pr__res_high_po w=0.35 l=24.6  $ same as the pull-up leg
XMPA1_trim trim_pu1 FINE1 trim_pa VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ scales with its leg
XRUA1_trim trim_pu1 trim_a VSS sky130_fd_pr__res_high_po w=0.35 l=11.26  $ weight 2, 4% stronger to stay binary
XMNA1_trim trim_pd1 FINE1 trim_na VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ scales with its leg
XRDA1_trim trim_pd1 trim_a VSS sky130_fd_pr__res_high_po w=0.35 l=11.26  $ same as the pull-up leg
XMPA2_trim trim_pu2 FINE2 trim_pa VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ scales with its leg
XRUA2_trim trim_pu2 trim_a VSS sky130_fd_pr__res_high_po w=0.35 l=4.59  $ weight 4, 13% stronger to stay binary
XMNA2_trim trim_pd2 FINE2 trim_na VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ scales with its leg
XRDA2_trim trim_pd2 trim_a VSS sky130_fd_pr__res_high_po w=0.35 l=4.59  $ same as the pull-up leg
XMPA3_trim trim_pu3 FINE3 trim_pa VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66  $ scales with its leg
XRUA3_trim trim_pu3 trim_a VSS sky130_fd_pr__res_high_po w=0.35 l=1.4  $ weight 8, 29% stronger to stay binary
XMNA3_trim trim_pd3 FINE3 trim_na VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ scales with its leg
XRDA3_trim trim_pd3 trim_a VSS sky130_fd_pr__res_high_po w=0.35 l=1.4  $ same as the pull-up leg
XCA_trim trim_a VSS sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8  $ fine range past every coarse step at every corner (12 ps of overlap at the least, tt codes 15 and 16)

* trim path, coarse stage
XMPB_trim trim_pb trim_a VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ well below the segment resistance
XMNB_trim trim_nb trim_a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same, for n mobility
XRUB_trim trim_pb trim_b VSS sky130_fd_pr__res_high_po w=0.35 l=7.01  $ base pull-up
XRDB_trim trim_nb trim_b VSS sky130_fd_pr__res_high_po w=0.35 l=7.01  $ base pull-down
XMPB1_trim trim_su1 THERM1N trim_pb VDD sky130_fd_pr__pfet_01v8 w=0.72 l=0.15 ad=0.2088 as=0.2088 pd=2.02 ps=2.02  $ an eighth of its segment
XRUB1_trim trim_su1 trim_b VSS sky130_fd_pr__res_high_po w=0.35 l=15.21  $ graded for equal segment steps, all legs 12% longer for range at 400 MHz
XMNB1_trim trim_sd1 THERM1N trim_nb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ an eighth of its segment
XRDB1_trim trim_sd1 trim_b VSS sky130_fd_pr__res_high_po w=0.35 l=15.21  $ same as the pull-up segment
XMPB2_trim trim_su2 THERM2N trim_pb VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78  $ an eighth of its segment
XRUB2_trim trim_su2 trim_b VSS sky130_fd_pr__res_high_po w=0.35 l=6.23  $ graded for equal segment steps, all legs 12% longer for range at 400 MHz
XMNB2_trim trim_sd2 THERM2N trim_nb VSS sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad=0.1769 as=0.1769 pd=1.8 ps=1.8  $ an eighth of its segment
XRDB2_trim trim_sd2 trim_b VSS sky130_fd_pr__res_high_po w=0.35 l=6.23  $ same as the pull-up segment
XMPB3_trim trim_su3 THERM3N trim_pb VDD sky130_fd_pr__pfet_01v8 w=3.66 l=0.15 ad=1.0614 as=1.0614 pd=7.9 ps=7.9  $ an eighth of its segment
XRUB3_trim trim_su3 trim_b VSS sky130_fd_pr__res_high_po w=0.35 l=2.12  $ graded for equal segment steps, all legs 12% longer for range at 400 MHz
XMNB3_trim trim_sd3 THERM3N trim_nb VSS sky130_fd_pr__nfet_01v8 w=1.41 l=0.15 ad=0.4089 as=0.4089 pd=3.4 ps=3.4  $ an eighth of its segment
XRDB3_trim trim_sd3 trim_b VSS sky130_fd_pr__res_high_po w=0.35 l=2.12  $ same as the pull-up segment
XMPB4_trim trim_su4 THERM4N trim_pb VDD sky130_fd_pr__pfet_01v8 w=3.24 l=0.15 ad=0.9396 as=0.9396 pd=7.06 ps=7.06  $ an eighth of its segment
XRUB4_trim trim_su4 trim_b VSS sky130_fd_pr__res_high_po w=0.35 l=2.53  $ graded for equal segment steps, all legs 12% longer for range at 400 MHz
XMNB4_trim trim_sd4 THERM4N trim_nb VSS sky130_fd_pr__nfet_01v8 w=1.24 l=0.15 ad=0.3596 as=0.3596 pd=3.06 ps=3.06  $ an eighth of its segment
XRDB4_trim trim_sd4 trim_b VSS sky130_fd_pr__res_high_po w=0.35 l=2.53  $ same as the pull-up segment
XMPB5_trim trim_su5 THERM5N trim_pb VDD sky130_fd_pr__pfet_01v8 w=1.41 l=0.15 ad=0.4089 as=0.4089 pd=3.4 ps=3.4  $ an eighth of its segment
XRUB5_trim trim_su5 trim_b VSS sky130_fd_pr__res_high_po w=0.35 l=7.2  $ graded for equal segment steps, all legs 12% longer for range at 400 MHz
XMNB5_trim trim_sd5 THERM5N trim_nb VSS sky130_fd_pr__nfet_01v8 w=0.54 l=0.15 ad=0.1566 as=0.1566 pd=1.66 ps=1.66  $ an eighth of its segment
XRDB5_trim trim_sd5 trim_b VSS sky130_fd_pr__res_high_po w=0.35 l=7.2  $ same as the pull-up segment
XMPB6_trim trim_su6 THERM6N trim_pb VDD sky130_fd_pr__pfet_01v8 w=0.59 l=0.15 ad=0.1711 as=0.1711 pd=1.76 ps=1.76  $ an eighth of its segment
XRUB6_trim trim_su6 trim_b VSS sky130_fd_pr__res_high_po w=0.35 l=18.76  $ graded for equal segment steps, all legs 12% longer for range at 400 MHz
XMNB6_trim trim_sd6 THERM6N trim_nb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ an eighth of its segment
XRDB6_trim trim_sd6 trim_b VSS sky130_fd_pr__res_high_po w=0.35 l=18.76  $ same as the pull-up segment
XMPB7_trim trim_su7 THERM7N trim_pb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ an eighth of its segment
XRUB7_trim trim_su7 trim_b VSS sky130_fd_pr__res_high_po w=0.35 l=37.42  $ graded for equal segment steps, all legs 12% longer for range at 400 MHz
XMNB7_trim trim_sd7 THERM7N trim_nb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ an eighth of its segment
XRDB7_trim trim_sd7 trim_b VSS sky130_fd_pr__res_high_po w=0.35 l=37.42  $ same as the pull-up segment

* output chain
* The complement branch and its weak cross-coupled pairs only shape the edges now. Without them the
* trim range fell from about +/-11% to +/-7% of duty at 400 MHz, so they stay.
XMN_SPLIT split trim_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small, its input edge is slow
XMP_SPLIT split trim_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=7.18 ps=7.18  $ ratio centres the duty at code 64 with the stronger output stage
XMN_TRUE1 true1 split VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ long, trimmed for complement skew
XMP_TRUE1 true1 split VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ trimmed for complement skew
XMN_COMP1 split VDD comp1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ pass gate delay matches the inverter
XMP_COMP1 split VSS comp1 VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ carries the rising edge
XMN_ALIGN1 true1 comp1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pair pulls the edges together
XMP_ALIGN1 true1 comp1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ weak
XMN_ALIGN2 comp1 true1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak
XMP_ALIGN2 comp1 true1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ weak
XMN_TRUE2 true2 true1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fanout near 3
XMP_TRUE2 true2 true1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ fanout near 3
XMN_COMP2 comp2 comp1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches the true side
XMP_COMP2 comp2 comp1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches the true side
XMN_ALIGN3 true2 comp2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak
XMP_ALIGN3 true2 comp2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ weak
XMN_ALIGN4 comp2 true2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak
XMP_ALIGN4 comp2 true2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ weak
XMN_OUT OUT true2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 200 fF at 600 MHz in about 100 ps
XMP_OUT OUT true2 VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58  $ the sensor averages the edge shapes too, so the rise is matched to the fall (at 2 to 1 the average sat 0.8% of duty low)

* CKBN sees the same input load as CKB
XMPA_dummy dummy_a CKBN VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ copy of the CKB input
XMNA_dummy dummy_a CKBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of the CKB input
XCA_dummy dummy_a VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ stands in for the stage load

* replica of the converter clock input

* wire estimates
Cwire_trim_a trim_a VSS 2f
Cwire_trim_b trim_b VSS 2f
Cwire_out OUT VSS 10f

.ends duty_trim_driver
