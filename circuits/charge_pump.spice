* charge_pump: binary source and sink, scaled offset sink, dump follower, precharge switches

.subckt charge_pump UP UPB DN DNB CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 OFFSET_EN
+ OFFSET_SCALE1 OFFSET_SCALE0 PRECHARGE1 PRECHARGE0 VCAL OUT C1TOP IREF VDD VSS

* reference diode, 40 units of 0.5 uA
XPREF IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40 $ long L and low density for 0.25 V headroom at the top

* sink bias, low-voltage cascode mirror at 5 uA
XPBIASN GN IREF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 $ 5 uA
XNCASREF GN VCN NSREF VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same density as the main cascode at code 40
XNREF NSREF GN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=40 $ 40 units of 0.125 uA
XPBIASC VCN IREF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 $ 5 uA
XNBIASC VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the leg drains near 0.3 V
XCVCN VCN VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* code inverters
XINVCODE6 CODE6 VSS VSS VDD VDD CODEB6 sky130_fd_sc_hd__inv_1
XINVCODE5 CODE5 VSS VSS VDD VDD CODEB5 sky130_fd_sc_hd__inv_1
XINVCODE4 CODE4 VSS VSS VDD VDD CODEB4 sky130_fd_sc_hd__inv_1
XINVCODE3 CODE3 VSS VSS VDD VDD CODEB3 sky130_fd_sc_hd__inv_1
XINVCODE2 CODE2 VSS VSS VDD VDD CODEB2 sky130_fd_sc_hd__inv_1
XINVCODE1 CODE1 VSS VSS VDD VDD CODEB1 sky130_fd_sc_hd__inv_1
XINVCODE0 CODE0 VSS VSS VDD VDD CODEB0 sky130_fd_sc_hd__inv_1

* leg gate selection, each gate on its mirror or held off at a rail
XGPN6 IREF CODE6 GP6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPP6 IREF CODEB6 GP6 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPOFF6 GP6 CODE6 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNN6 GN CODE6 GN6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNP6 GN CODEB6 GN6 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNOFF6 GN6 CODEB6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPN5 IREF CODE5 GP5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPP5 IREF CODEB5 GP5 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPOFF5 GP5 CODE5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNN5 GN CODE5 GN5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNP5 GN CODEB5 GN5 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNOFF5 GN5 CODEB5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPN4 IREF CODE4 GP4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPP4 IREF CODEB4 GP4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPOFF4 GP4 CODE4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNN4 GN CODE4 GN4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNP4 GN CODEB4 GN4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNOFF4 GN4 CODEB4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPN3 IREF CODE3 GP3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPP3 IREF CODEB3 GP3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPOFF3 GP3 CODE3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNN3 GN CODE3 GN3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNP3 GN CODEB3 GN3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNOFF3 GN3 CODEB3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPN2 IREF CODE2 GP2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPP2 IREF CODEB2 GP2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPOFF2 GP2 CODE2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNN2 GN CODE2 GN2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNP2 GN CODEB2 GN2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNOFF2 GN2 CODEB2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPN1 IREF CODE1 GP1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPP1 IREF CODEB1 GP1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPOFF1 GP1 CODE1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNN1 GN CODE1 GN1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNP1 GN CODEB1 GN1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNOFF1 GN1 CODEB1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPN0 IREF CODE0 GP0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPP0 IREF CODEB0 GP0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGPOFF0 GP0 CODE0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNN0 GN CODE0 GN0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNP0 GN CODEB0 GN0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGNOFF0 GN0 CODEB0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* source legs, 0.5 uA a unit
XPSRC6 PS GP6 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=64
XPSRC5 PS GP5 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32
XPSRC4 PS GP4 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
XPSRC3 PS GP3 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
XPSRC2 PS GP2 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
XPSRC1 PS GP1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XPSRC0 PS GP0 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* source steering
XPUP PS UPB OUT VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 80 mV at 63.5 uA, so the legs keep their headroom at the top
XPUPDUMP PS UP DUMP VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sink legs, 0.125 uA a unit, and cascode
XNSNK6 NS GN6 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=256
XNSNK5 NS GN5 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=128
XNSNK4 NS GN4 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64
XNSNK3 NS GN3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
XNSNK2 NS GN2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XNSNK1 NS GN1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XNSNK0 NS GN0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XNCAS NC VCN NS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ flattens the sink over the window

* sink steering
XNDN OUT DN NC VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDNDUMP DUMP DNB NC VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* offset sink, a quarter of the code
XNOFS6 NO GN6 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64
XNOFS5 NO GN5 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
XNOFS4 NO GN4 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XNOFS3 NO GN3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XNOFS2 NO GN2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XNOFS1 NO GN1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XNOFS0 NO GN0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* offset scale banks, Icp/32 and Icp/16
* The three lowest bits have no leg in the Icp/32 bank and the two lowest none in
* the Icp/16 bank. That leaves the offset under 1% low at the codes in use.
XNSCA6 NSA GN6 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XNSCA5 NSA GN5 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XNSCA4 NSA GN4 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XNSCA3 NSA GN3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSCB6 NSB GN6 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XNSCB5 NSB GN5 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XNSCB4 NSB GN4 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XNSCB3 NSB GN3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XNSCB2 NSB GN2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSCAEN NO OFFSET_SCALE0 NSA VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNSCBEN NO OFFSET_SCALE1 NSB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNCASOFS NCO VCN NO VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNOFSEN OUT OFFSET_EN NCO VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dump follower
* The idle source and sink currents are steered into DUMP, which tracks OUT,
* so the leg drains never move and no charge is shared when a switch flips.
* While UP alone is on, the follower supplies the whole sink current, so its tail
* is twice the code's current plus 5 uA and DUMP holds at every code. Its output
* resistance is 1/gm, so the pair runs near weak inversion to keep DUMP within
* a few tens of millivolts of OUT.
XNTAILB TAIL GN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 $ 5 uA floor for small codes
XNTAIL6 TAIL GN6 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=128
XNTAIL5 TAIL GN5 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=64
XNTAIL4 TAIL GN4 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32
XNTAIL3 TAIL GN3 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
XNTAIL2 TAIL GN2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
XNTAIL1 TAIL GN1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
XNTAIL0 TAIL GN0 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XNINP FOLD OUT TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ LVT keeps the tail in saturation at the window's bottom, wide for gm
XNINM DUMP DUMP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPLOADD FOLD FOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPLOADO DUMP FOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ LVT lifts FOLD, so the input pair stays out of triode at the window's top
XCDUMP DUMP VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* precharge switches
XINVPRE0 PRECHARGE0 VSS VSS VDD VDD PRECHARGEB0 sky130_fd_sc_hd__inv_1
XINVPRE1 PRECHARGE1 VSS VSS VDD VDD PRECHARGEB1 sky130_fd_sc_hd__inv_1
XNPRE0 OUT PRECHARGE0 VCAL VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPPRE0 OUT PRECHARGEB0 VCAL VDD sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ C2 and the ladder only
XNPRE1 C1TOP PRECHARGE1 VCAL VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPPRE1 C1TOP PRECHARGEB1 VCAL VDD sky130_fd_pr__pfet_01v8 W=60 L=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ about 200 ohm across the window for the 250 pF of C1

* wire estimates
CWIREOUT OUT VSS 10f
CWIREPS PS VSS 10f
CWIRENC NC VSS 10f
CWIREDUMP DUMP VSS 8f
CWIREIREF IREF VSS 12f
CWIREGN GN VSS 12f

.ends charge_pump
