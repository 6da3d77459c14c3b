fraction-tick pump, detector and bias characterisation

* static drivers, setup A and its staircase
.include benches/pump_setup.inc

* setup B, detector driving a pump at the locked phase, DIV 5 ns behind REF, code 26
* The clocks stay still until the last run, so their edges do not slow the staircases.
VDDB vddb 0 {vdd}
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

* source over the window at the top code and the codes in use, sink at the codes in use
* Code 127 goes first so that the leakage run below sees a code in use (60).
set uperr = 0
set dnerr = 0
foreach code 127 12 26 60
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
* We read the third REF period only, because from there on every period repeats it
* (the second still draws 0.03% less at slow). The run stops 3 ns after it, clear of
* the 60 ns edges, because a run that ends on a clock edge can stop with a time step
* too small. The steps follow the truncation error at trtol 1 up to 50 ps, a quarter of
* the time points of a fixed 10 ps step. The pulse then reads up to 5 ps (0.8%) longer than
* in a 5 ps run, against 1 ps at 10 ps, and the power 0.05% higher; no row reads either.
option trtol=1
tran 10p 63n 0 50p
meas tran over trig v(dnx) val=$half rise=3 targ v(dnx) val=$half fall=3 > /dev/null
meas tran iddb avg i(vddb) from=40n to=60n > /dev/null
let overps = 1e12*over
let powermw = -1e3*iddb*$vddv
echo "reset_pulse_ps = $&overps"
echo "power_mw = $&powermw"
.endc

.end
