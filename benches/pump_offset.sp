fraction-tick pump offset sink at each OFFSET_SCALE

* static drivers, pump and bias, staircase on OUT
.include benches/pump_setup.inc

.control
set num_threads=1
option method=trap

* reference current
op
let vddv = v(vdda)
set vddv = "$&vddv"
let irefua = -1e6*i(virefa)
set iref = "$&irefua"
echo "iref_ua = $&irefua"

* offset sink at each OFFSET_SCALE S against (8 + S)/32 of the code's current
set ofsworst = 0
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
.endc

.end
