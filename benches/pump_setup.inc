* pump and bias under static control, shared by the pump_dc and pump_offset decks

* supplies for setup A and the drivers
VDDA vdda 0 {vdd}
VDRV vdrv 0 {vdd}

* static controls, each a DC level through a kit inverter (source high drives the pin low)
VSUP sup 0 0
VSDN sdn 0 {vdd}
VSOFS sofs 0 {vdd}
VSSC1 ssc1 0 {vdd}
VSSC0 ssc0 0 {vdd}
VSCAL scal 0 {vdd}
VSSEL2 ssel2 0 {vdd}
VSSEL1 ssel1 0 {vdd}
VSSEL0 ssel0 0 {vdd}
VSPRE1 spre1 0 {vdd}
VSPRE0 spre0 0 {vdd}
VSC6 sc6 0 {vdd}
VSC5 sc5 0 {vdd}
VSC4 sc4 0 0
VSC3 sc3 0 0
VSC2 sc2 0 {vdd}
VSC1 sc1 0 0
VSC0 sc0 0 {vdd}
VSLOW slow 0 {vdd}
XDRVUPB sup 0 0 vdrv vdrv upb sky130_fd_sc_hd__inv_1
XDRVUP upb 0 0 vdrv vdrv up sky130_fd_sc_hd__inv_1
XDRVDN sdn 0 0 vdrv vdrv dn sky130_fd_sc_hd__inv_1
XDRVDNB dn 0 0 vdrv vdrv dnb sky130_fd_sc_hd__inv_1
XDOFS sofs 0 0 vdrv vdrv ofs sky130_fd_sc_hd__inv_1
XDSC1 ssc1 0 0 vdrv vdrv sc1p sky130_fd_sc_hd__inv_1
XDSC0 ssc0 0 0 vdrv vdrv sc0p sky130_fd_sc_hd__inv_1
XDCAL scal 0 0 vdrv vdrv calen sky130_fd_sc_hd__inv_1
XDSEL2 ssel2 0 0 vdrv vdrv sel2 sky130_fd_sc_hd__inv_1
XDSEL1 ssel1 0 0 vdrv vdrv sel1 sky130_fd_sc_hd__inv_1
XDSEL0 ssel0 0 0 vdrv vdrv sel0 sky130_fd_sc_hd__inv_1
XDPRE1 spre1 0 0 vdrv vdrv pre1 sky130_fd_sc_hd__inv_1
XDPRE0 spre0 0 0 vdrv vdrv pre0 sky130_fd_sc_hd__inv_1
XDC6 sc6 0 0 vdrv vdrv c6 sky130_fd_sc_hd__inv_1
XDC5 sc5 0 0 vdrv vdrv c5 sky130_fd_sc_hd__inv_1
XDC4 sc4 0 0 vdrv vdrv c4 sky130_fd_sc_hd__inv_1
XDC3 sc3 0 0 vdrv vdrv c3 sky130_fd_sc_hd__inv_1
XDC2 sc2 0 0 vdrv vdrv c2 sky130_fd_sc_hd__inv_1
XDC1 sc1 0 0 vdrv vdrv c1 sky130_fd_sc_hd__inv_1
XDC0 sc0 0 0 vdrv vdrv c0 sky130_fd_sc_hd__inv_1
XDLOW slow 0 0 vdrv vdrv lo sky130_fd_sc_hd__inv_1
XDHIGH lo 0 0 vdrv vdrv hi sky130_fd_sc_hd__inv_1

* setup A, pump and bias under static control
XBIASA hi calen sel2 sel1 sel0 irefa ipeda vcal vbna vdda 0 bias_gen
VIREFA irefa irefpa 0
XPUMPA up upb dn dnb c6 c5 c4 c3 c2 c1 c0 ofs sc1p sc0p pre1 pre0 vcal outa c1topa irefpa vdda 0 charge_pump
* OUT held by a staircase from 1.05 V to VDD - 0.25 V in eight steps, 6 us apart, each read 3 us in
* The sweeps run as transients because a DC sweep needs gmin stepping at every point
* with the bias generator's output on IREF, which costs minutes a corner. The sink's
* gate line (about 18 pF on a 5 uA diode) settles with about 0.4 us, hence the 3 us.
* Each step is a 100 ns ramp. Steps of 1 ns left the readings 3 us later up to 1.3% off the
* operating point at the same OUT (the offset sink at code 12, the source at code 26 by 0.8%),
* and the ramps read within 0.1% of it with 70% of the time points.
VOUTA outa stair 0
VSTAIR stair 0 PWL(0 1.05 3u {1.05+0*(vdd-1.30)/8} 3.1u {1.05+1*(vdd-1.30)/8} 9u {1.05+1*(vdd-1.30)/8} 9.1u {1.05+2*(vdd-1.30)/8} 15u {1.05+2*(vdd-1.30)/8} 15.1u {1.05+3*(vdd-1.30)/8} 21u {1.05+3*(vdd-1.30)/8} 21.1u {1.05+4*(vdd-1.30)/8} 27u {1.05+4*(vdd-1.30)/8} 27.1u {1.05+5*(vdd-1.30)/8} 33u {1.05+5*(vdd-1.30)/8} 33.1u {1.05+6*(vdd-1.30)/8} 39u {1.05+6*(vdd-1.30)/8} 39.1u {1.05+7*(vdd-1.30)/8} 45u {1.05+7*(vdd-1.30)/8} 45.1u {1.05+8*(vdd-1.30)/8})
VC1TOPA c1topa 0 1.3
ILOAD vcal 0 0
* the ring's pedestal diode, about a PMOS gate-source voltage below VDD, as a source to read the current
VPED vdda ipeda 0.7
