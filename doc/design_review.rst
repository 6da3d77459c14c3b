Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases through it by calculation and reported faults that they could show. A second reading of the plan against the specification added six more cases (S1 to S6), which were also found by calculation alone. Every fix below is in the plan, and no limit was eased.

The last column names the test or run that covers each case. Where that test belongs to a part that is not built yet, the case is also listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With an offset of Icp/8 the locked lag is 2.5 ns, but the modulator moves the DIV edge by up to 3.4 ns, so the pump crosses into DN and the detector leaves its linear region.
     - breaks jitter and fractional spur
     - Offset sink of Icp/4 (5 ns lag), scaled as 4/N if the spur margin is under 3 dB.
     - ``loop`` bench prints the least UP-only width at 20.05 (``loop.up_only_min_ns``). The model sweep of mean N is pending.
   * - R2
     - A mean of 20.95 needs 19 to 23, so an output clamped to -2..+2 diverges for many fractions above 0.70.
     - blocks the design
     - Unclamped offset of -2 to +3, integer register 16 to 23 (24 with a zero fraction).
     - ``modulator`` bench, row ``modulator_range_cases``.
   * - R3
     - The modulator's state is never cleared, so after 20.50 to 20.00 it keeps a period-8 pattern, and a DIV-clocked reset never acts while DIV is stopped at power-up.
     - breaks integer jitter, blocks power-up
     - Asynchronous clear of every DIV-domain register, released eight DIV cycles after precharge. A zero fraction clears the state.
     - ``modulator`` bench, row ``modulator_clear``. The Icarus reset test with DIV stopped is pending with the logic.
   * - R4
     - At a mean of 16.05 N dips below 16, and a bypassed fourth cell that keeps dividing turns a following 16 into 8.
     - blocks the low end of the range
     - The fourth cell is held in its start state while the retimed N4 is 0.
     - ``divider`` bench at slow and fast, row ``divider_sequence``. The model case at 16.05 is pending.
   * - R5
     - N retimed on the rising edge of DIV races the first cell's read of its modulus input, so one bit can be taken a ratio early.
     - breaks fractional jitter at one corner
     - N is retimed on the falling edge of DIV.
     - ``divider`` bench at slow and fast, and the planted fault ``mmd_retime_rising``.
   * - R6
     - At slow the grounded-body follower drops about 0.6 V and the ring rail reaches only 0.7 V, so the extracted ring cannot reach 1.2 GHz.
     - blocks the design
     - Window top at VDD - 0.25 V, follower body on VRING, minimum-length inverters, band 0 at least 1.5 GHz at slow in the schematic.
     - ``osc`` bench, run at slow first, printing ``vring_top_v`` and every band.
   * - R7
     - Kvco spreads 3.1 to 1 over window and corners, more than a table indexed by band and N can follow, and the extra poles fall to 7 to 15 MHz at slow.
     - breaks loop bandwidth and phase margin
     - Gain count at VCAL +/- 0.1 V sets a 6-bit pump code. Target 0.93 MHz and 56 degrees including the detector delay and the ladder's loading.
     - Model at every corner and band (pending).
   * - R8
     - The loop filter's resistors alone exceeded their 4 ps jitter budget.
     - costs integer jitter margin
     - R1 of 3.7 kohm at 20 uA, resistor line of 6.5 ps.
     - Noise budget by source in the model (pending).
   * - R9
     - C1 charging through R1 from a divider of 2 kohm or more leaves VCTRL 35 mV low in the first trial, which misplaces targets near a band split.
     - blocks the design
     - VCTRL and C1's top plate are precharged directly from VCAL, under 1 kohm, on only during calibration.
     - ``charge_pump`` precharge switches and ``bias_gen`` divider. Model ``lock_time`` at slow with targets near each split is pending.
   * - R10
     - A lock detector that accepts a count within one of 32 keeps a railed oscillator 2% low "locked".
     - breaks lock time
     - Exact counts, four windows to lock, any inexact window is a loss of lock.
     - Model cases with the oscillator 0.1%, 1% and 3% off (pending with the logic).
   * - R11
     - An edge-strength trim's step grows 2 to 2.6 times at slow, so one code of dither with skew and offset exceeds 1%.
     - breaks duty at slow
     - 7-bit trim with segmented upper legs, about 4 ps step, halving steps then single codes, sensor on matched complements.
     - ``duty`` bench at slow and fast (pending).
   * - R12
     - Characterisation repeated before a 30-minute transistor run passes the bench's time limit.
     - misses the CI aim
     - The loop bench times ten reference cycles first and uses the two-run form where the settling run would pass 30 minutes.
     - ``loop`` bench prints ``projected_settling_cpu_min`` and names its run.
   * - S1
     - Retuning from N = 16 to 24 at slow needs a band the search did not choose, and no sequencer step follows a retune or a loss of lock, so the loop stays railed.
     - loses lock for good after a retune
     - The sequencer reruns band search and gain count after an integer-part write or a lasting loss of lock.
     - ``logic`` bench cases ``retune_16_24_16`` (a new search each time) and ``loss_of_lock_frequency_step`` (ring 30% fast, lock drops, the search reruns and picks another band).
   * - S2
     - Above the first cell's limit the divider misses edges, DIV slows, and the detector pumps VCTRL to the rail, where it stays.
     - latches the loop at the rail
     - The output buffer and mmd must divide at the ring's highest frequency (any band, VCTRL at VDD) at the same corner.
     - The oscillator's cascode and drain limit now bound band 0 with VCTRL at VDD to 1.95 GHz at slow and 3.64 GHz at fast (``osc`` bench, ``f_band0_rail_ghz``). The ``divider`` bench runs the mmd from the ring itself there, with N stepping, and counts every DIV period (row ``divider_rail``: 0 wrong of 20 at slow and at fast). With the drawn ring and pll_core's load on CKV this no longer holds (V11).
   * - S3
     - The band search counts at VCAL near mid-window, but a frequency reached only near the window's end then reads as out of range, or sets the pump code from the wrong gain.
     - false calibration failure
     - VCAL taps near both window ends, failure only when the target lies outside the counts there, and gain taken at the taps nearest the target.
     - The eight VCAL taps now lie inside every corner's control window (``pump_dc`` prints them: 1.106 to 1.454 V at slow, 1.163 to 1.530 V at tt, 1.220 to 1.607 V at fast). After the search at the middle tap, ``band_search`` counts the chosen band at the end tap towards the target and the neighbour band at the other end, and raises ``cal_fail`` only when both miss. Covered by the ``logic`` bench's cases 0.5% either side of every band's middle-tap frequency and its out-of-band case.
   * - S4
     - A 64-cycle gain count with 8 cycles of settling after each VCAL step reads the count difference 15% low, so the pump code is about 42% high at slow.
     - phase margin under 45 degrees at slow
     - During the gain count, hold the modulator clear with N fixed, and allow 64 settling cycles after each VCAL step.
     - Every power-up case of the ``logic`` bench runs the gain count with N held at 8 and 64 settling cycles after each tap step; the ``model`` bench's margins take the tap pair and count quantisation of that rule.
   * - S5
     - With the offset on, a late DIV edge can land after REF's falling edge, where the lock detector reads its count, giving a false loss of lock.
     - false loss of lock
     - With the offset on, read the count on REF's rising edge.
     - ``logic`` bench cases ``offset_on_16.05_ref_duty_25`` (REF high a quarter period) and ``offset_off_20.37``. The planted fault ``lock_count_edge.patch`` (count read on the wrong REF edge) fails both.
   * - S6
     - DIV's high time is only a few oscillator cycles, so N changed by the modulator after DIV rises can reach the mmd while it is captured on DIV's falling edge.
     - wrong ratio at some corners
     - DIV's least high time is specified. N reaches the mmd from a register on DIV's falling edge, which the mmd retimes on the next falling edge, and the path from the modulator into that register is constrained to the high time.
     - ``divider`` bench prints ``div_high_min_ns`` (3.276 ns at 1.2 GHz at fast, 3.280 at slow). ``ratio_control``'s N register takes N on DIV's falling edge from the modulator's registers on the rising edge. ``flow/constraint.sdc`` gives DIV a high time of 3.27 ns, which times the path into that register, and holds ``n`` to DIV's falling edge less 0.5 ns for the mmd's retiming flip-flop, so the ``flow`` bench's ``logic_setup_slack`` covers both. In the routed layout of the clean-clone check of 2026-12-22 at 0441091 the path into the N register keeps 0.58 ns at the slow Liberty corner, and ``n`` keeps 2.91 ns for setup at slow and 0.88 ns for hold at fast. The rail case's shorter high time (``divider_rail``: 2.166 ns at slow, 1.514 ns at fast) lies outside the range where N must be exact.

