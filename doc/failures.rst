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

Fine stage the kit cannot draw
   The fine stage's base resistors ``XRUA_trim`` and ``XRDA_trim`` were res_high_po of 0.35 x 0.05 um, a tenth of the kit's least length, and their 1.0 kohm was nearly all contact heads. At 0.69 x 1.0 um they give the same 1.0 kohm. The kit-size test now reads every device in ``circuits/`` against the kit's own generator limits.

Fine range short of the coarse step
   With the drawable base resistors and the 6 um fine MIM, the fine range (fine code 0 to 15, open loop at 600 MHz) was 66 to 75 ps at tt against coarse segments of 79 to 94 ps, and 45 to 54 ps at fast against 57 to 67 ps, so some duties lay in a gap between two coarse codes. At slow the fine range already passed the coarse step (105 to 126 ps against 95 to 127 ps). A 7.8 um MIM closed every gap, by 3 ps at the least (fast, codes 15 and 16).

Pulse lost in the fine stage at slow
   With the 7.8 um MIM, the slow corner's fine node could no longer follow a 42% input at 600 MHz: CLK_OUT stayed low at codes 64, 80 and 96, so the search had nothing to start from. The fine stage's input pair (and its dummy on CKBN) is now twice as wide and the MIM 6.8 um. The change in series resistance does not alter the fine range, since both the strongest and the weakest fine code see it, but it shortens the node's edges: CLK_OUT is 34.9% at code 64 at slow from 42%, and the boundaries overlap by 12.6 ps at tt (codes 15 and 16), 16 ps at fast (codes 15 and 16) and 87 ps at slow (codes 111 and 112). The fine step at slow is 12 ps (0.73% at 600 MHz), which duty_tight cannot hold there.

Fine code wrapping in a gap
   In the counter's test, a duty threshold exactly at a coarse boundary with no overlap sent the fine code up into the next coarse code and back down for ever. The search relies on the fine range overlapping every coarse step, which the MIM above gives at every corner.

Trim that never stopped
   The counter's ``settled`` output was left unconnected and the trim kept stepping one code either way on every comparator clock, so CLK_OUT's rising edge moved by a trim step every few decisions (26 ps peak to peak at slow). The trim now freezes once settled and re-arms only after four contrary decisions in a row.

Edge movement read from single edges
   With the trim frozen on one code, the first edge-movement figure read 3.1 ps at tt, 400 MHz from 58%. The deviation sat on the one edge after each comparator decision, and CKB, whose source is ideal, moved 1.6 ps on the same edges, so it came from the simulator's time grid around the decision and not from the corrector. The figure is now the mean edge position between trim steps, which a trim step moves by its whole size, and the single-edge spreads of CLK_OUT and CKB are printed beside it.

Wildcard port list of the reset test
   The new ``duty_settled`` output of ``synth_control`` broke the reset test's ``.*`` connection in Icarus. The test declares it and checks it for unknowns like every other output.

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

Icarus as the bulk of the bench's CPU
   With the long swing runs the bench clocks 2.8 million edges, and Icarus took 164 of its 202 CPU-s. The testbench is now built by Verilator, which takes 16 CPU-s to build and 3 s to run and writes the same results file byte for byte. The reference runs each held word through ``Modulator.run`` in 2.8 s against 11.9 s step by step, and the bench now takes 29 CPU-s.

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

Clock period rounded in the duty deck
   The duty bench wrote its source's period with seven digits, 0.33 fs a cycle longer than 600 MHz's. Over three decisions that drift gave the 0.03 ps that the edge-movement rows read at 600 MHz in every corner and sample, and over nine it gave 0.13 ps, with the ideal input clock moving as much. The period is now written in full.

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


Failures met in the repairs after the first loop's review
=========================================================

Oscillator
----------

Ring stalled with regular pull-ups at twice minimum length
   With regular PMOS pull-ups and LVT pull-downs at 0.3 um, the first follower-fed ring ran at only 0.6 GHz in band 0 at tt, and with regular pull-ups even at 0.15 um the ring at ss and -40 C ran at 0.3 GHz. LVT pull-ups at their shortest bin (0.35 um) and LVT pull-downs at 0.15 um replaced them, because the slow corner leaves no room for twice-minimum pull-downs.

Shorter follower gave a lower VRING
   A follower at 0.15 or 0.25 um left VRING 40 to 60 mV lower at ss and -40 C than one at 0.3 um, because the halo implants raise the LVT threshold at short length. The follower stays at 0.3 um, which also gives the least pushing.

Supply tones through the cascode's gate
   The first cascode (0.15 um, 5 pF on its gate) let 4 to 5% of a VDD tone reach VCTRL, 120 to 203 MHz/V of pushing. The limit PMOS runs in triode, so its node carries the whole tone, and the cascode's gate-drain capacitance coupled it onto the gate. The gate now has 20 pF of stacked MIM, the cascode is 0.3 um and the follower's drain has 5 pF, which leaves 1.3 to 3% of the tone on VCTRL.

Ramps trailing through the filter
   Driving the tuning ramps through the loop filter, VCTRL trailed the source by 0.33 V. The ramps now drive VCTRL through about 1 kohm, as the precharge does, and read VCTRL at the follower's gate.

Ring start kicking VCTRL
   The ring's start moved VRING and kicked VCTRL up by 47 mV, which swamped a 10 MHz supply tone. The tone runs are measured against a plain twin run that starts alike, and the static supply steps start from their own operating points.

