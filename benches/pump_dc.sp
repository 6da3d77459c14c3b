fraction-tick pump, detector and bias characterisation

* supplies, one for the blocks under test in each setup and one for drivers
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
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
VOUTA outa stair 0
VSTAIR stair 0 PWL(0 1.05 3u {1.05+0*(vdd-1.30)/8} 3.001u {1.05+1*(vdd-1.30)/8} 9u {1.05+1*(vdd-1.30)/8} 9.001u {1.05+2*(vdd-1.30)/8} 15u {1.05+2*(vdd-1.30)/8} 15.001u {1.05+3*(vdd-1.30)/8} 21u {1.05+3*(vdd-1.30)/8} 21.001u {1.05+4*(vdd-1.30)/8} 27u {1.05+4*(vdd-1.30)/8} 27.001u {1.05+5*(vdd-1.30)/8} 33u {1.05+5*(vdd-1.30)/8} 33.001u {1.05+6*(vdd-1.30)/8} 39u {1.05+6*(vdd-1.30)/8} 39.001u {1.05+7*(vdd-1.30)/8} 45u {1.05+7*(vdd-1.30)/8} 45.001u {1.05+8*(vdd-1.30)/8})
VC1TOPA c1topa 0 1.3
ILOAD vcal 0 0
* the ring's pedestal diode, about a PMOS gate-source voltage below VDD, as a source to read the current
VPED vdda ipeda 0.7

* setup B, detector driving a pump at the locked phase, DIV 5 ns behind REF, code 26
* The clocks stay still until the last run, so their edges do not slow the staircases.
VREFS refs 0 PULSE({vdd} 0 1 50p 50p 10n 20n)
VDIVS divs 0 PULSE({vdd} 0 1 50p 50p 10n 20n)
XDREF refs 0 0 vdrv vdrv ref sky130_fd_sc_hd__inv_1
XDDIV divs 0 0 vdrv vdrv div sky130_fd_sc_hd__inv_1
XPFDB ref div upx upbx dnx dnbx vddb 0 pfd
XBIASB hi lo lo lo lo irefb ipedb vcalb vbnb vddb 0 bias_gen
XPEDB ipedb ipedb vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPUMPB upx upbx dnx dnbx lo lo hi hi lo hi lo hi lo lo lo lo vcalb outb c1topb irefb vddb 0 charge_pump
VOUTB outb 0 1.3
VC1TOPB c1topb 0 1.3

.control
set num_threads=1
option method=trap

* reference currents and the control window, 1.05 V to VDD - 0.25 V
alter vddb dc = 0
op
let vddv = v(vdda)
set vddv = "$&vddv"
let irefua = -1e6*i(virefa)
let ipedua = 1e6*i(vped)
set iref = "$&irefua"
echo "iref_ua = $&irefua"
echo "iped_ua = $&ipedua"
let vstep = (vddv - 1.30)/8
let vlist = 1.05 + vstep*vector(9)
echo "vctrl_v" $&vlist

* source over the window at the codes in use and at the top code, sink and offset at the codes in use
set uperr = 0
set dnerr = 0
set ofsworst = 0
foreach code 12 26 60 127
  let rest = $code
  let unit = $iref/40
  foreach k 6 5 4 3 2 1 0
    let weight = 2^$k
    let bit = floor(rest/weight)
    let rest = rest - bit*weight
    let level = $vddv*(1 - bit)
    alter vsc$k dc = $&level
  end
  let nominal = $code*unit
  set nominal = "$&nominal"

  alter vsup dc = $vddv
  tran 6u 48u
  linearize i(vouta) v(xpumpa.dump) v(outa)
  let iup = 1e6*i(vouta)[0,8]
  let dump = 1e3*abs(v(xpumpa.dump)[0,8] - v(outa)[0,8])
  let err = 100*vecmax(abs(iup/$nominal - 1))
  let dmax = vecmax(dump)
  if $code < 100
    if err > $uperr
      set uperr = "$&err"
    end
  else
    set dumpmv = "$&dmax"
    set uptop = "$&err"
  end
  echo "code $code up_ua" $&iup
  echo "code $code dump_mv" $&dump
  alter vsup dc = 0

  if $code < 100
    alter vsdn dc = 0
    tran 6u 48u
    linearize i(vouta)
    let idn = -1e6*i(vouta)[0,8]
    let err = 100*vecmax(abs(idn/$nominal - 1))
    if err > $dnerr
      set dnerr = "$&err"
    end
    echo "code $code dn_ua" $&idn
    alter vsdn dc = $vddv
  end
