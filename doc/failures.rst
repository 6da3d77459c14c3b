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