Whole mmd on every tuning point
   With the whole mmd on CKV each ramp took 37 CPU-seconds. The ramps now carry the mmd's input stage, and one run with the whole mmd at the lock point checks the difference (under 0.9%).

Top overstated without junction areas
   The first sizing decks left out drain and source areas and gave 1.42 GHz for band 0 at slow; with the areas it was 1.28. Eight fingers with shared diffusions recovered about 7% (1.37 GHz).

Window under 0.3 V at slow
   With a 30 uA pedestal the follower took over three quarters of the current only from 1.17 V at slow. The pedestal is now 20 uA and the window opens at 1.09 V.

Divider
-------

N a period late at the ring's rail
   At the rail case (3.4 GHz at fast) DIV is high for only about 1.03 ns, and the bench's sequencer changed N 1.5 ns after DIV rose, so 13 of 20 periods took their ratio a period late. The bench's sequencer now changes N 0.3 ns after DIV rises there. The mmd itself divided correctly.

Detector, pump and bias
-----------------------

Dump follower short of the window's top
   The first 7-bit pump kept DUMP within 95 mV of OUT at 1.1 V but 170 to 310 mV below it at VDD - 0.25 V. The follower's input pair had its drains on a regular PMOS diode near 0.75 V, so the pair went into triode above about 1.2 V. LVT loads and a W = 40 um pair keep DUMP within 62 mV over the window at every code and corner.

Pump figures lost between sweeps
   pump_dc kept its error maxima in ``let`` vectors, which belong to the plot that made them, so they were gone after the next sweep and the figures came out empty. They are kept in ``set`` variables now.

DC sweeps needing gmin stepping
   With bias_gen's transistor output on the pump's IREF, every point of a DC sweep needed gmin stepping (4 to 5 CPU-minutes a corner). The cause was not found. The current sweeps run as staircase transients (pump_dc) or slow triangles (characterisation) instead, within 1% of the DC values.

Calibration taps too low, then too close
   The first taps fell below the fast corner's window, and the next ones were only 40 mV apart. Once the oscillator's windows were measured, the chain was tapped at 0.645 to 0.851 of VDD, 45 to 58 mV a step.

No band at 1.0 GHz in the spur bench
   At slow the nearest band's curve at the window's middle did not hold 1.0 GHz. The pump bench now steps to the next band until the chosen band's curve across the window holds the target.

Duty corrector
--------------

Average is not the crossing duty
   With a 12/6 um output stage CLK_OUT rose in 218 ps and fell in 138 ps into 200 fF, and its RC average sat 0.82% of duty below its crossing duty. The output stage is N 10 um and P 36 um, and the average now lies within 0.15% of the crossing duty.

Kickback set the reference
   The comparator's kickback pulled both sensor outputs by about 190 mV, and the reference side, behind the divider's 14.7 kohm, recovered more slowly, which left 5.8 mV (0.32% of duty) at each decision. The reference side's first resistor now makes up the difference.

Trim range halved
   Removing the complement branch with its output stage cut the trim range from about 11% to 7% of duty at 400 MHz. The complement branch stays inside the driver without an output stage, and the split PMOS was widened to recentre code 64.

Trim short at fast 400 MHz
   At fast, 400 MHz from 58%, the loop ran to code 0 and stopped at 51.0%. Every trim leg is 12% longer.

Edges 7 ps off at 50 steps a cycle
   At 50 steps a cycle the edges landed about 7 ps off and the duty read 0.55% wrong. The duty bench runs at 100 steps a cycle.

Segment boundary under mismatch
   In three of ten mismatch samples the trim dithers across a 26 to 35 ps gap between codes 31 and 32, where a coarse segment starts, and the error reaches 1.10 to 1.86%. A larger fine-stage capacitor brought one sample to 0.55% but was not carried through every segment and corner, so ``duty_mismatch`` is pending.

Logic
-----

Pump code cleared as it was loaded
   The band table's code was loaded on the REF edge on which the sequencer still cleared the pump code, and the clear won. A table load now has priority over the clear.

Code trim read the old count difference
   The trim started on the edge that registered the gain count's difference, so it divided by the previous value and set code 127. The trim now starts one cycle later.

Register writes lost after reset
   The logic bench wrote the word while the reset synchroniser still held the registers, so every power-up ran at the reset word. The bench writes four REF cycles after the release.

Lock not lost on a short frequency step
   A ring step of 5 or 30% that starts and ends inside one 32-cycle window leaves the count exact, so the lock detector rightly keeps lock. The loss-of-lock case now holds the ring 30% fast.

Modulator clear set N to 0
   The clear set N to 0, outside the mmd's range. N is the integer word until the pipeline has filled.

Model and loop bench
--------------------

Control change inside the divider's delay
   A control change between the end of the ring's count and DIV's rise made the model ask the ring for a count it had already passed. The end of the count is kept, and only the divider's delay is run again.

Pump beyond the supply in the model
   Outside its measured span the model's pump held the last measured current, so in a wrong-band case VCTRL rose to 1.94 V and the loop locked where the real pump could not. The model's source now tapers to zero at VDD and its sinks to zero at VSS.

mmd start-up at fast
   From its operating point the mmd can miss DIV edges for up to 50 ns at fast. The characterisation clocks it at 625 MHz and judges the delay on the run's second half, and the loop bench's reference module waits for a DIV period that matches its ratio.

Detector in the wrong pattern
   The pfd's operating point holds DN set, so each DIV edge was paired with the REF edge after it. A 1 ns REF pulse at 0.5 ns clears DN in every loop run.