end
echo "up_error_pct = $uperr"
echo "dn_error_pct = $dnerr"
echo "up_error_top_code_pct = $uptop"
echo "dump_error_top_code_mv = $dumpmv"

* offset sink at each OFFSET_SCALE S against (8 + S)/32 of the code's current
alter vsofs dc = 0
foreach scale 0 1 2 3
  let high1 = floor($scale/2)
  let high0 = $scale - 2*high1
  let level = $vddv*(1 - high1)
  alter vssc1 dc = $&level
  let level = $vddv*(1 - high0)
  alter vssc0 dc = $&level
  set serr = 0
  foreach code 12 26 60
    let rest = $code
    foreach k 6 5 4 3 2 1 0
      let weight = 2^$k
      let bit = floor(rest/weight)
      let rest = rest - bit*weight
      let level = $vddv*(1 - bit)
      alter vsc$k dc = $&level
    end
    tran 6u 48u
    linearize i(vouta)
    let design = (8 + $scale)*$code*$iref/(32*40)
    let iofs = -1e6*i(vouta)[0,8]
    let err = 100*vecmax(abs(iofs/design - 1))
    if err > $serr
      set serr = "$&err"
    end
    echo "code $code offset_scale{$scale}_ua" $&iofs
  end
  echo "offset_scale{$scale}_error_pct = $serr"
  if $serr > $ofsworst
    set ofsworst = "$serr"
  end
end
echo "offset_error_worst_pct = $ofsworst"
alter vssc1 dc = $vddv
alter vssc0 dc = $vddv
alter vsofs dc = $vddv

* leakage into OUT and C1TOP with the pump idle and VCAL floating
op
let leakout = 1e9*abs(i(vouta))
let leakc1 = 1e9*abs(i(vc1topa))
echo "leak_out_na = $&leakout"
echo "leak_c1top_na = $&leakc1"

* calibration taps and their source resistance, 100 uA drawn
alter vscal dc = 0
set rmax = 0
foreach k 0 1 2 3 4 5 6 7
  let rest = $k
  foreach j 2 1 0
    let weight = 2^$j
    let bit = floor(rest/weight)
    let rest = rest - bit*weight
    let level = $vddv*(1 - bit)
    alter vssel$j dc = $&level
  end
  op
  let vtap = v(vcal)
  set vtap = "$&vtap"
  alter iload dc = 100u
  op
  let rtap = ($vtap - v(vcal))/100u
  alter iload dc = 0
  if rtap > $rmax
    set rmax = "$&rtap"
  end
  echo "vcal_v_tap$k = $vtap"
  echo "vcal_ohm_tap$k = $&rtap"
end
echo "vcal_rs_ohm = $rmax"

* precharge paths from tap 7, divider and switch together, each node held 50 mV below the tap
let vnear = $vtap - 0.05
set vnear = "$&vnear"
alter vc1topa dc = $vnear
alter vspre1 dc = 0
op
let rpre1 = 0.05/abs(i(vc1topa))
set rpre1 = "$&rpre1"
alter vspre1 dc = $vddv
alter vc1topa dc = 1.3
let vheld = $vtap - 1.10
set vheld = "$&vheld"
alter vouta dc = $vheld
alter vspre0 dc = 0
op
let rpre0 = 0.05/abs(i(vouta))
set rpre0 = "$&rpre0"
alter vspre0 dc = $vddv
alter vouta dc = 0
alter vscal dc = $vddv
echo "precharge_c1top_ohm = $rpre1"
echo "precharge_out_ohm = $rpre0"

* detector overlap and supply current at the locked phase
alter vddb dc = $vddv
alter @vrefs[pulse] = [ $vddv 0 10n 50p 50p 10n 20n ]
alter @vdivs[pulse] = [ $vddv 0 15n 50p 50p 10n 20n ]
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
