fraction-tick reference spur at the locked phase, integer mode, offset on

.param tlag=5n

* supplies
VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}

* static controls through kit inverters, code 20 with the offset on
VSLOW slow 0 {vdd}
XDLOW slow 0 0 vdrv vdrv lo sky130_fd_sc_hd__inv_1
XDHIGH lo 0 0 vdrv vdrv hi sky130_fd_sc_hd__inv_1

* REF and DIV at 50 MHz, DIV behind REF by the locked offset
VREFS refs 0 PULSE({vdd} 0 2n 50p 50p 10n 20n)
VDIVS divs 0 PULSE({vdd} 0 {2n+tlag} 50p 50p 10n 20n)
XDREF refs 0 0 vdrv vdrv ref sky130_fd_sc_hd__inv_2
XDDIV divs 0 0 vdrv vdrv div sky130_fd_sc_hd__inv_2

* blocks
XPFD ref div up upb dn dnb vdd 0 pfd
XPUMP up upb dn dnb lo hi lo hi lo lo hi lo lo vcal cp c1top iref vdd 0 charge_pump
XFILTER cp c1top vctrl 0 loop_filter
XBIAS hi lo lo lo iref vcal vbn vdd 0 bias_gen

* oscillator follower, the ring_core device, with the ring as its average load
XFOLLOW vdd vctrl vring vring sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 m=240 ad=1.45 as=1.45 pd=10.58 ps=10.58
RRING vring 0 700
CRING vring 0 20p

* The filter starts at the slow corner's locked voltage (1.0 GHz near 1.40 V in band 3),
* so only the ripple has to settle.
.ic v(cp)=1.40 v(c1top)=1.40 v(vctrl)=1.40 v(xfilter.mid)=1.40

.control
set num_threads=1
option method=trap
tran 20p 500n 300n
linearize v(vctrl)
let kvco = 2.5e9
let fref = 50e6
let t = time
let tm = mean(t)
let w = 2*pi*fref

* known answer first, 1 mV at 50 MHz on a ramp with a second harmonic
let v = 1e-3*cos(w*t + 0.3) + 2e-4*cos(2*w*t) + 5e3*(t - tm) + 1.1
let vm = mean(v)
let slope = mean((t - tm)*(v - vm))/mean((t - tm)*(t - tm))
let d = v - vm - slope*(t - tm)
let inphase = 2*mean(d*cos(w*t))
let quadrature = 2*mean(d*sin(w*t))
let a1 = sqrt(inphase*inphase + quadrature*quadrature)
if abs(a1 - 1e-3) > 2e-5
  echo "known-answer amplitude $&a1 V is not 1 mV"
  quit 1
end

* ripple at the reference frequency, after removing the drift
let v = v(vctrl)
let vm = mean(v)
let slope = mean((t - tm)*(v - vm))/mean((t - tm)*(t - tm))
let d = v - vm - slope*(t - tm)
let inphase = 2*mean(d*cos(w*t))
let quadrature = 2*mean(d*sin(w*t))
let a1 = sqrt(inphase*inphase + quadrature*quadrature)
let spur = 20*log10(kvco*a1/(2*fref))
let a1uv = 1e6*a1
let driftmv = 1e3*slope*1e-6
echo "ref_spur_dbc = $&spur"
echo "ripple_50mhz_uv = $&a1uv"
echo "vctrl_v = $&vm"
echo "drift_mv_per_us = $&driftmv"
.endc

.end
