fraction-tick pump, detector and bias characterisation

* supplies, one for the blocks under test in each setup and one for drivers
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VDRV vdrv 0 {vdd}

* static controls, each a DC level through a kit inverter
VSUP sup 0 0
VSDN sdn 0 {vdd}
VSOFS sofs 0 {vdd}
VSCAL scal 0 {vdd}
VSSEL1 ssel1 0 {vdd}
VSSEL0 ssel0 0 {vdd}
VSLOW slow 0 {vdd}
VSPRE1 spre1 0 {vdd}
VSPRE0 spre0 0 {vdd}
XDRVUPB sup 0 0 vdrv vdrv upb sky130_fd_sc_hd__inv_1
XDRVUP upb 0 0 vdrv vdrv up sky130_fd_sc_hd__inv_1
XDRVDN sdn 0 0 vdrv vdrv dn sky130_fd_sc_hd__inv_1
XDRVDNB dn 0 0 vdrv vdrv dnb sky130_fd_sc_hd__inv_1
XDOFS sofs 0 0 vdrv vdrv ofs sky130_fd_sc_hd__inv_1
XDCAL scal 0 0 vdrv vdrv calen sky130_fd_sc_hd__inv_1
XDSEL1 ssel1 0 0 vdrv vdrv sel1 sky130_fd_sc_hd__inv_1
XDSEL0 ssel0 0 0 vdrv vdrv sel0 sky130_fd_sc_hd__inv_1
XDPRE1 spre1 0 0 vdrv vdrv pre1 sky130_fd_sc_hd__inv_1
XDPRE0 spre0 0 0 vdrv vdrv pre0 sky130_fd_sc_hd__inv_1
XDLOW slow 0 0 vdrv vdrv lo sky130_fd_sc_hd__inv_1
XDHIGH lo 0 0 vdrv vdrv hi sky130_fd_sc_hd__inv_1

* setup A, pump and bias under static control, code 20
XBIASA hi calen sel1 sel0 irefa vcal vbna vdda 0 bias_gen
VIREFA irefa irefpa 0
XPUMPA up upb dn dnb lo hi lo hi lo lo ofs pre1 pre0 vcal outa c1topa irefpa vdda 0 charge_pump
VOUTA outa 0 1.15
VC1TOPA c1topa 0 1.15
ILOAD vcal 0 0

* setup B, detector driving a pump at the locked phase, DIV 5 ns behind REF
VREFS refs 0 PULSE({vdd} 0 10n 50p 50p 10n 20n)
VDIVS divs 0 PULSE({vdd} 0 15n 50p 50p 10n 20n)
XDREF refs 0 0 vdrv vdrv ref sky130_fd_sc_hd__inv_1
XDDIV divs 0 0 vdrv vdrv div sky130_fd_sc_hd__inv_1
XPFDB ref div upx upbx dnx dnbx vddb 0 pfd
XBIASB hi lo lo lo irefb vcalb vbnb vddb 0 bias_gen
XPUMPB upx upbx dnx dnbx lo hi lo hi lo lo hi lo lo vcalb outb c1topb irefb vddb 0 charge_pump
VOUTB outb 0 1.15
VC1TOPB c1topb 0 1.15

.control
set num_threads=1
option method=trap

* reference current and window
op
let vddv = v(vdda)
set vddv = "$&vddv"
let irefua = -1e6*i(virefa)
set iref = "$&irefua"
let vtop = vddv - 0.25
let vstep = (vtop - 0.75)/16
let vstop = vtop + vstep/4
set vstep = "$&vstep"
set vstop = "$&vstop"
echo "iref_ua = $iref"

* source current over the control window
alter vsup dc = $vddv
dc vouta 0.75 $vstop $vstep
let iup = 1e6*i(vouta)
let upmin = vecmin(iup)
let upmax = vecmax(iup)
let uperr = 100*vecmax(abs(iup/$iref - 1))
echo "up_min_ua = $&upmin"
echo "up_max_ua = $&upmax"
echo "up_error_pct = $&uperr"

