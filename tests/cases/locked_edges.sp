* REF and DIV edges with a 3 ns lag and a 4 mV ripple at fref
VREF ref 0 PULSE(0 1.8 0 50p 50p 9.95n 20n)
VDIV div 0 PULSE(0 1.8 3n 50p 50p 4.95n 20n)
VCTRL vctrl 0 SIN(0.9 4m 50MEG)
RREF ref 0 10k
RDIV div 0 10k
RCTRL vctrl 0 10k

.control
set num_threads=1
tran 250p 120n 0 250p
set wr_singlescale
set wr_vecnames
wrdata locked_edges.txt v(ref) v(div) v(vctrl)
.endc
.end