Ring start pulling VCTRL down
   Started from its operating point, the ring pulled VCTRL down 150 mV through the follower's gate. VRING is preset to its running value and the ring nodes to a state that oscillates at once.

Characterised ring 0.7% slow
   The ring characterised from its operating point ran 0.7% slower than from its running state, so the transistor runs started 0.9% off. The characterisation starts from the same running state as the transistor runs.

Slaved lag held 1 ns off
   Slaving REF at the settled lag plus 1 ns held VCTRL about 2 mV off C1 and the ring 0.6% off before the loop closed. REF is slaved at the settled lag, and only the closing edge is moved by 1 ns.

Counts one DIV edge long
   The DIV count ended half a period after the last REF edge and took one edge too many. Both counts now run between REF falling edges.

Noise budget
------------

Kick fit with a moving period
   The mmd on CKV changed the ring's period every DIV cycle, which left a 3 ps sawtooth in the fitted sensitivity. A second run without kicks is subtracted edge by edge, and gates stand in for the mmd on CKV.

Flicker summed as one source
   The first flicker sum added a node's noise in amplitude over the cycle, as if pull-up and pull-down were one source. Summed device by device, ring flicker rose from 1.95 to 3.51 ps.

Seeded noise check too strong
   The first seeded white-noise check drew 1 to 2 mA a sample, which changed the ring's period. It now uses 1e-19 A^2/Hz at 20 ps a sample, about 1 fC, inside the kicks' linear range.


Failures met while closing the start rule and cutting CI time
=============================================================

Loop bench
----------

Clearing REF pulse set UP
   A REF pulse at 0.5 ns was meant to clear a DN left set by the detector's operating point. At tt its reset was still active when the first DIV edge came, so that edge was lost and the next REF pulse set UP from 1.9 to 9.5 ns. At slow and fast nothing was set, so the pulse itself set UP until the first DIV edge. The detector's flip-flops are now preset idle by ``.ic`` and the pulse is gone, and the bench fails if UP or DN is set before the first DIV edge.

mmd's first period of 8 or 31 cycles
   The ratio that the mmd counts comes from its retiming flip-flops, whose state at the operating point is arbitrary, so the first period came out as 8 or 31 cycles. Slaving then waited for the third DIV edge (29 ns at tt, 53 ns at slow), and the offset charge missed in that time came back as one long UP pulse just before the start rule's window. A linear model of the filter shows that one lock-sized UP pulse moves the ring about 0.7% for 50 ns, which reproduced the 0.72% and 0.44% start errors at tt and slow. The ratio inputs and the retiming flip-flops are now preset to the integer word, the first period is 20 cycles at every corner, and REF is slaved from the first DIV edge.

Filter started at its period mean
   The pump node swings 5 mV over a locked period, so a start at its mean removed about 17 fC from C2, a quarter of a lock pulse, and the lagging run at tt ran 0.24% slow before closing. The filter now starts at its locked state 1 ns after a DIV edge, taken from the settling run.

Settling run slipped at trtol 7
   With ngspice's default trtol of 7 and the settling run's 200 ps step, the kit inverters after the behavioural divider rang at each DIV edge, the detector took a second edge and held DN for a whole period, and the loop slipped twice. At a 100 ps step the run is clean and cheaper than at trtol 1.

Bias generator as sources in the settling run
   The bias generator holds about a third of the settling run's transistors and gives only DC currents, so IREF and IPED were tried as ideal sinks and VCAL as a source, at the values that the ring sweep metered (19.78 uA, 4.935 uA and 1.540 V at tt). The run took 28% less CPU, but at tt the step's settling time moved from 1.448 to 1.244 us, the lag before the step by 7 ps and the residual slope at 20.05 from -3.61 to -3.19 ps a period. The generator stays on transistors.

Loop closed at the second slaved edge
   Closing the transistor runs' loop one DIV edge sooner saves 20 ns of each run. At tt the start rule's two periods then took in the catch-up REF edge after the detector's idle start, and the start deviation rose from 0.009 and 0.022% to 0.139 and 0.157%. At slow the mmd gave no DIV fall before its first rise, so the first period had no ratio and the run failed. The loop closes at the third slaved edge again.

Device bypass in the transistor runs
   ngspice's device bypass cut the transient CPU of the leading run by 27%, but within 40 ns its second DIV edge moved by 4 ns, four ring cycles. The runs keep bypass off.

Longer steps in the transistor runs
   Every time point of a transistor run sits at the 20 ps limit, with 4.2 Newton iterations each, and matrix load takes three quarters of the CPU. At 25 ps the iterations fell by 12%, but CKV drifted 14 ps from the 20 ps run within 40 cycles, 0.035% of its period against the 0.2% start rule. A reltol of 2e-3 or an abstol of 1e-10 left the iterations unchanged. The step stays at 20 ps.

Longer steps in the settling run
   Three quarters of the settling run's time points sit at its 100 ps limit, which keeps the divider's quadrature oscillator within 0.009% of its frequency. Run alone at 50 MHz, it read 0.041% slow at 200 ps with the trap rule and 0.14% with gear, which would damp the inverters' ringing. The run keeps 100 ps.

   In the whole settling run at tt a 150 ps limit cut the time points from 67,519 to 51,501 and the Newton iterations by 20%, but moved the lag before the step from 5.378 to 5.459 ns, its spread from 0.008 to 0.026 ns and the settling time from 1.448 to 1.470 us, well beyond the spread that the linear solver alone gives (below).