* sink current over the control window
alter vsup dc = 0
alter vsdn dc = 0
dc vouta 0.75 $vstop $vstep
let idn = -1e6*i(vouta)
let dnmin = vecmin(idn)
let dnmax = vecmax(idn)
let dnerr = 100*vecmax(abs(idn/$iref - 1))
echo "dn_min_ua = $&dnmin"
echo "dn_max_ua = $&dnmax"
echo "dn_error_pct = $&dnerr"

* offset sink over the control window, a quarter of IREF at code 20
alter vsdn dc = $vddv
alter vsofs dc = 0
dc vouta 0.75 $vstop $vstep
let iofs = -1e6*i(vouta)
let ofsmid = iofs[8]
let ofserr = 100*vecmax(abs(4*iofs/$iref - 1))
echo "offset_ua = $&ofsmid"
echo "offset_error_pct = $&ofserr"
alter vsofs dc = $vddv

* leakage into OUT and C1TOP with the pump idle and VCAL floating
op
let leakout = 1e9*abs(i(vouta))
let leakc1 = 1e9*abs(i(vc1topa))
echo "leak_out_na = $&leakout"
echo "leak_c1top_na = $&leakc1"

* calibration taps and source resistance
alter vscal dc = 0
alter vssel1 dc = $vddv
alter vssel0 dc = $vddv
op
let vtap = v(vcal)
set vlow = "$&vtap"
alter iload dc = 100u
op
let rtap = ($vlow - v(vcal))/100u
set rlow = "$&rtap"
alter iload dc = 0
alter vssel0 dc = 0
op
let vtap = v(vcal)
set vmid = "$&vtap"
alter iload dc = 100u
op
let rtap = ($vmid - v(vcal))/100u
set rmid = "$&rtap"
alter iload dc = 0

* precharge paths from the middle tap, each node held 50 mV below it
let vnear = $vmid - 0.05
set vnear = "$&vnear"
alter vc1topa dc = $vnear
alter vspre1 dc = 0
op
let rpre1 = 0.05/abs(i(vc1topa))
set rpre1 = "$&rpre1"
alter vspre1 dc = $vddv
alter vc1topa dc = 1.15
alter vouta dc = $vnear
alter vspre0 dc = 0
op
let rpre0 = 0.05/abs(i(vouta))
set rpre0 = "$&rpre0"
alter vspre0 dc = $vddv
alter vouta dc = 1.15
alter vssel1 dc = 0
alter vssel0 dc = $vddv
op
let vtap = v(vcal)
set vhigh = "$&vtap"
alter iload dc = 100u
op
let rtap = ($vhigh - v(vcal))/100u
let rmax = max(max($rlow, $rmid), rtap)
alter iload dc = 0
alter vscal dc = $vddv
echo "vcal_low_v = $vlow"
echo "vcal_mid_v = $vmid"
echo "vcal_high_v = $vhigh"
echo "vcal_rs_ohm = $&rmax"
echo "precharge_c1top_ohm = $rpre1"
echo "precharge_out_ohm = $rpre0"

* detector overlap and supply current at the locked phase
let half = $vddv/2
set half = "$&half"
tran 10p 100n
meas tran over1 trig v(dnx) val=$half rise=2 targ v(dnx) val=$half fall=2 > /dev/null
meas tran over2 trig v(dnx) val=$half rise=3 targ v(dnx) val=$half fall=3 > /dev/null
meas tran over3 trig v(dnx) val=$half rise=4 targ v(dnx) val=$half fall=4 > /dev/null
meas tran iddb avg i(vddb) from=40n to=100n > /dev/null
let overps = 1e12*min(min(over1, over2), over3)
let powermw = -1e3*iddb*$vddv
echo "reset_pulse_ps = $&overps"
echo "power_mw = $&powermw"
.endc

.end