Review of the first transistor loop
-----------------------------------

The first closed loop was read again as a whole: its netlists, benches, waveforms and a clean-clone CI run, with short single-threaded runs of the follower, filter, pump and bias generator at the three corners. Twelve faults were found (L1 to L12). The plan was then reviewed twice more, once for the revised plan (P1 to P5) and once for the moved oscillator window (W1 to W5). Every fix is in the design, and no limit was eased. Figures in the last column are schematic runs with estimated wire loads unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A 3.5 kohm resistor from VDD fed VRING, so the follower conducted only in the top 0.2 to 0.3 V of the window. Kvco ran from 0.04 to 3.2 GHz/V across a band, and the supply pushing was 383 to 530 MHz/V.
     - blocks jitter and the gain count, breaks the spur on a real supply
     - The bleed is gone and the LVT follower (0.3 um, isolated p-well on VRING) carries the whole ring current. A 20 uA cascoded pedestal keeps the ring running below the window. The window is the follower's live region at each corner.
     - ``osc`` bench rows ``osc_kvco_ratio`` (1.52, 1.45, 1.56 at tt, slow, fast; limit 2.5), ``osc_pushing`` (88, 99.5 and 67 MHz/V on the ring node at tt, slow and fast, worst of the 10 to 50 MHz tones and the VDD steps; limit 100, so slow has only 0.5% to spare) and ``osc_window`` (at least 0.37 V wide). VRING is printed at both window ends.
   * - L2
     - With band 0 at VCTRL = VDD the ring reached 2.62 GHz at slow and 4.34 GHz at fast, above what the mmd divides at slow.
     - blocks lock after an overshoot
     - A cascode with a filtered gate and a 1 mA PMOS limit above the follower bound the ring's top.
     - ``divider`` bench row ``divider_rail``: CKV from the ring at band 0 and VCTRL at VDD (1.96 GHz at slow, 3.44 GHz at fast), N stepping, 0 wrong periods of 20 at both corners. With the drawn ring and pll_core's load on CKV this no longer holds (V11).
   * - L3
     - The follower's gate (0.87 pF then) was larger than C4 (0.59 pF), so the ladder cost 13 to 20 deg at 1 MHz and the fast corner reached 1.9 MHz and 34.5 deg.
     - blocks loop_bw_max and phase_margin
     - R1 3.7 kohm, C1 250 pF, C2 7 pF, R3 7.4 kohm with 1.2 pF, R4 3.7 kohm with 0.2 pF, and the follower's gate (1.3 to 2.3 pF) as the rest of C4. R4 is sized for the largest gate (ladder poles 17.9 and 17.1 MHz).
     - ``model`` bench measures the follower's gate into C4 and gives 0.76 to 0.97 MHz and at least 51.6 deg over every band and N = 16, 20 and 24 at each corner.
   * - L4
     - The gain-count taps sat on the flat part of every band, so the pump code pinned at its top. The dump follower's 30 uA tail let DUMP collapse at code 40 at slow.
     - blocks phase_margin
     - Eight VCAL taps at 0.645 to 0.851 of VDD, inside every window, with pairs k and k + 2 about 0.1 V apart. Dump tail of 2 Icp + 5 uA from the code legs, with LVT loads.
     - ``pump_dc`` prints every tap and its resistance (under 570 ohm); row ``pump_dump_hold`` (58.7 mV at code 127 at slow; limit 100 mV). The model's first run on the old taps reproduced the fault (code 127, 8.9 deg).
   * - L5
     - The duty sensor compared CLK_OUT with its own complement, so the loop settled at half the complement's duty error (0.85 to 1.4% at slow).
     - blocks duty at slow
     - CLK_OUT's RC average against the same RC fed from a VDD/2 divider of matched res_high_po (360 um2 a leg). The complement output stage was removed.
     - ``duty`` bench at every corner (worst 0.717% at slow) and in the mismatch samples.
   * - L6
     - The transistor runs stepped the pump code from 0 when the loop closed, and the offset sink took about 1 us to turn on, so both the lagging and the leading run raised C1. The settling run's peak error measured the pump starting, not a phase step.
     - makes lock_transistor and the model comparison untrue
     - Code and offset are set from time zero, every filter node, VRING and the ring are preset, and REF comes from a d_cosim module that places each REF edge at the settled lag until the loop closes, with only the closing edge moved 1 ns. C1 must rise in the lagging run and fall in the leading run, and the first lag must be within 0.2 ns of its target. The settling run settles before a clean 5 ns REF step.
     - ``loop`` bench figures ``lagging_c1top_change_mv``, ``leading_c1top_change_mv``, ``c1top_change_difference_mv``, ``*_first_lag_error_ns`` and ``settling_step_*``. ``tests/test_measure_loop_runs.py`` fails exchanged UP and DN and a kept sign.
   * - L7
     - The lock verdict allowed the modulator's excursion plus 1 ns around a window mean, so a DIV running 0.6% fast with a flat VCTRL passed.
     - weakens lock_transistor
     - The residual is each lag less the displacement that the commanded N sequence predicts. Lock needs equal counts, every residual within 1 ns of their mean, a slope under 10 ps a period and VCTRL drift under 2 mV.
     - ``tests/test_measure_lock.py``: 0.6% fast or slow fails, 0.075% fails on slope alone, another ratio sequence fails.
   * - L8
     - The settling run modelled the follower's gate as 30 fF, fitted the ring across its knee, and had no divider delay. The pump bench typed in Kvco and the locked lag.
     - weakens the model comparison and ref_spur
     - The settling run keeps the follower, its limit, cascode, pedestal and decap on transistors. The ring fit spans the lock region only and fails on a knee inside it. The behavioural DIV carries the mmd's measured delay. The pump bench measures this corner's Kvco and finds the lag of zero drift.
     - ``loop`` bench ``ring_fit_residual_mhz`` and ``divider_delay_ns``; ``tests/test_measure_ring.py``. ``pump`` bench at slow: 2.46 GHz/V, lag 5.25 ns, -49.8 dBc.
   * - L9
     - The modulator's swing was judged over 2048 edges a mean. At 20.55 the RTL spans 18 to 23 after 40060 edges.
     - makes modulator_swing untrue
     - The swing is judged over 65536 edges for each of the bench's fractions and for 16 random words from a fixed seed. Three ways to bound it to 4 without a clamp were tried and all reach 5 in long runs, so the row stays pending with its best figure (see below).
     - ``modulator`` bench ``swing_means``, ``swing_random`` and ``swing_max`` (5).
   * - L10
     - The asynchronous clear set N to 0, outside the mmd's 8 to 31, while DIV runs.
     - blocks start-up
     - N is the integer word from the clear until the modulator's pipeline has filled (two edges). The Python reference does the same.
     - ``modulator`` bench ``clear_case_errors`` (a clear held over a retune, and a check at every clear pulse); Icarus reset test; every ``logic`` case checks N within 8 to 31 at every DIV edge.
   * - L11
     - With a swing of 5 the DIV edge moves by up to 3.3 ring periods, 4.1 ns at 0.8 GHz, against the 5 ns lag of the offset.
     - costs margin on jitter_fractional
     - ``pump_gain`` sets the offset to 0.281 Icp for integer parts of 17 or less.
     - ``model`` bench row ``up_only_width``: least UP-only pulse over mean N from 16 to 24, 2.29 ns at every corner (limit 1 ns).
   * - L12
     - CI took 56 minutes and 225 CPU-minutes, because each corner's loop bench ran a timing run and two short runs that repeated its run-in.
     - misses the CI aim
     - No separate timing run (the first short run is timed and the projection printed), short runs from a full operating point that stop by count, CPU printed per run. ``.ci/run`` prints wall and CPU time. In the second round the XSPICE benches keep ngspice's default trtol of 7 (``set xtrtol=7``; any XSPICE device otherwise forces 1 for the whole circuit), the transistor runs close after about 65 ns, runs stop by count where they can (divider sequence, duty trim at settled), the oscillator ramps take as many steps a cycle as band 0's, the offset runs and the divider's rail case are benches of their own so that the planted faults rerun only them, and the loop bench's model comparison characterises only the preset band.
     - ``loop`` bench's CPU lines and ``.ci/run``'s last lines. The README records the last clean-clone check's wall and CPU time.

