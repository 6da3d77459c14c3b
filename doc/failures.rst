Design failures
===============

Each failure met while building the first closed loop, with its cause and the fix that went in.

Oscillator
----------

Broken model bin at slow
   An ``nfet_01v8`` drawn with four fingers near 1 um wide stopped the slow-corner run with a "Pclm negative" model error. Every device is now a single finger with a multiplier.

Ring too slow at slow
   The first ring, with regular NMOS pull-downs and a 100 um follower, reached only 0.7 GHz in band 0 at slow with VRING at 0.97 V. LVT pull-downs and a 1200 um follower raised band 0 to 1.67 GHz with VRING at 1.06 V.

Starved ring at the bottom of the window
   Below VCTRL of about VRING + 0.4 V the follower turned off, the ring starved, and Kvco reached 3.5 to 5 GHz/V near the tuning knee. A bleed resistor from VDD to VRING now sets each band's floor and brings Kvco at a 1 GHz lock to 1.6 to 1.9 GHz/V. Tuning still lives in the top 0.2 to 0.3 V of the window, so the calibration taps must move up (see ``calibration_taps`` in the pending list).

Lowest band too high at fast
   With 2.6 fF band units, band 15's floor at fast was 0.87 GHz, above the 0.8 GHz row. Units of 8 fF with the doubled ring brought it to 0.63 GHz.

Measure lines judged as figures
   ngspice's ``meas`` prints ``name = value`` lines, and the sign-off tool took them as bench figures. The osc bench now measures by vector arithmetic in its control block and prints only its figures.

Sweep results lost between runs
   Vectors made with ``let`` inside the band sweep vanished when each run's plot was destroyed. Results that carry across iterations are kept in the constants plot.

Divider
-------

Fourth cell released inside a period
   In a cycle-level model of the cells, the extended-range OR fed from the retimed N4 let cell 2 switch to three-cell mode inside the current period, so a 16 after a 15 came out as 8. The OR now takes a hold that is registered again on DIV's rising edge.

Release racing the fourth cell's clock
   Releasing the fourth cell directly on the retimed N4 races its clock edge, which coincides with DIV's fall when N2 is 0. The hold and bit 3 are registered on DIV's rise, half a period away from that edge.

Kit cells missing under sign-off
   The divider bench first failed with "unknown subckt sky130_fd_sc_hd__inv_2", because the sign-off netlist carries only the kit cells that the listed leaves use. Benches now add the other kit cells they place from the kit library (``benches/kit.py``).

Slow sequence bench
   The first divider bench, with a pulse source and 50 steps a cycle, took about 20 CPU-minutes at tt. A sine source, which sets no breakpoints, 30 steps a cycle (periods are only counted) and shorter alternations brought it down, but it is still above the 3 CPU-minute aim.

Detector, pump and bias
-----------------------

Resistor model overflow
   A reference divider in ``res_xhigh_po`` overflowed its voltage-coefficient expression during Newton iterations ("out of range for ^"). The divider is now ``res_high_po``.

Weak VCAL taps
   Tap transmission gates near 1.15 V left VCAL's source resistance at 1.2 to 1.9 kohm. VCAL is now a fixed divider node, and the tap is chosen by where the chain is grounded, which gives 455 to 625 ohm.

Bias amplifier tail in triode
   The first PMOS input pair needed about 1.36 V of source-gate voltage and left 0.14 V across the tail. A shorter pair and a wide LVT core device lowered the gate voltage.

Slow spur run
   The first locked-phase run took 25 minutes for 3.6 us at 20 ps steps, precharge included. The spur bench now starts from ``.ic`` at the locked voltage and measures ten cycles after 300 ns.

Constants lost after linearize
   Constants defined before ``linearize`` were not visible in the new plot, so the spur analysis failed. They are defined after it.

Clock buffer and duty corrector
-------------------------------

Resistor legs not binary
   The kit's ``res_high_po`` model applies ``mult`` only to its mismatch term, so the fine trim legs came out 9, 12, 17.5 and 29 ps and the step went negative at one code. Each leg now has its own length for its weight.

Mirrored trim paths
   Two trim paths, OUT from CKBN and OUTN from CKB, drove matching edges through opposite device types and gave 80 to 140 ps of complement skew at the extreme codes. One trimmed path now splits into OUT and OUTN after the trim. Its complement still drifts by 1 to 2.8% of duty at slow and fast (listed with the duty rows).

Time step too small
   With ``res_xhigh_po`` legs the transient stopped at its first point at some codes. The legs are ``res_high_po``.

Trim three times too strong
   The first sizing gave about 190 ps a segment against 64, because slow input edges and resistor parasitics add to the RC estimate. The resistors were scaled and the segments graded from simulated steps.

Comparator hysteresis
   A NAND hold latch loaded the StrongARM's nodes by state and gave 3.3 mV of hysteresis. Isolating inverters and a NOR latch brought the offset to -0.09 mV.

Modulator
---------

Registers never cleared in Icarus
   A ``clear_n`` that starts at 0 has no falling edge, so every register stayed X in the testbench and in d_cosim. Both now start ``clear_n`` high and pulse it low after time zero.

Missing co-simulation image passed silently
   ngspice's ``shell a && b`` is a syntax error, so the modulator image was never built, and d_cosim gave only a warning ("mismatched XSPICE/co-simulator input counts") with its outputs held at 0. The build uses two ``shell`` lines, and the loop bench fails on that warning.