Linear solver in the settling run
   With KLU in place of ngspice's default solver the settling run at tt took as long (52 against 51 CPU-seconds of factoring in about 400), and the solver's rounding alone moved its figures: settling time 1.448 to 1.436 us, peak error 5.009 to 5.003 ns, residual slope -2.773 to -3.115 ps a period, least UP-only width 4.181 to 4.155 ns, VCTRL drift -0.013 to 0.024 mV. We take that spread as the run's numerical accuracy. The run keeps the default solver. KLU left the factoring time of the ring sweep and the divider run as it was too.

Earlier step in the settling run
   The step comes 1 us into the settling run. At slow the lag at N = 20 still falls by about 20 ps every 80 ns there (5.90 ns at 0.43 us, 5.69 ns at 0.99 us in the CI check's record), so an earlier step would move the lag that the step is judged against. The step stays at 1 us.

Linear solver and step in the transistor runs
   The leading run at tt with ngspice's default solver in place of KLU gave its first DIV edge 4 ns sooner, as device bypass had, so the mmd's state at the operating point turns on rounding. The start deviation moved from 0.024 to 0.030%, the first lag by 5 ps and the C1 change from -0.2228 to -0.2240 mV. A 25 ps limit with KLU cut the time points by 18% and the iterations by 11%, but moved the start deviation to 0.057% and the C1 change to -0.2070 mV, beyond that spread. The runs keep KLU and 20 ps.

Model comparison
----------------

Settling judged against two different final values
   The settling run's step was judged against the mean of its last ten errors, 2 us after the step, where the loop was still 0.04 to 0.17 ns from its lock lag, while the model's was judged 8 us after the step. The transistors' settling read 0.07 to 0.45 us short and the comparison missed by 26 and 59% at tt and slow. A phase step returns this loop to the lag it held before, so both sides are now judged against that lag, from the moved REF edge, over the same number of cycles.

Dev runs outside sign-off
   ngspice run by hand lacks the compatibility mode that sign-off's header sets, and the fast ring then ran 0.9% slower. Old and new decks are compared in the same set-up, and figures come from ``signoff sim``.

Duty corrector
--------------

Overlap that traps the search at slow
   Making the fine range overlap every coarse step at tt (a 6.9 um fine MIM with wider base resistors, or fine legs twice as wide) turned the top boundary at slow into a backward step of 6 to 9% of duty at 600 MHz. From a 42% input the search then went up into the top segment, where one code is 1 to 1.5% of duty at slow, and ended at 1.14 to 1.16%. The circuit was returned to its sizes, and ``duty_mismatch`` stays pending.

Decision clock on the clock edges
   80 ns is a whole number of periods at 600 and 400 MHz, so every comparator decision fell on a source clock edge, 12 to 60 fs from it. In sample 8 of the CI check the trapezoidal steps diverged there and the run stopped with "Timestep too small". The decision clock now runs 0.3 ns after the source edges.

Mismatch draws follow the deck
   The same seed gives another mismatch draw when the deck's instances change, so a dev deck without the decision clock's inverter showed another boundary step than the bench at the same seed. Only the bench's own deck gives sample figures.

Decisions at REF/2 leave half a step on the sensor
   A comparator clock of REF/2 would halve every closed trim run, so it was tried in a short run of the sensor and comparator at tt with a 5% duty step on CLK_OUT. With the comparator's gate on AVG the sensor's slowest pole is about 22 ns, not the 6 ns of R1C1 alone. A step made on CMP_CLK's fall left 52% of itself at the next decision 20 ns later, against 5.9% after the 60 ns that REF/4 gives. That is about 2.6% of duty after a coarse step and half a fine step after a single one. The comparator's kickback also left 2.7 to 5.5 mV between AVG and AVGN at the next decision with no step at all, against under 0.9 mV at REF/4 and an offset allowance of 2.5 mV. The trim driver itself settles within one clock cycle. The decision clock stays at REF/4.

Trim buffers taken out of the bench
   The seven trim-bit buffers were dropped from the closed-loop deck to save device evaluations, but a deck with fewer instances draws another mismatch for the same seed, so the samples would have been other circuits. The buffers stay.

Device bypass in the closed trim runs
   ngspice's device bypass cut a closed run's CPU by 13 to 31%, but in a 300 ns comparison at tt it moved the sensor's difference at a decision by about 1.2 mV against the same run without bypass, while 100 and 200 steps a cycle differ by under 1.1 mV. At tt, 400 MHz from 42%, one decision turned and the search froze at code 105 (0.43%) where it had frozen at 104 (0.17%). AVG and AVGN move by microvolts a step, inside the bypass tolerance, which is the likely cause. The bench runs without bypass.

Trim legs on ideal sources
   With the enable gating and the coarse thermometer moved into synth_control, the closed runs first drove the eleven leg lines from ideal bridges. The duty at code 64 then read 0.05% of duty lower at tt (600 MHz from 42%) and 0.13% lower at slow (600 MHz from 58%), and at slow that case froze on its old code 51 at 0.446% where it had read 0.533%, because the legs' gates sit on the swinging trim nodes and a kit driver's output resistance lets them follow. The flow drives each of synth_control's outputs through a kit cell of the smallest size, so a kit inv_1 now drives each line in the duty and duty_sweep benches, and the duty at code 64 is again the old one in every case at every corner (for example 40.59% at tt and 55.25% at slow).

Turned decisions near the threshold
   At tt, 600 MHz from 42% and 400 MHz from 58%, one decision of the search found the sensor within 1 mV of the comparator's threshold (0.05% of duty), where the old driver's decode chain and the new inverters give slightly different step edges. The decision turned, and the trim froze at code 96 instead of 90 and at 25 instead of 27, both beside the same 50% crossing and within one trim step of it.

Edge movement read from the time grid at 400 MHz
   With the new deck the tt edge-movement figure rose from 0.011 to 0.073 ps, at 400 MHz from 58%. One input edge in each 80 ns, about 1 ns after the comparator's decision, falls between time points 25 ps apart and reads 2.6 ps early (1.1 ps in the old deck), and the window's first interval holds two edges fewer than the others. The ideal input clock's mean moves 0.076 ps between the same intervals, so the figure is the simulator's time grid and not the trim, and it stays far inside the row's 2 ps.

Decode cells taken out of the trim driver
   The driver's 25 logic cells and the bench's seven trim-bit buffers are gone, and eleven kit inverters stand in for the logic's output cells. A deck with other instances draws another mismatch for the same seed, so the ten samples are other circuits than those of earlier runs, and their figures compare only as a set.

Divider, oscillator and pump benches
------------------------------------

XSPICE devices forced trtol to 1
   Any XSPICE device makes ngspice use trtol 1 for the whole circuit. The divider runs took 1.56 times the CPU that trtol 7 gives, and the loop's transistor runs 1.7 times, with period counts and lags unchanged to within the time step. Every bench with a bridge or d_cosim now sets ``xtrtol=7``.

KLU in the divider deck
   The operating point of the fast 0.8 GHz divider deck failed with KLU, so the divider keeps the default solver.

Ramps started near the window
   Starting each band 0.1 V below the window read its bottom 0.4 to 0.9% high, because the ramp's lag had not built up, and moved the worst Kvco ratio at tt from 1.524 to 1.545. The ramps keep their full span and take a longer step instead, held at 30 ps because 48 ps moved the ratio at fast by 1.5%. Starting every ramp at 1.0 V at the old slope saved a fifth of the ramps' CPU at tt but again moved the band ratios by up to 1.3% (band 0 from 1.282 to 1.298) and the worst one from 1.619 to 1.623, so the ramps still start at 0.8 V.

Pump lag run at 100 ps
   A 100 ps step moved the pump bench's lag of zero drift by 34 ps, so the lag run takes 40 ps, which moved it by 2.7 ps and left ref_spur at -49.79 dBc.

Detector run on a longer step
   The pump_dc deck's detector run at a 50 ps or 100 ps longest step and ngspice's default trtol of 7 read the reset pulse at 484 and 461 ps against 452.3 ps at 10 ps and 451.8 ps at 5 ps. At trtol 1 the 50 ps step reads 452.8 ps with a quarter of the time points, and the run now steps that way. It reads the pulse up to 5 ps (0.8%) longer than the 5 ps run at every corner (643.5 against 638.5 ps at slow, 344.5 against 341.2 ps at fast), where the fixed 10 ps step was within 1 ps, and no row reads the pulse.

Lag run on the truncation error
   A lag run stepped at trtol 1 up to 200 ps took half the CPU of the 40 ps run but moved the lag of zero drift by 6 ps, twice the 20 to 40 ps difference, so the lag run keeps its 40 ps step.

Staircase read off its operating points
   The pump_dc and pump_offset staircases stepped OUT in 1 ns and read each point 3 us later, and the readings at the top of the window sat up to 1.3% from the operating point at the same OUT (the offset sink at code 12 and scale 0 read 1.514 uA against 1.495 uA, the source at code 26 read 12.444 uA against 12.541 uA at tt). Each step is now a 100 ns ramp, which reads within 0.1% of the operating points with 70% of the time points. The rows' figures moved with it: pump_source_error 3.22, 3.07, 2.80% to 2.56, 2.40, 2.76% (tt, slow, fast), pump_sink_error 1.13, 1.52, 1.05% to 0.77, 1.16, 0.71%, and pump_offset_error 3.02, 2.63, 4.12% to 3.08, 2.66, 3.17%.

Divider runs at 20 steps a cycle
   A 62.5 ps step in the 0.8 GHz run at fast took 12% more CPU than 41.7 ps, because each step needed more Newton iterations, and moved the CKV-to-DIV delay by 10 ps, so the runs keep 30 steps a cycle.

Divider periods counted by time
   Counting a sine run's CKV cycles in the sequencer from each DIV period's length, with CKV left out of the co-simulation, saved 2% and moved the least DIV high time by 7 ps, so CKV's edges still go to the sequencer.

Offset fault reran the whole pump_dc deck
   The planted offset fault reran pump_dc at three corners although only its offset staircases give the row. They now form the ``pump_offset`` bench, and pump_dc reads its detector over the third REF period, where the supply current moves by less than 25 ppm a period (the second period moved power by 305 ppm at slow).

Failures met while drawing the ring and its band bank
=====================================================

Ring core layout
----------------

Tracks drawn at twice their size
   The node tracks, painted before the first device, came out at twice their coordinates, so P1's via missed its track and LVS found a floating gate net. Magic's generators restore the snap setting after each device, which also switches the box units from lambda to internal units. The script now sets ``snap internal`` first.

Generated devices placed off their corner
   ``getcell`` puts a cell's origin, not its lower-left corner, at the box, so stacked rows overlapped by 0.265 um and their guard rings broke the local interconnect, contact and diffusion spacing rules. Each device is placed, its box read, and placed again at the corrected position.

Paint replacing vias
   Painting metal5 over a via4, and painting over a MIM contact, left no via, so the cascode gate's caps floated (LVS counted seven MIMs against six). Each line now goes in before its vias, and the via4s sit on plain metal4 straps outside the plates, because Magic stacks no via on a MIM contact.

Vias wider than the generator's strips
   The generators draw 0.23 um metal1 on source and drain strips and gate pads, under a 0.26 um via1, which gave 9,416 "Metal1 overlap of Via1" errors. Each via now gets its own 0.26 um metal1 patch.

Isolated gate pads below minimum area
   With only the top gate bar tied, every bottom pad of the 5 um fingers was a lone 0.067 um2 metal1 piece (2,484 minimum-area errors). Both bars are drawn now, and only one takes a line out.

Single fingers on the wrong pitch
   The generator stretches the finger pitch only for multi-finger devices, so the buffer's single fingers got vias off their strips and LVS found VDD and VSS two source and drain connections short. The pitch now uses the drawn length for a single finger.

MIM plates too close
   Stacked MIM units 0.44 um apart broke the 1.2 um plate spacing (capm.2b) and the 1.34 um spacing to unrelated metal3 (capm.11). The VSS bottom plates of each column are merged with metal3, and the bias filter's VDD plates sit 1.5 um above them.

Extraction 25 times slower than the schematic
   The first drawing held every 5 um finger of the follower, cascode and drain limit as a device of its own (1,092 in all), and a ring-only transient at slow took 400 CPU-seconds against 15 for the schematic. The follower and cascode are now 40 fingers of 50 um and the limit 20 fingers of 20 um, the same widths, and the benches merge identical parallel fingers into one device with m (junction areas averaged, which keeps the sums the junction model is linear in).

Supply coupled into VRING through the deep n-well
   With the deep n-well rings on VDD, each isolated p-well's junction to its deep n-well (about 0.19 pF) coupled the supply into VRING and FDRAIN, and the extracted pushing at tt was 174 MHz/V. The rings are tied to VCASG, which is VDD through 200 kohm and 20 pF and always sits above both p-wells, and XCDRAIN is doubled to 10 pF against the 0.38 pF that the cascode's drawn fingers couple into FDRAIN.

Output buffer starved by its own wiring
   In the first drawing the buffer's BIAS node carried about 31 fF of wiring against its 8 fF coupling cap, so CKV swung only 0.15 to 1.11 V and the loop bench's characterisation found no clock. The buffer's nodes are now short local wires beside it.

Drawn ring short of 1.2 GHz at slow
   The first drawn ring put 17.7 to 19.2 fF of wiring on each node (3.5 to 5 fF estimated), and band 0 reached 1.112 GHz at the window's top at slow. Both cells extracted gave 1.073 GHz even with the lighter bank. Shorter node tracks gave 1.133 GHz. The extraction adds a fixed load of the order of the ring's own, so the ring was made larger: 2.5 and 5 um fingers (1.455 GHz), then 1.6 and 3.2 um (1.265 GHz, committed) with the follower, cascode, pedestal and limit in step.

Drain limit flattened the tuning curves
   With the ring 2.5 times larger and the drain limit only twice, the ring's current met the limit below the window's top (from 1.52 V at tt and 1.46 V at fast in the model's static characterisation), so the gain count met a Kvco of 0.2 GHz/V and the model gave 0.14 MHz and 29.5 deg at tt and 6.2 deg at fast. A limit of 50 fingers moved the flat top out of the window but let band 0 run at VCTRL = VDD faster than the mmd divides at slow (3 of 9 DIV periods wrong). The ring at 1.6 times with the limit at 32 fingers meets tt and slow, and at fast the curves still flatten from about 1.55 V. The limit is a mirror of IPED, nearly the same current at every corner, while the ring needs about a quarter more at fast, so the loop rows at fast are pending.

Ramps read past the limit
   The osc bench's ramps read band 0 at the window's top at fast as 2.49 GHz while the static characterisation flattens at 2.0 GHz, because XCFEED's 5 pF carries the ring's extra current through a ramp. The model's static curves are the ones the loop is designed from.

R4's pole with the larger follower
   The larger follower's gate (about 5 pF at tt against 1.9 before) moved the R4 C4 pole to about 8 MHz and cost the loop about 9 degrees of margin at tt and slow. R4 is a third of its first value.

Model and settling run on different lobes
   With the drawn cells the model's step settles in 1.78 us at slow and the settling run in 1.01 us, with the same peak error and 0.67 ns of undershoot: the two leave the settling band on different lobes of the same ringing. ``model_settling`` at slow and fast is pending.

Band bank layout
----------------

MIM unit below the generator's least size
   The schematic's 1.6 um unit is below the 2 um that the MIM generator draws. The unit is 2 um now (8 fF in the kit model).

Lone unit left off the node bus
   A generated column of one unit has no top-plate strip, so the node's extension started above its plate contact and LVS found each node one top plate short. The extension now starts at the unit's centre.

Drain straps against the gate contact
   At the least switch width the generator's gate contact comes within 0.115 um of the drain strap, because the generator centres the cell on its gate contact and the channel sits 0.155 um above the cell's origin (li.3 and met1.2 marks). The straps are drawn on the channel's centre.

MIM spacing to the next group's plate
   capm.11 needs 1.34 um from a cap to an unrelated metal3, and 0.6 um between groups gave 462 marks. The groups are 1.2 um apart, which needed the generator's bottom-plate contact strip cut from each MIM before it is placed.

Drawn bank slowed band 0 by 13 to 18%
   In band 0 every switch is off and each group's floating bottom plate, with its off switch's drain and straps, loads the ring node in series with the group's MIM. The first drawing of 2 um units with 1.55 times wider switches put band 0 at the window's top at slow at 1.138 GHz against 1.311 in its schematic. Switches of 0.42, 0.42, 0.84 and 1.68 um and one MIM a group (no unit plates and their overhang) brought it to 1.278 GHz with the ring's schematic. All four switches at 0.42 um gave 1.272 GHz but a Kvco ratio of 4.96 and band tops out of order, and was not kept.

Band bench counted one edge short
   Stopping each run on the measure of its last counted rise left that edge at the record's last point, where the hysteresis counter did not see it. The run now stops two rises later.

Band runs stopped before their last counted edge
   In the first CI check with the drawn cells the band-step run of band 2 at fast ended with 21 rising edges for the 22 that the frequency needs: the run stops on a plain crossing count, and start-up crossings too small for the hysteresis counter had run ahead of it. The runs now go on eight edges past the counted ones.

Floating plates without an operating point
   The planted fault leaves bottom plates open, and ngspice found no operating point. Every node of the band runs has a 1 Tohm shunt, which leaves the clean figures unchanged to the printed digit.

Benches on extracted netlists
-----------------------------

Exchanged fingers cancelled the follower's current
   The first device lookup gave each finger found with drain and source exchanged a sign of -1. Half of the drawn follower's fingers are exchanged, and the summed current read 1e-20 A. BSIM4's id is the channel current in the direction it flows, whichever terminal is called drain, so the fingers now add without a sign, and the known-answer test runs a BSIM4 model.

Ring split swallowed the supply side
   The loop bench cuts ring_core at VRING by growing the ring side through its devices. On the extraction, wire capacitors from CKV and the buffer's nodes to the bias filter's nets pulled the follower, limit and cascode onto the ring side (11 of 1181 lines stayed on the supply side). The split no longer grows through wire capacitors, and one that joins the two sides stays on the ring side with its far end on VSS.

osc stopped by the rail case
   On the first extraction the rail run's CKV never crossed its thresholds, and the whole osc bench ended there, though only the divider_rail bench judges the rail. The rail case is now reported and skipped in the osc bench.

Duty stop raced the counter
   Carrying the duty trim run through the step after ``settled`` (so that a drifting sensor is seen) first sampled ``settled`` on the edge where the counter raises it, and every run stopped 2 ns after it. The stop is taken on the decision's rising edge, 60 ns later. With this rule sample 4 of the mismatch run settles on codes 32/33 and then steps back to 31, 1.87% off, which the old stop had reported as 0.449%.

Slow step not settled within 100 cycles of its pre-step lag
   Judging the settling run's step against the lag held before it (one definition for the printed and the compared figure) left the slow corner 0.25 to 0.33 ns out after 100 cycles, R1 C1 being the loop's slowest mode. The record after the step runs 130 cycles.

Logic through the stock flow
----------------------------

Modulator too slow for DIV at 150 MHz
   With the flow's own adders the modulator's chained integrators missed DIV's 6.667 ns by 9.4 ns at the slow Liberty corner, and by 6.7 ns with adders left to abc. Each register's next value became one carry-save sum of registers, with Kogge-Stone adders kept as modules of their own, which left -0.88 ns on the routed layout, in the pick of N from the last integrator's sum. N now adds the registered offset to the integer word one DIV edge later, so the sum only has to reach the offset register, and the feedback still closes within one edge. The integrators' own loops and the input filter's sum are left within about 0.1 ns of DIV's period at slow. Without the last gasp of the repair after the clock tree one of them missed by 0.09 ns on the routed layout, and with it the worst keeps 0.12 ns.

N outputs behind DIV's clock tree
   n came from registers on DIV's rising edge and had DIV's least high time, less the mmd's capture setup, to reach the mmd. DIV's tree in synth_control took 1.40 ns at slow, and the outputs missed by 0.97 ns after global routing. A register of its own on the rising edge still missed by 0.06 ns after the clock tree, since the kit's flip-flops take 0.8 to 1.1 ns from clock to Q at slow. The N register now takes N on DIV's falling edge, so n has a whole DIV period to the mmd's next falling edge, and the path into it has the high time with the tree on both ends.

Timing repair after global routing made the slack worse
   Repair after global routing took the slow corner from -0.95 ns after the clock tree to -1.35 ns and cost 13 CPU-minutes. The flow skips it.

Flow too costly for CI
   One whole run took 54 CPU-minutes. Pin access ran three times, in global routing, in detailed routing and again after the antenna repair, for 7 to 8.5 CPU-minutes each, about half of it in glibc's malloc and free, and detailed routing's own passes took another 15. Pin access now runs once, in global routing, with vias allowed in li1 and met1 pins and the jemalloc allocator (4.2 CPU-minutes), and detailed routing takes the access points from the database. Antenna repair is skipped, since a diode inserted after pin access would have no access points. met1 and met2 are derated to 0.7 and 0.35 in global routing, which cut the first pass's violations from 2693 to 1796 on the same placement. Two whole runs took 33 and 47 CPU-minutes, 23 and 36 of them in detailed routing, whose first three passes take 4 to 5.5 CPU-minutes each, and whose last one to four violations held it for several passes on stubborn tiles of 2 to 10 CPU-minutes each. Routing with met2 as the lowest layer was slower still. The flow is over its 10 CPU-minutes in CI.

Detailed routing held by side pins beside a power strap
   On the 9,080-cell layout the last met4 strap reached the core's right edge, and its via stack on met3 came within 0.5 um of the output pins n[2] and band[2]. Two of the four violations left after the router's sixth pass were spacing errors between those pins and VSS, and the passes on stubborn tiles that cleared the last ones took 15 of the run's 29 CPU-minutes of detailed routing. The core margin is now 4 um, which keeps every strap clear of the side pins whatever the core's size.

Detailed routing's first passes crowded on met1
   The router's first three passes each took 2.7 to 4.3 CPU-minutes whatever count they started from, and the first left 2051 violations, 1650 of them on met1, mostly shorts and spacing errors between neighbouring cells' pin access. Cells are now padded by one site on each side in global and detailed placement, at a placement density of 0.65. With the padding, and the modulator's two partial-sum registers gone, the first pass left 1368 violations (default margin, two threads) and 1460 (4 um margin, one thread), and routing ended after five and seven passes, in 11.4 and 11.6 CPU-minutes. Padding by two sites at a density of 0.80 stopped global routing with congestion (GRT-0116). A core utilisation of 35% at a density of 0.58 cost as much as the 40% core, 18.2 CPU-minutes in all, with 1192 violations after the first pass.

Brent-Kung adders swapped by timing missed setup
   With Brent-Kung as the wrapped adders' default and SWAP_ARITH_OPERATORS, the flow swapped six adders to Kogge-Stone after global placement, and synthesis gave 5,427 cells where Kogge-Stone everywhere gave 6,269. The routed layout missed setup by 0.89 ns, and its smaller core took 14.8 CPU-minutes of detailed routing. The adders stay Kogge-Stone.

Reset release slowed by the comparator domain's hold repair
   With the trim's thermometer registers in duty_trim_counter, the flow's least setup slack fell to +0.01 ns at slow. It was the recovery check of the REF reset synchroniser's release into the DIV edge counter's register on REF's falling edge, half a REF period. The same net reset duty_trim_counter on CMP_CLK, a clock made by a flip-flop on REF, where hold repair found removal checks up to 1.46 ns short, and the delay cells it put on the net left about 6 ns of them on the path to the edge counter. The comparator domain now leaves reset one REF period later from a flip-flop of its own, while CMP_CLK stays low for two more REF edges, and the REF domain's recovery paths keep their slack. The least setup slack is then a DIV-rate path of the modulator.

CI past its time-outs
   A clean-clone CI run made while other simulations loaded the machine took 131.5 minutes and 295.5 CPU-minutes, and the duty, loop, model, pump and logic benches passed their wall-time limits, so their rows had no figures. A corner's duty trim runs and loop runs follow one another and took over 30 minutes on this machine even when it was quiet, so the duty and loop benches now have 90 minutes. CI's CPU budget is still missed (``ci_time``).

Failures met starting the loop from its supply
----------------------------------------------

Ring stopped for microseconds after the supply ramp
   The model bench's lock cases started from the blocks' operating points, so none of them saw the ring come up from power. Its supply ramp run (1 us ramp, precharge from VCAL tap 4 at 2 us, band 8, both drawn cells extracted) then gave no CKV edge up to 3.45 us at tt and at slow, and the ramp lock cases ended in ``cal_fail`` at N = 16, 20 and 24. The ramp carried PBIAS up to VDD through XCFILT, so the drain limit and the pedestal were off, and VCASG charged through 200 kohm into 50 pF with about 13 us. The PMOS bypass of the bias filter stopped conducting once PBIAS fell to about 1.2 V, because a PMOS cannot pass PBIAS's settled 0.4 to 0.6 V, and the precharge turned it off altogether. An inverter on VCTRL now drives an NMOS bypass of the filter and, through a second inverter, a PMOS that holds VCASG at VDD until the precharge lifts VCTRL.

Bias filter discharged by 5 uA
   With the NMOS bypass and the VCASG pull-up but IPED still at 5 uA, a transient of the vco schematic with bias_gen, the pump's precharge and the filter from the same ramp at tt still had PBIAS at 0.97 V when the precharge opened the bypass, and the ring ran at 0.19 GHz 2 us later. Only IPED discharges PBIAS's 10 pF (XCFILT and the limit's gate), and bias_gen starts near the ramp's end. IPED is now 20 uA with the reference diode four fingers wide, and PBIAS settles about 0.6 us after bias_gen starts.

Narrow single fingers against the drain's metal2
   Drawing the start-up inverters, the ``mos`` helper of ``layout/ring_core.tcl`` started a single narrow finger's source line 0.18 um left of its via, which at 0.15 um length came 0.13 um from the drain's metal2, under the 0.14 um rule. Starting it at 0.13 um broke the via enclosure in both DRC decks. It now starts at 0.16 um, the least enclosure, with 0.15 um of spacing.

Ramp run on a fixed step
   A fixed 35 ps step in the supply ramp run read band 8 up to 0.2% slow against the tuning runs' 20 ps and cost about 160 CPU-seconds while the ring stood still. The run now steps on trap's error control at trtol 1 with at most 200 ps, within 0.05% of the tuning runs at tt.

Start-up ratio read below the tuning grid
   Before and during the precharge VCTRL lies below the tuning grid, where the static curve is extrapolated, and the ratio of the ring's frequency to it read 30 to 118. Fed to the model, that would have sped its ring up. The model's ring scale is held between 1% and 1, and the bench prints those windows without a ratio.