The modulator's swing was worked on three times. A nearest-integer split with a signed fraction changes nothing, because shifting the input by a whole step only shifts the output sequence. A rounding quantiser, with or without the split, still reaches 5 within 262144 edges at four of the bench's fractions. A quantiser that takes the other neighbouring level when the nearer one would leave -2 to +2 holds 4 at the bench's fractions but 3 of 307 random words reach 5 within 262144 edges. The impulse response of the noise transfer D^4/V sums to 8.1 in magnitude, so the structure itself does not bound the swing to 4. Only a five-level quantiser holds it, and that is the clamp that R2 rules out.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With a pedestal-fed ring band 0 tops out at 1.0 to 1.15 GHz at slow.
     - blocks osc_f_high
     - The follower powers the ring, and the window is its live region.
     - ``osc`` bench: band 0 reaches 1.36 GHz at slow at the window's top.
   * - P2
     - A pedestal carrying most of the ring current from a plain 40 uA mirror gives 13.5 to 16.9 ps alone.
     - blocks jitter_integer
     - The pedestal is 20 uA, about a tenth of the ring current at 0.8 GHz, with its gate filtered near 30 kHz and the filter shorted at power-up until the precharge lifts VCTRL.
     - Noise budget by source in the ``model`` bench: pedestal 0.31 ps and its bias 0.01 ps at tt.
   * - P3
     - A gain count at N = 20 resolves only 6.4 counts, which costs phase margin.
     - costs phase_margin
     - The gain count runs at N = 8.
     - ``model`` bench margins take every count difference one count either way at N = 8.
   * - P4
     - Against VDD/2, 1% of duty is 18 mV, so a 5 mV comparator offset is 0.29%, and a small divider alone gives 0.67%.
     - costs duty, fails duty_mismatch
     - Divider legs of 360 um2. The comparator's input pair is 56 um2 and its latch devices 8 um2, which gave an offset sigma of 0.50 mV over 20 seeded samples (3 sigma 1.5 mV). Sizing was chosen over chopping because the bang-bang counter would then have to combine two decisions.
     - ``duty`` bench's comparator ramp in every mismatch sample (offsets within 1.3 mV); row ``duty_mismatch``, whose misses come from the trim's coarse segment boundary, not from the sensor (see the pending list).
   * - P5
     - With REF slaved to DIV, a preset 10 MHz off turns the lagging run's C1 change negative, so the sign test can fail a good loop or pass one that is not in lock.
     - makes lock_transistor fail or pass falsely
     - A run whose DIV period before closing is more than 0.2% from 20 ns (scaled by the commanded ratios) has not started in lock and fails, and opposite signs are required.
     - ``loop`` bench ``*_start_deviation_pct`` and ``transistor_started_in_lock``; ``tests/test_measure_loop_runs.py``. It caught a 0.7% bias of the ring's characterisation at tt, then a start 0.4 to 0.7% fast at every corner, which came from a REF pulse that set UP at start-up and from an mmd whose first period was 8 or 31 cycles. The detector's and the mmd's ratio flip-flops are now preset by ``.ic``, REF is slaved from the first DIV edge and the filter starts at its locked state 1 ns after a DIV edge, so the runs start within 0.04% at tt, slow and fast. The rule still fails a bad start (-1.16% when the mmd's first period was 31 cycles).
   * - W1
     - At slow, 1.2 GHz (extracted) is reached only by band 0, near the window's top.
     - breaks the two-band rule and the pump's accuracy
     - Aim at band 1 reaching 1.5 GHz in the schematic at the window's top.
     - Row ``osc_band1_top``: 1.77 GHz at tt and 2.63 at fast, but 1.26 GHz at slow after three recorded attempts (LVT pull-ups with single-finger junctions 1.19 GHz, LVT and regular pull-ups in parallel about 1.44 GHz before junction areas, the committed shared-diffusion ring 1.26 GHz), so it is pending. The parallel pull-ups cost the cold crossing a third of its top (1.0 to 0.70 GHz). On the drawn cells (both extracted, the ring 1.6 times larger) ``osc_f_high`` is met at 1.26 GHz at slow, and band 1 reaches 1.63 GHz at tt, 2.38 at fast and 1.19 at slow, still pending. The drawing adds a fixed load of the order of the ring's own to each node, and a larger ring is bounded by the drain limit (see the pending rows of the loop at fast).
   * - W2
     - The ring runs at low overdrive, so hot is its fast side, and ss at 1.71 V and -40 C is its slowest case.
     - blocks osc_f_high over the temperature range
     - The crossing is run by the ``osc`` bench from the start and kept as rows ``osc_top_cold`` (ss, 1.71 V, -40 C) and ``osc_bottom_hot`` (ff, 1.71 V, 125 C).
     - ``osc_bottom_hot`` is met (0.28 GHz). ``osc_top_cold`` reaches 0.92 GHz after three recorded attempts (regular pull-ups 0.47 GHz, LVT pull-ups about 1.0 GHz before junction areas, the present ring 0.92 GHz) and is pending. The LVT follower needs 0.53 V of gate-source voltage there, so VRING stops near 0.94 V, and even without the band bank and wires the ring gave only 1.14 GHz. Only a higher window top or a follower of lower threshold reaches 1.2 GHz. On the drawn cells it reads 0.835 GHz.
   * - W3
     - Secant error, count quantisation, code rounding and the pump's own error stack to 0.737 of the nominal gain (0.59 MHz).
     - blocks loop_bw_min
     - 7-bit code of 0.5 uA, pump within 3.3% of nominal over the window, gain tap pair centred on the expected lock voltage.
     - Rows ``pump_source_error`` and ``pump_sink_error`` (``pump_dc``, every corner); ``model`` bench's ``bw_min_mhz`` (0.76 MHz or more).
   * - W4
     - The follower's gate-drain capacitance couples 0.35 to 0.5 of VDD's ripple into VCTRL above the loop bandwidth.
     - costs phase margin and spur
     - A cascode with a filtered gate (50 pF in the drawn ring) between the follower's drain and the MIM-decoupled limit node, and deep n-wells tied to that gate rather than to VDD. VCTRL keeps 1.3 to 3% of a 10 to 50 MHz tone. R4 is sized for the largest gate (a third of its first value since the follower grew).
     - ``osc`` bench tone runs through the real ``loop_filter`` (row ``osc_pushing``). At CKV the tones read 118 to 169 MHz/V because the output buffer's delay moves with VDD, which is printed as the stretch row ``osc_pushing_ckv``.
   * - W5
     - The 5 ns lag less 3.3 ring periods leaves DIV only 0.875 ns from REF at N = 16.
     - costs margin on the lock detector and the UP-only rule
     - Offset of (8 + S)/32 Icp, with S = 1 (0.281 Icp) for N of 17 or less.
     - ``pump_dc`` ``offset_scale1_error_pct``; ``model`` row ``up_only_width``; the ``logic`` bench prints at least 3.35 ns between DIV and the edge where the lock count is read.