Part-selects in combinational blocks
   Icarus warned about part-selects inside ``always_comb``. They are continuous assignments now.

Slow bench
   The first modulator bench took 43 s because Icarus needs about 30 us per edge. Shorter cases, with the Python reference running alongside the simulation, bring it to 16 s.

Exact-mean test started too early
   The pytest case for an exact mean at 3/8 failed because the sequence becomes periodic only after about 70 cycles. The test now starts at cycle 2000.

Ripple-carry adders in synthesis
   Default Yosys mapping of the 28-bit sums missed a 20 ns DIV period by 3.2 ns at ss, 100 C, 1.60 V in an unplaced timing run. The carry sits in the one-cycle feedback loop, so moving the FIR did not help. A parallel-prefix adder mapping gave +7.9 ns, and the flow must use it.

Measurement scripts
-------------------

DC leaking into the reference harmonic
   A trapezoid Fourier projection on uneven ngspice steps leaked 74 uV of the fref component per volt of DC. The spur script now integrates each linear segment exactly.

Nearest-edge pairing near half a period
   Pairing each REF edge with its nearest DIV edge breaks when the locked lag nears half a reference period, which the offset, the modulator and a quarter-cycle step can reach together. Pairing windows are centred on the circular mean of the DIV phase.

Slow waveform reading
   Reading a million-row wrdata file line by line took 3.1 s. ``numpy.loadtxt`` reads it in 1.4 s, and the line pass runs only to name a bad row.

Assembly schematic
------------------

Empty subcircuits in the netlist
   xschem wrote an empty ``.subckt`` for every block symbol without a schematic, which would clash with the real blocks. Each block symbol carries ``spice_sym_def``, so no body is written.

Top level not a subcircuit
   The assembly came out as a flat netlist. ``top_is_subckt`` makes it ``.subckt pll_core``, with the port order of its symbol.

Undriven input without a message
   A label that leaves a block input undriven makes xschem exit with code 10 and say nothing. The make rule relies on that code and deletes the partial netlist.

Closed loop
-----------

Whole transistor loop too slow for one run
   The oscillator, mmd and div2 alone cost about 0.8 s of CPU per simulated nanosecond at a 20 ps step (2267 equations, matrix load dominating), so the whole loop's settling run would take several hours. The loop bench uses the specification's two-run form: a settling run with a behavioural oscillator and divider fitted at the corner, and ten reference cycles on transistors alone, started in lock.

Kit buffers on static controls
   The first loop decks drove each of about thirty static control pins through a kit buffer, which added some 120 transistors and 2600 equations to the behavioural run. Static controls are now tied to a rail, and only the pump code, which the sequencer writes, has drivers.

Preset on the band floor
   The first loop run preset VCTRL at 1.30 V in band 3 at tt, on the band's flat floor at 0.96 GHz, so the loop could not reach 1.0 GHz and lost phase for good. The presets now sit where the oscillator bench shows 1.0 GHz on a rising slope.

Window pairing through a frequency error
   The settling run's phase step failed to measure because window pairing of REF and DIV edges finds two DIV edges in one window while the oscillator is off frequency. The step is measured with index pairing (``indexed_phase_errors``), which shows a cycle slip as a jump of one period.

Oscillator characterised before its gate settled
   The loop bench first drove VCTRL through 10 kohm for the oscillator fit and measured 14 to 34 ns after start. The follower's gate charge changes when the ring starts, so VCTRL was still low and the fit read 10% slow, and the transistor runs then ran 10% fast against the behavioural settling run. The fit now uses a stiff VCTRL, and the short transistor runs close the loop only after ten DIV edges, once the gate has recovered.

Detector in the wrong steady pattern
   In the first short transistor runs the loop closed with the detector pumping DN from each DIV edge to the next REF edge, although DIV lagged REF. With both at 50 MHz, a tri-state detector holds either pattern, and the pump-off run-in left it in the wrong one, so the lagging run corrected the wrong way. One extra REF pulse in the low half of the period before closing now leaves the detector in the locked loop's UP pattern from either state.

VCTRL drift read from single periods
   The lock decision first took VCTRL drift as the difference between the averages over the first and last reference period of the window. In fractional mode each period's average moves with the modulator's pattern, which read as 2.5 mV of drift at fast on a settled loop. The averages now span several periods at each end, scaled to the window.

Bias start-up device on a broken bin
   The bias generator's start-up pull-up, a PMOS of W 0.42 um and L 20 um, hits a model bin with a negative Pclm at ss and 125 C, which stops every slow-corner run that includes the bias generator. It is now two devices of L 10 um in series.

Spur bench off the locked point
   The first pump bench held VCTRL at 1.15 V, on the oscillator's band floor and well below where the loop locks (about 1.40 V at slow). It now starts from the slow corner's locked voltage.

Too few DIV edges at slow
   The first clean-clone CI check failed the loop bench at slow because the transistor timing run gave only ten DIV edges in ten reference cycles, one fewer than the short runs' fixed closing edge needed. The short runs now close after the timing run's last DIV edge.

Loop bench over its time limit
   In the same check the loop bench at fast passed its 60-minute limit during the short transistor runs, with the machine's eight cores shared by every bench. Its limit is now 100 minutes. A try at 30 steps a cycle instead of 50 saved little time (the step near the edges is set by the error control) and gave one miscounted period at tt, so the runs stay at 50 steps a cycle.

