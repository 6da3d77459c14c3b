osc: ring oscillator bands over the control window, with buffer and divider loads
.include $ROOT/circuits/vco.spice

* supplies
Vdd VDD 0 {vdd}
Vlogic VLOGIC 0 {vdd}

* VCTRL through the loop filter's output impedance
Vtune TUNE 0 dc 1.15
XRTUNE TUNE VCTRL 0 sky130_fd_pr__res_high_po W=1 L=33
XCTUNE VCTRL 0 sky130_fd_pr__cap_mim_m3_1 W=17.3 L=17.3

* band code through kit inverters
Vband3 NB3 0 dc 0
Vband2 NB2 0 dc 0
Vband1 NB1 0 dc 0
Vband0 NB0 0 dc 0
XDRV3 NB3 0 0 VLOGIC VLOGIC BAND3 sky130_fd_sc_hd__inv_1
XDRV2 NB2 0 0 VLOGIC VLOGIC BAND2 sky130_fd_sc_hd__inv_1
XDRV1 NB1 0 0 VLOGIC VLOGIC BAND1 sky130_fd_sc_hd__inv_1
XDRV0 NB0 0 0 VLOGIC VLOGIC BAND0 sky130_fd_sc_hd__inv_1

XVCO VCTRL BAND3 BAND2 BAND1 BAND0 CKV VDD 0 vco

* mmd first cell and div2 inputs, with routing
XLOAD1 CKV 0 0 VLOGIC VLOGIC LOAD1 sky130_fd_sc_hd__inv_2
XLOAD2 CKV 0 0 VLOGIC VLOGIC LOAD2 sky130_fd_sc_hd__inv_2
CWIRECKV CKV 0 10f

* known answer for the period measurement, 1.25 GHz
Vreference REFERENCE 0 pulse(0 {vdd} 0 50p 50p 350p 800p)

* A zero on P1 breaks the ring's symmetric operating point so that it starts at once.
.ic v(xvco.p1)=0

.control
set num_threads=1
option method=trap
let supply = @vdd[dc]
let half = supply/2
let window_low = 0.75
let window_high = supply - 0.25
let window_mid = (window_low + window_high)/2
let f_lo = vector(16)
let f_hi = vector(16)
let vring_top = 0
let power = 0
let kvco = 0
let failures = 0
let f_minus = 0

* Every point runs 36 ns at 6 ps steps and averages the periods after 12 ns,
* so it needs at least 0.17 GHz.
save ckv reference xvco.vring vdd#branch
let point = 0
while point < 35
  if point < 32
    let band = floor(point/2)
    let at_top = point - 2*band
    let tune = window_low + at_top*(window_high - window_low)
  else
    let band = 8
    let at_top = 0
    let tune = window_mid + (point - 33)*0.05
  end
  let bit3 = floor(band/8)
  let bit2 = floor(band/4) - 2*bit3
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit0 = band - 2*floor(band/2)
  alter vband3 dc = (1 - bit3)*supply
  alter vband2 dc = (1 - bit2)*supply
  alter vband1 dc = (1 - bit1)*supply
  alter vband0 dc = (1 - bit0)*supply
  alter vtune dc = tune
  tran 6p 36n 0 6p
  linearize

  * The first pass times the reference pulse, and only at the first point.
  let pass = 1
  if point = 0
    let pass = 0
  end
  while pass < 2
    if pass = 0
      let wave = v(reference)
    else
      let wave = v(ckv)
    end
    let samples = length(time)
    let step = time[1] - time[0]
    let before = wave[0,samples-2] - half
    let after = wave[1,samples-1] - half
    let settled = time[0,samples-2] ge 12n
    let rising = (before lt 0) and (after ge 0) and settled
    let edges = mean(rising)*length(rising)
    let crossing = time[0,samples-2] + step*before/(before - after - 1e-30)
    let t_first = vecmin(crossing*rising + 1 - rising)
    let t_last = vecmax(crossing*rising)
    let frequency = 0
    if edges ge 4
      let frequency = (edges - 1)/(t_last - t_first)/1e9
    end
    if pass = 0
      if abs(frequency - 1.25) > 0.002
        let const.failures = failures + 1
        echo "osc: reference pulse timed at $&frequency GHz, expected 1.25"
      end
    end
    let pass = pass + 1
  end
  let inside = (time ge t_first) and (time le t_last)
  let weight = mean(inside) + 1e-30
  let v_ring = mean(v(xvco.vring)*inside)/weight
  let i_supply = mean(vdd#branch*inside)/weight
  if edges < 4
    let const.failures = failures + 1
    echo "osc: band $&band at VCTRL $&tune gave $&edges rising edges"
  end
  if point < 32
    if at_top = 1
      let f_hi[band] = frequency
    else
      let f_lo[band] = frequency
    end
    if point = 1
      let const.vring_top = v_ring
    end
  end
  if point = 32
    let const.f_minus = frequency
  end
  if point = 33
    let const.power = -i_supply*supply*1e3
  end
  if point = 34
    let const.kvco = (frequency - f_minus)/0.1
  end
  destroy all
  let point = point + 1
end

* coverage figures
let f_low = f_lo[15]
if f_hi[15] < f_low
  let f_low = f_hi[15]
end
let f_high = f_hi[0]
if f_lo[0] > f_high
  let f_high = f_lo[0]
end
let overlap_min = 1000
let band = 0
while band < 15
  let top = f_hi[band]
  if f_hi[band+1] < top
    let top = f_hi[band+1]
  end
  let bottom = f_lo[band]
  if f_lo[band+1] > bottom
    let bottom = f_lo[band+1]
  end
  let span = f_hi[band] - f_lo[band]
  if f_hi[band+1] - f_lo[band+1] < span
    let span = f_hi[band+1] - f_lo[band+1]
  end
  let share = 0
  if span > 1e-3
    let share = 100*(top - bottom)/span
  end
  if share < overlap_min
    let overlap_min = share
  end
  let band = band + 1
end

if failures > 0
  echo "osc: $&failures checks failed, no figures"
  quit 1
end
echo "f_low_ghz = $&f_low"
echo "f_high_ghz = $&f_high"
echo "overlap_min_pct = $&overlap_min"
echo "vring_top_v = $&vring_top"
echo "kvco_b08_ghz_per_v = $&kvco"
echo "vco_power_mw = $&power"
let band = 0
while band < 16
  let low = f_lo[band]
  let high = f_hi[band]
  if band < 10
    echo "f_b0{$&band}_lo_ghz = $&low"
    echo "f_b0{$&band}_hi_ghz = $&high"
  else
    echo "f_b{$&band}_lo_ghz = $&low"
    echo "f_b{$&band}_hi_ghz = $&high"
  end
  let band = band + 1
end
.endc
.end