Review of the drawn loop
------------------------

The loop with its drawn ring and band bank was read again as a whole, as at a design review: netlists, benches, logic and the model, a clean-clone CI run, a run of CI pinned to two cores, short ngspice runs at ss, 1.71 V and -40 C, and an independent calculation of the open-loop gain from the model bench's printed figures. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The fine trim stage's base resistors ``XRUA_trim`` and ``XRDA_trim`` were res_high_po of 0.35 x 0.05 um, a tenth of the kit's least length. With drawable resistors of the same 1.0 kohm the fine range fell short of the coarse step at tt and fast (66 to 75 against 79 to 94 ps at tt, 45 to 54 against 57 to 67 ps at fast), and the old search, which stepped across coarse boundaries, dithered there.
     - the fine stage cannot be drawn, and duty_mismatch misses
     - Base resistors of 0.69 x 1.0 um (the same 1.0 kohm), a fine input pair twice as wide and a 6.8 um fine MIM, so the fine range passes every coarse step at every corner and the fine node still swings at slow. The counter finds the coarse code first by successive approximation and then tracks on the fine code inside it, stepping the coarse code only when the fine code runs off its range.
     - ``tests/test_kit_sizes.py`` reads every kit device in ``circuits/`` against the limits of the kit's Magic device generators, and fails on the old resistor. ``tests/test_duty_trim_counter.py``; rows ``duty``, ``duty_tight`` and ``duty_mismatch``: in the clean-clone check of 2026-12-22 the ``duty`` bench on the corrector schematic gives 0.39% at tt, 0.55% at slow and 0.17% at fast, so ``duty_tight`` misses only at slow, where the fine step is 11 ps, and the ten mismatch samples give 0.03 to 0.61%.
   * - V4
     - ``duty_trim_counter.settled`` was unconnected and the trim kept stepping one code either way on every comparator clock. At slow, 600 MHz from 58%, CLK_OUT's rising edge moved 26 ps peak to peak.
     - a periodic error on the converter's sampling clock that the jitter rows did not describe
     - The trim freezes once settled and re-arms only after four contrary decisions in a row. ``settled`` leaves ``synth_control`` as ``duty_settled``. The corrector's frozen edge movement is a term of the jitter sum.
     - Rows ``duty_edge_movement`` and ``duty_edge_movement_mismatch`` (at most 2 ps peak to peak), over nine decisions after settled, two re-arm spans and a step, so that a trim that re-arms inside the window moves the edge there: 0.014 ps at tt, 0.020 ps at slow and 0.027 ps at fast at the most, and 0.0006 to 0.013 ps in the ten mismatch samples (clean-clone check of 2026-12-22), with no code change inside any window. The 0.03 ps that the rows read at 600 MHz over three decisions came from the bench's rounded source period, now written in full. Freeze and re-arm cases in ``tests/test_duty_trim_counter.py``; ``test_rearmed_trim_shows_in_window`` in ``tests/test_measure_trim_run.py``, which a three-decision window misses; ``tests/test_noise_corrector.py``.
   * - V5
     - Under a band override the sequencer went from the code load straight to closing the loop, so the pump code came from a band table scaled by N. At slow that code is about half the gain count's (band 1 at N = 20: 17 against 35), and the bandwidth fell to 0.404 MHz at 9 of 16 lock points (0.566 MHz at one point at tt).
     - breaks loop_bw_min under a band override
     - The override skips the binary search only. ``band_search`` counts the forced band at the middle tap and at the window end towards the target, and places the gain count's tap pair from those counts as the search does, or at taps 3 and 5 where the band does not reach the target between them. The gain count and the code trim then run as after a search. The band table now only biases the pump's legs before the gain count.
     - The ``model`` bench's ``loop_bw_min``, ``loop_bw_max`` and ``phase_margin`` take the override's lock points too, each band forced at N = 16, 20 and 24 and at its window ends with the tap pair from its own counts: 0.717 to 1.248 MHz and 50.6 deg at slow, 0.684 to 1.078 MHz and 55.6 deg at tt, 0.468 to 2.674 MHz and 35.1 deg at fast (the last within the search's own open figures there). The ``logic`` case ``forced_band_gain_count`` forces band 0 at 20 on the typical corner's blocks and checks that the gain count ran in band 0 at the taps its counts give (2 and 4) and that the loop locked with code 23, which those counts allow, where the table gave 16. The wrong-band override case checks its gain count at taps 3 and 5.
   * - V9
     - The clean-clone CI of the drawn loop took 50.0 minutes and 299.3 CPU-minutes on 8 cores, and pinned to two cores it took 167.8 minutes, past CI's limit of 120, while the README recorded 139 to 145 CPU-minutes for the same work. The same benches take 1.7 to 3 times their CPU from one day to the next.
     - on a 2-core machine no submission lands
     - Cheaper runs with every row judged as before: ``bank_step`` simulates the extracted cells with their parallel fingers merged (a quarter of the CPU, figures unchanged), a divider run stops at its first counted period of the wrong length, the noise budget's transients draw the pedestal current from an ideal sink set from the bias generator's operating point, the model bench's mmd delay run steps at 20 ps, the loop's model comparison characterises only the pump codes it uses, and each logic case's model counts time from its own start. Later the pump staircases ramp each step over 100 ns, pump_dc's detector run steps on the truncation error, the pump bench reads DUMP in a run of its own, the divider's sine runs power up from zero, and the model bench's divider, follower and tuning runs are shorter. The flow's pin access runs once, so the flow bench now runs in CI at about 38 CPU-minutes. The duty bench's closed runs, the loop's settling and transistor runs and the flow remain too costly, so the budget is still missed. The duty bench's window of nine decisions (V4) makes each closed run 16 to 21 decisions long where it was 10 to 14. Decisions at REF/2, which would halve every run, leave half a trim step and up to 5.5 mV of kickback on the sensor at the next decision, and device bypass moved the sensor's reading by about a millivolt and the end code of one case, so neither was kept, and the duty bench now costs about one and a half times its CPU with three decisions, in proportion to its simulated time. The trim driver's enable gating and coarse thermometer decode then moved into ``duty_trim_counter``, whose registers drive the eleven leg lines straight through ``synth_control``'s ``trim`` port, so the driver holds no logic cells. The duty benches drive each line through a linear stand-in for a kit inv_1's output (its on-resistance and output capacitance at the corner, within 0.007% of duty of the cell at code 64 and at every end code), in place of the driver's 25 cells and seven bit buffers. The flow pads its cells by a site and keeps its power straps 4 um clear of the side pins, so detailed routing ends in a few passes, and runs on one thread. The modulator bench runs its RTL in Verilator and its reference a held word at a time, with the same results edge for edge.
     - ``.ci/run`` prints its wall and CPU time. The clean-clone check of 2026-12-22 at 0441091 printed 36.5 minutes of wall time and 220.2 CPU-minutes, with the duty bench at 60.9 CPU-minutes and the flow at 18.7, where the check of 2026-12-21 at 4466947 printed 62.0 and 389.6 with the duty bench at 190.7 and the flow at 37.6. The budget of 120 CPU-minutes is still missed, and ``ci_time`` stays in ``signoff/pending``. ``tests/test_duty_trim_counter.py`` checks the leg lines against the code at every code, that they change only on a step, the return to code 64 on the first step after the enable falls, and ``synth_control``'s ``trim`` port against its counter. With kit inverters on the lines the duty bench at tt took 12.6 CPU-minutes beside 25.3 for the old deck on the same day, with the duty at code 64 unchanged at every corner and every end code unchanged but two at tt, where one decision of the search found the sensor within 1 mV of the comparator's threshold. The linear stand-in then ended every corner case on the same code as the inverters, and ``tests/test_duty_leg_drive.py`` checks its resistance and time constant at both levels and every corner.
   * - V10
     - After a supply ramp the ring stayed stopped, PBIAS near VDD and VCASG near ground.
     - blocks lock from power-up
     - START shorts the bias filter and holds VCASG at VDD until precharge. IPED is 20 uA.
     - Rows ``start_speed`` and ``lock_time_supply``.
   * - V11
     - With pll_core's 20 fF on CKV, band 0 with VCTRL at VDD outruns div2 and the mmd.
     - latches the loop at the rail
     - README corrected; precharge and band search avoid the rail.
     - None; ``divider_rail`` omits that load.
