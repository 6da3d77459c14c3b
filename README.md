# fraction-tick

fraction-tick is a fractional-N clock synthesiser IP on SKY130 that clocks a low-power continuous-time delta-sigma converter. A 50 MHz reference is compared with the divided output of a three-stage ring oscillator running at 0.80 to 1.20 GHz. A divide-by-two, a buffer chain and a duty-cycle corrector deliver the 400 to 600 MHz sampling clock. The division ratio comes from a fourth-order low-deviation modulator (the fractional logic of T. Musch and B. Schiek, "A Fractional Ramp Generator with Improved Linearity and Phase-Noise Performance for the Use in Heterodyne Measurement Systems", section 3), so the instantaneous N moves 4 steps peak to peak over most of any run (18 to 22 at a mean of 20.05) and the detector stays linear. Rare stretches of long runs reach 5 steps at some means, which the modulator row records. A 20-bit fractional word retunes the output in steps of 47.7 Hz at the oscillator.

```
 REF 50 MHz ──►┌─────┐ UP/DN ┌─────────────┐      ┌─────────────┐ VCTRL ┌──────────────────┐ CKV 0.8-1.2 GHz
               │ pfd ├──────►│ charge_pump ├─────►│ loop_filter ├──────►│ vco: follower,   ├──┬──────────────┐
           DIV►└─────┘       └──────▲──────┘      └─────────────┘       │ ring, band bank  │  │              │
            ▲                 IREF, │ VCAL                              └────────▲─────────┘  ▼              ▼
            │                 ┌─────┴────┐                                 BAND[3:0]      ┌──────┐      ┌──────┐ CK2 ┌──────────────┐
            │                 │ bias_gen │                                                │ mmd  │      │ div2 ├────►│ clock_buffer │
            │                 └──────────┘                                                │ 8-31 │      └──────┘     └──────┬───────┘
            └──────────────────────────────── DIV ◄──────────────────────────────────────┤      │◄── N[4:0]                │ CKB, CKBN
                                                                                          └──────┘    from the        ┌──────▼─────────┐
                                                                                                      modulator       │ duty_corrector ├──► CLK_OUT
                                                                                                                      └────────────────┘
```

## Results

Every figure below comes from the clean-clone CI check described under "CI time" (`signoff run` on both configurations at commit e1771cc), unless its row names another run. Against the check before it at 0441091, IPED at 20 uA and the redrawn bias group moved a few rows by small amounts (pushing at slow and fast, power, the model comparison, the jitter estimates, and the bandwidth and margin at slow), and the rows `start_speed` and `lock_time_supply` are new. "Extracted" means that `ring_core` and `band_bank` were simulated from Magic's capacitance-only extraction of the drawn cells, with every other block as its schematic (junction areas and estimated wire loads). The `*_extracted` rows show that each of those benches was handed the extracted cells. signoff's own table calls every row of the models configuration "met on the schematic", because the other blocks are schematics. "Model" means the edge-by-edge model of `model/`, fed in the same run by that corner's own block measurements on the extracted cells. The limits are the specification's, and `signoff/pending` gives the reason and the best figure for every row that is not met.

| row | limit | tt | slow | fast | source | status |
|---|---|---|---|---|---|---|
| osc_f_low (lowest band, bottom of window) | at most 0.80 GHz | 0.229 | 0.202 | 0.257 | `osc` bench, extracted | met |
| osc_f_high (band 0, top of window) | at least 1.20 GHz | 1.724 | 1.265 | 2.494 | `osc` bench, extracted | met |
| osc_overlap (adjacent bands) | at least 20% | 97.2 | 95.8 | 98.4 | `osc` bench, extracted | met |
| osc_kvco_ratio, osc_pushing, osc_window (project rows) | at most 2.5, at most 100 MHz/V, at least 0.3 V | 1.62, 59.0, 0.42 | 1.59, 51.3, 0.39 | 1.73, 54.0, 0.50 | `osc` bench, extracted; pushing on the ring's own node | met |
| osc_band1_top (project row) | at least 1.5 GHz | 1.633 | 1.194 | 2.382 | `osc` bench, extracted | pending at slow |
| osc_top_cold, osc_bottom_hot (crossings) | at least 1.2, at most 0.8 GHz | | 0.835 (ss, 1.71 V, -40 C) | 0.273 (ff, 1.71 V, 125 C) | `osc` bench, extracted | cold pending, hot met |
| bank_step_share (layout configuration) | at least 20% | 53.1 | 53.4 | 52.8 | `bank_step` bench, extracted, both cells, band codes at the window's middle | met |
| divider_sequence, divider_rail (project rows) | 0 wrong periods | | 0, 0 | 0, 0 | `divider` bench, mmd schematic, and `divider_rail` bench with CKV from the extracted ring at band 0 and VCTRL at VDD, without pll_core's 20 fF on CKV (Cwire_ckv) | met |
| ref_spur (integer mode, offset on) | at most -35 dBc | | -49.6 | | `pump` bench, schematic pump and filter, extracted ring's gain | met |
| pump_source_error, pump_sink_error, pump_dump_hold (project rows) | 10%, 10%, 100 mV | 2.6, 0.8 | 2.4, 1.2, 58.6 mV | 2.8, 0.7 | `pump_dc` and `pump` benches, schematic | met |
| pump_offset_error (project row) | 10% | 3.1 | 2.7 | 3.2 | `pump_offset` bench, schematic, offset at every OFFSET_SCALE against (8 + S)/32 of the code's current | met |
| lock_time | at most 25 us | 18.7 | 18.0 | 18.0 | `model` bench: synth_control RTL under cocotb driving the model, from reset with every block at its operating point | met |
| start_speed (project row) | at least 0.99 | 1.007 | 1.000 | 1.011 | `model` bench, supply ramp run on transistors, extracted, band 8 at VCAL tap 4 when band search starts, over the static tuning curve | met |
| lock_time_supply (project row) | at most 25 us | 19.1 | 19.1 | 19.1 | `model` bench: synth_control RTL under cocotb driving the model with the ring's measured start-up, from the start of a 1 us supply ramp | met |
| loop_bw_min, loop_bw_max | 0.6 to 1.8 MHz | 0.670 to 1.160 | 0.634 to 1.301 | 0.267 to 2.673 | `model` bench, model at every band and N = 16, 20, 24 and the window's ends | pending at fast |
| phase_margin | at least 45 deg | 54.4 | 49.4 | 35.1 | `model` bench, model | pending at fast |
| up_only_width (project row) | at least 1 ns | 2.19 | 2.20 | 2.19 | `model` bench, model over mean N 16 to 24 | met |
| jitter_integer, jitter_fractional | 15 and 70 ps rms | 11.4, 38.7 | | | `model` bench noise budget, an estimate from simulated sensitivities and device noise | met |
| frac_spur (stretch) | at most -40 dBc | -48.4 | | | `model` bench, largest bin through the linear loop, an upper bound | met |
| duty | at most 1.0% | 0.39 | 0.55 | 0.17 | `duty` bench, corrector schematic closed through the trim counter, from 42% and 58% at the corrector's input (CKB) at 400 and 600 MHz | met |
| duty_mismatch | at most 1.0% in each of 10 samples | 0.03 to 0.61 | | | `duty` bench, 10 fixed seeds at 600 MHz from 58% at CKB | met |
| duty_tight (stretch) | at most 0.5% | 0.39 | 0.55 | 0.17 | `duty` bench, the same inputs at CKB | missed at slow |
| duty_edge_movement, duty_edge_movement_mismatch (project rows) | at most 2 ps peak to peak | 0.014, samples 0.0006 to 0.013 | 0.020 | 0.027 | `duty` bench, mean CLK_OUT rising edge between trim steps over nine decisions after settled (two re-arm spans and a step) | met |
| lock_transistor_tt, lock_transistor | 1 | 1 | 1 | 1 | `loop` bench, two-run form (below), extracted | met |
| power (fractional mode) | at most 12 mW | 3.07 | | | `loop` bench, whole-transistor lagging run at 20.05, extracted | met |
| model_peak_error | at most 20% | 0.14 | 0.45 | 0.05 | `loop` bench, model against the settling run's 5 ns REF step, both judged against the lag held before the step | met |
| model_settling | at most 20% | 5.4 | 75.5 | 21.5 | the same | pending at slow and fast |
| modulator_exact, _low, _high | 0, 18, 22 | 0, 18, 22 | | | `modulator` bench, RTL against the Python reference over 2.8 million edges | met |
| modulator_swing | at most 4 | 5 | | | `modulator` bench, 65536 edges a mean | pending |
| modulator_range_cases, modulator_clear (project rows) | 0, 0 | 0, 0 | | | `modulator` bench | met |
| logic_bench, logic_out_of_band, logic_reset | 0, 1, 0 | 0, 1, 0 | | | `logic` bench, cocotb around the model at the typical corner's block figures (extracted), and the Icarus reset test | met |
| logic_setup_slack, logic_hold_slack, logic_route | at least 0 ns, at least 0 ns, 0 | +0.06 (slow Liberty), +0.14 (fast), 0 | | | `flow` bench, routed `synth_control`, slow and fast Liberty in one session | met |

The oscillator's follower carries the whole ring current, so the control window is the follower's live region at each corner (1.13 to 1.55 V at tt, 1.07 to 1.46 V at slow, 1.14 to 1.64 V at fast, extracted). A cascode with a filtered gate and a 1.6 mA PMOS limit sit above the follower. They keep supply tones off the follower's gate. They do not hold band 0 with VCTRL at VDD below what the dividers take: with pll_core's load on CKV, div2 and the mmd stop there at tt and slow and miss edges at fast, so the loop relies on the precharge and the band search to keep VCTRL off the rail. The limit is a mirror of IPED and nearly the same current at every corner, and at fast the ring reaches it from about 1.55 V, so the model's static tuning curves flatten in the top 0.1 V of the window there and the loop rows at fast are pending. The ring's weak case is ss at 1.71 V and -40 C, where band 0 reaches only 0.835 GHz at the window's top; most bands do not oscillate inside the window there, and the loop fails to lock at every N from 16 to 24. The design review (W1, W2) explains why, and the oscillator rows that miss are pending.

The limit's gate PBIAS and the cascode's gate VCASG sit behind filters of about 5 and 13 us, and a supply ramp leaves PBIAS near VDD (its 5 pF goes to VDD) and VCASG near ground, so without help the ring would stay stopped for several microseconds after power-up. Until the precharge lifts VCTRL past about 0.5 V, an inverter on VCTRL (START) shorts the bias filter through an NMOS and, through a second inverter, holds VCASG at VDD through a PMOS. Both switches are off inside the control window, so the filters work as before once the loop runs. IPED is 20 uA, which brings PBIAS's 10 pF (XCFILT and the limit's gate) to its settled value about 0.6 us after bias_gen starts, well before the precharge. The `model` bench's supply ramp run (below) shows the ring at speed when band search starts at every corner.

A settling run of the whole loop on transistors would take 130 to 175 CPU-minutes a corner (the bench projects it from its first transistor run and prints it), so the `loop` bench uses the specification's two-run form at every corner and names each run in its output:

- The characterisation runs `pll_core` with VCTRL held at five points around the lock voltage in turn, in one deck, with the ring cut at VRING so that its own current is measured, and times the mmd's CKV-to-DIV delay.
- The settling run keeps everything but the ring and the dividers on transistors, including the follower, its drain limit and the decap. The ring is a fitted current drawn from VRING and a fitted frequency, and the divider turns the phase of f/N by the mmd's delay. With the pump code and offset set from time zero it settles at N = 20 from preset voltages, takes a quarter-cycle REF step (5 ns later) and settles again, then switches to 20.05. Lock is judged over its last microsecond on the residual lag, which is the lag less the displacement that the commanded N sequence predicts. The residual must stay within 1 ns of its mean and drift less than 10 ps a period, REF and DIV counts must agree and VCTRL must drift under 2 mV.
- Two runs of the whole loop on transistors start from the settled operating point. Every filter node starts at its locked state 1 ns after a DIV edge, VRING and the ring nodes are preset, and the detector's and the mmd's ratio flip-flops are preset idle and at the integer word, so the mmd's first period is already N. REF comes from a small d_cosim module that answers each DIV edge from the first one at the settled lag, three times, and places the closing edge 1 ns later (lagging run) or earlier (leading run). The loop closes about 65 ns in, and REF then runs free for ten reference cycles, in which every ratio that the modulator gives at 20.05 (19, 20 and 21) comes. Only the lagging run at tt, which gives the power, carries the duty corrector, because the corrector never reaches the loop. A run counts as started in lock when its DIV period before closing, scaled by the commanded ratios, is within 0.2% of 20 ns and its first lag within 0.2 ns of the target. C1 must rise in the lagging run and fall in the leading one, and every DIV period must hold the commanded N.

`loop.locked` is 1 only when all of these hold. It holds at tt, slow and fast (see the table).

The model's loop figures come from the `model` bench. It measures every block at its corner (tuning curves of every band, pump current against VCTRL at the codes in use, filter values with the follower's gate in C4, detector reset width, CKV-to-DIV delay, VCAL taps and their resistance), then computes the loop gain at every band and N = 16, 20 and 24 with the code that the gain count would set. The lock time `lock_time` comes from the `synth_control` RTL in Icarus under cocotb, driving the edge-by-edge model from reset with every block at its operating point.

The same bench also starts the oscillator from its supply. The corner's VDD ramps from 0 in 1 us with no initial condition on any node, through bias_gen, the idle pump (code 0, its precharge switches and CAL_EN high at 2 us with VCAL tap 4), the loop filter and the extracted vco in band 8, with CKV loaded as in the tuning runs. This is the sequencer's timing with reset released at the ramp's end: 50 REF cycles of bias start and 50 of precharge, so band search starts 3 us after the ramp's start. The ring's frequency is read from CKV's rising edges in 100 ns windows and divided by the static tuning curve at the same window's VCTRL, so VCTRL's own precharge does not read as a slow ring. `start_speed` holds that ratio when band search starts to at least 0.99. The same ratio against time then slows the model's ring in every band at each REF edge (no more than 1, at least 1% so that the model's ring runs, and held at its last value after the run's end at 3.5 us) while the RTL powers up at N = 16, 20 and 24 with reset held through the ramp, and `lock_time_supply` is the longest lock counted from the ramp's start. Every other bench starts the ring with PBIAS, VCASG and VRING at their operating points, so this is the one run that shows the ring's start-up. It uses trap at trtol 1 with steps of at most 200 ps, which read band 8 within 0.05% of the tuning runs' 20 ps steps in side-by-side runs at tt while the bench was built, and costs little while the ring is still stopped.

The jitter figures are estimates from simulated sensitivities and device noise (the ring's impulse sensitivity from 36 small charge kicks in one transient, with IPED drawn by an ideal sink that carries the bias generator's own operating-point current, `.noise` at 16 points of the cycle, and the 4kTR of kit resistors that `.noise` leaves silent added by hand). They are never taken from a noiseless transient.

The loop bench compares the model's answer to the quarter-cycle REF step with the settling run's. Both sides are judged against the lag that each held before the step and counted from the moved REF edge over the same 130 cycles. A type-2 loop returns to that lag, but slowly, because R1 C1 (0.9 us) is its slowest mode. 100 cycles after the step the slow corner's error was still 0.25 to 0.33 ns from it, outside the 0.25 ns band, so the settling run records 130 cycles after the step before it switches to 20.05. A final value taken from the record's tail would shorten the transistor side's settling time by up to 0.45 us.

The logic bench's case outside every band needs a request that no band can reach. At the typical corner the bands run from 0.22 to 1.9 GHz, which covers every ratio from 8 to 31, so the case slows the model's ring until a request of N = 24 (1.2 GHz) lies 10% above the fastest band (to 0.57 of the schematic's curves, inside the 0.45 to 0.8 that an extracted ring runs at against its schematic). The sequencer must then end in `cal_fail` within 40 us and never declare lock.

Under a band override the sequencer skips the binary search only. `band_search` counts the forced band at the middle tap and at the window end towards the target and places the gain count's tap pair from those counts as the search does (taps 3 and 5 when the band cannot say), and the gain count then sets the pump code as in a normal start. A code taken from a table by band and N had left the slow corner at 0.40 MHz. The model bench's bandwidth and margin rows cover the override's lock points too, and the logic bench's case `forced_band_gain_count` forces band 0 at N = 20 and checks that the count ran in that band and that the loop locked with a code its counts allow.

The duty corrector's trim counter finds the coarse code first, by successive approximation with the fine code at zero, and then moves the fine code by 4, 2 and 1 inside it. The coarse code steps only when a single fine step would run off either end, so the trim never dithers across a coarse boundary. When a decision turns after a single step the trim freezes, and it re-arms only after four contrary decisions in a row (320 ns, about fourteen of the sensor's slowest time constant, 22 ns with the comparator's gate), so the sampling edge holds still once the duty is trimmed. `synth_control` brings the flag out as `duty_settled`. The duty bench sets the uncorrected 42% and 58%, at 400 and 600 MHz, at CKB, the corrector's own input after `clock_buffer`, and the duty rows are met for that input. The buffer lengthens the high time, so a clock of the same duty at CK2, the buffer's input, leaves the corrector more to take out, and no bench runs the range at CK2. The duty bench runs nine decisions past settled, two re-arm spans and a step, so that a trim that re-arms inside that window moves the edge there, and prints how far the mean CLK_OUT rising edge moves between trim steps there (rows `duty_edge_movement` and `duty_edge_movement_mismatch`, at most 2 ps), and the noise budget adds that movement to the jitter sum. The fine stage's base resistors are 0.69 x 1.0 um, and `tests/test_kit_sizes.py` holds every kit device in `circuits/` to the least sizes of the kit's own Magic device generators.

The trim driver holds no logic. `duty_trim_counter` keeps the coarse code's thermometer lines in registers beside the fine bits, and `synth_control`'s `trim` port drives the eleven legs directly (`trim[3:0]` the fine bits, `trim[10:4]` the complements of thermometer lines 1 to 7, each low from its coarse code up), so the lines change only on a trim step. With `dc_en` low the trim returns to code 64 on the next step. The flow puts a smallest kit output cell on each line. The legs' gates sit on the swinging trim nodes, so the driver's output resistance moves the duty at a code (ideal sources read it up to 0.13% of duty low at slow). The duty benches therefore drive each line through a linear stand-in for a kit inv_1's output, its NMOS or PMOS on-resistance and output capacitance at the corner (1.4 or 4.2 kohm at tt), which reads the duty at code 64 and at every end code within 0.007% of duty of the kit cell.

`make flow` takes `synth_control`, with the modulator and the N retiming, through the stock OpenROAD flow on sky130hd (`flow/config.mk`, `flow/constraint.sdc`, and `flow/fastroute.tcl` for the global router's layer derating) into `build/flow`, with the kit's ss_100C_1v60 and ff_n40C_1v95 Liberty in one session and a 5% derate late and early. The `flow` bench runs the same flow once in CI. REF is a 50 MHz clock and DIV a 150 MHz one (1.2 GHz over N = 8 in the gain count) with a 3.27 ns high time, the least that the divider bench measures at 1.2 GHz. The modulator registers its offset and adds it to the integer word one DIV edge later, a latency that leaves the noise transfer as it was, and `ratio_control` takes N into its register on DIV's falling edge. The mmd retimes `n` on the next falling edge, so `n` has a whole DIV period and the path into the register has DIV's high time. The REF-to-DIV crossings are bounded by one DIV period. `benches/flow.py` reads the slacks, route violations, antenna nets, cell count and area from the flow's own reports, and runs the flow on one thread. Cells are padded by a site on each side in placement, and a core margin of 4 um keeps the power straps' via stacks clear of the side pins, so detailed routing ends in a few passes. Pin access runs once, in global routing, met1 and met2 are derated in the global router, and antenna repair is skipped because a repair after detailed routing reruns pin access and routing, so the bench prints the nets that break the antenna rule and `signoff/pending` lists them. The modulator's input filter takes 27 times the word as a carry-save sum of four shifts of it, with the same result on the same edge. The comparator clock's domain leaves reset one REF period after the REF domain, from a flip-flop of its own, so the delay cells that hold repair puts on its reset for the removal checks against CMP_CLK stay off the REF domain's half-period recovery paths. In the check the routed layout had 8,889 cells and 62,459 um2 of cells in 127,684 um2 of core, 0 route violations and 1 net that breaks the antenna rule, with +0.06 ns of setup slack at slow, on a DIV-rate path of the modulator, and +0.14 ns of hold slack at fast. The path into the N register keeps 0.58 ns at slow, and `n` keeps 2.91 ns for setup at slow and 0.88 ns for hold at fast. The run cost 18.7 CPU-minutes, 12.7 of them in detailed routing, where the layout before the padding and the margin took 37.6 and 27.3.

![Tuning curves at tt](doc/plots/tuning_tt.png)

![Lock transient at tt](doc/plots/lock_transient_tt.png)

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

## Drawn cells

The ring core and its band bank are the two cells drawn in Magic. Each is written by one Tcl script (`layout/ring_core.tcl`, `layout/band_bank.tcl`) that places the kit's own device generators, paints the wires, vias and labels, and flattens the result into `build/layout/CELL.mag` (`make layout`). Every port and the main inner nets are labelled on metal, and VSS is the one ground that taps the substrate. `signoff/fraction_tick_layout.toml` (kind analog) checks both cells: zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match with netgen, and a capacitance-only extraction, which `signoff/fraction_tick.toml` then simulates in the `osc`, `divider_rail`, `pump`, `model` and `loop` benches. Each of those benches prints which view it ran, and the rows `osc_extracted`, `pump_extracted`, `model_extracted` and `loop_extracted` fail unless both cells were extracted.

The ring is a row of three inverters with their node tracks under them, the output buffer beside it, then the bias resistors, the pedestal group with the two start-up inverters, the follower and its cascode, each in its own isolated p-well, the drain limit, and three columns of MIM decoupling. The power-up bypass of the bias filter and VCASG's pull-up stand beside the trunks, so that PBIAS and VCASG stay short. The deep n-wells around the two isolated p-wells are tied to VCASG (VDD through 200 kohm and 50 pF), not to VDD. On VDD their junctions (about 0.19 pF each) carried the supply into VRING and FDRAIN, and the drawn ring's pushing read 174 MHz/V at tt against 100.

The band bank is three identical slices, one a ring node, side by side. Each binary group is one MIM (2 x 2, 2 x 4, 4 x 4 and 4 x 8 um, top plate on the node) with its switch directly below it. In band 0 every switch is off and each group's bottom plate floats, so what loads the node then is the plate's and the switch's own capacitance in series with the MIM. One plate a group, with the generator's contact strip cut off and switches of 0.42 to 1.68 um, keeps that load small (band 0 at slow rose from 1.14 to 1.28 GHz with the ring's schematic).

Drawing the ring put 17 to 26 fF of wiring and the bank's floating plates on each ring node, against 3.5 to 5 fF estimated before. The ring's inverters, the follower, its cascode, the drain limit and the pedestal were therefore made 1.6 times larger, so that band 0 clears 1.2 GHz at slow, and R4 was cut to a third for the larger follower's gate. The limit stays at 1.6 mA: a larger one ran band 0 with VCTRL at VDD faster than the mmd divides at slow in the `divider_rail` bench, which leaves out pll_core's load on CKV. With that load 1.6 mA does not hold band 0 there either, and at fast it flattens the window's top (both above).

| cell | size | area | pins |
|---|---|---|---|
| `ring_core` | 248.4 x 406.9 um | 101,063 um2 (`ring_core.area_um2`) | VCTRL, P1, P2, P3, CKV, VRING, IPED, VDD, VSS |
| `band_bank` | 73.7 x 26.9 um bounding box | 1,020.5 um2 (`band_bank.area_um2`) | P1, P2, P3, BAND3 to BAND0, VSS |

| pin | cell | function |
|---|---|---|
| VCTRL | ring_core | follower gate, from the loop filter |
| P1, P2, P3 | both | ring nodes, joined to the bank's nodes in `vco` |
| CKV | ring_core | buffered oscillator output to the mmd and div2 |
| VRING | ring_core | the ring's supply, the follower's source (probe only) |
| IPED | ring_core | 20 uA reference for the pedestal and the drain limit |
| BAND3 to BAND0 | band_bank | band code, high switches a group onto its node |
| VDD, VSS | both | 1.8 V supply and the one ground |

The layout configuration has one row on the drawn cells alone, `bank_step_share`: the least frequency step between adjacent band codes at the window's middle as a share of the mean step, at least 20%, from both cells extracted with the osc bench's loads on CKV (`bank_step` bench). A bank whose frequency falls as 1/C has its least step at the last code, 53% here at every corner, and a missing unit, an open switch or swapped codes take a step below 20%. The planted fault `tests/faults/bank_strap_short.patch` leaves every switch's drain strap 0.4 um short of its plate, and this row fails it.

The table gives the ratio of the extracted cells' CKV frequency to the schematic's at the bottom and the top of the control window, band by band, from `make osc-views` (the osc bench on both views at each corner, run once on the committed cells before the CI check; generated by `scripts/osc_views.py`). The schematic view is now the bare schematic, without the estimated wire loads that the drawing replaced. The extracted cells run at 0.73 to 0.93 of the schematic, least in band 0, where the drawn wiring and the bank's floating plates weigh most against the ring's own load. The model and the loop are designed from the extracted view's measured gain, since both take their tuning curves from the corner's own extracted runs.

| band | tt bottom | tt top | slow bottom | slow top | fast bottom | fast top |
|---|---|---|---|---|---|---|
| 0 | 0.779 | 0.764 | 0.793 | 0.773 | 0.733 | 0.763 |
| 1 | 0.805 | 0.777 | 0.818 | 0.783 | 0.756 | 0.776 |
| 2 | 0.818 | 0.773 | 0.829 | 0.773 | 0.768 | 0.776 |
| 3 | 0.839 | 0.788 | 0.850 | 0.786 | 0.786 | 0.790 |
| 4 | 0.845 | 0.787 | 0.853 | 0.784 | 0.791 | 0.791 |
| 5 | 0.859 | 0.800 | 0.868 | 0.798 | 0.805 | 0.801 |
| 6 | 0.868 | 0.801 | 0.876 | 0.793 | 0.814 | 0.804 |
| 7 | 0.881 | 0.814 | 0.890 | 0.809 | 0.826 | 0.815 |
| 8 | 0.885 | 0.818 | 0.890 | 0.818 | 0.830 | 0.817 |
| 9 | 0.894 | 0.827 | 0.899 | 0.830 | 0.836 | 0.825 |
| 10 | 0.898 | 0.830 | 0.903 | 0.830 | 0.841 | 0.827 |
| 11 | 0.906 | 0.839 | 0.912 | 0.843 | 0.846 | 0.835 |
| 12 | 0.908 | 0.841 | 0.913 | 0.846 | 0.849 | 0.836 |
| 13 | 0.915 | 0.850 | 0.920 | 0.856 | 0.855 | 0.843 |
| 14 | 0.917 | 0.853 | 0.923 | 0.860 | 0.860 | 0.847 |
| 15 | 0.924 | 0.862 | 0.929 | 0.870 | 0.867 | 0.854 |

![ring_core](doc/plots/layout_ring_core.png) ![band_bank](doc/plots/layout_band_bank.png)

## Using it

Two commands do all set-up and work on a fresh machine of this kind (Debian with the kit in `$PDK_ROOT`, the OpenROAD flow in `$FLOW_HOME`, ngspice, xschem, Icarus Verilog, Verilator, Yosys and `signoff` on the path):

| command | what it does |
|---|---|
| `make loop` | installs the Python requirements, netlists `pll_core` from its xschem schematic, runs the loop bench at the typical corner with its progress (run, elapsed and projected time), prints every figure with its run and writes `doc/plots/lock_transient_tt.png`, whether or not a row is met |
| `make test` | installs the Python requirements, builds netlists and logic, runs pytest, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` installs the Debian and Python packages that the project uses, calls `make test` and prints its own wall and CPU time. Single benches run at one corner while designing, for example `make osc CORNER=slow`, `make divider CORNER=fast`, `make duty CORNER=slow` or `make modulator`. `make blocks` runs the model bench at the typical corner and rewrites `tests/cases/blocks_tt.json`, the block figures that the logic bench closes its loops around, so it must be run again whenever a circuit of the loop changes. `make phase-noise` redraws `doc/plots/phase_noise_tt.png` from the model bench's noise budget. `make flow` takes the logic through the stock OpenROAD flow. `make layout` draws both cells, `make layout-plots` redraws their PNGs, and `make osc-views` runs the osc bench on the extracted and the schematic view at tt, slow and fast, prints the table of their frequency ratios and redraws `doc/plots/tuning_tt.png`.

The project needs the `signoff` command, which judges every bench against the locked limits in `signoff/fraction_tick.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## CI time

CI's budget is at most 120 CPU-minutes (user plus sys, as `.ci/run` prints them) and 30 to 45 minutes of wall time on 8 cores, so that a 2-core machine on a slow day still finishes within CI's limit of 120 minutes. The clean-clone check of 2026-12-22 at e1771cc (`.ci/run` on a fresh clone of main beside the shared lock, with an empty HOME, on this 8-core machine with nothing else running) exited 0 with SIGNOFF OPEN for `signoff/fraction_tick.toml` (43 of 50 rows met, every failing row on the pending list, 4 of 4 planted faults caught), SIGNOFF PASS for `signoff/fraction_tick_layout.toml` (DRC, LVS, extraction, `bank_step_share` and the layout fault) and 609 pytest cases, in 16.6 minutes of wall time and 100.6 CPU-minutes. A second check of the same kind at 29909bf, later that day and after a change to documents and comments only, exited 0 with the same verdicts and counts and every figure of the results table unchanged, in 17.3 minutes and 104.2 CPU-minutes, and a third at dbe7df6, after the osc and bank_step benches took the pedestal mirror by its own name with the same deck text, did the same in 16.9 minutes and 101.2 CPU-minutes. That is inside the CPU budget, but the machine ran about 2.3 times as fast as for the check at 0441091 earlier the same day, which took 36.5 minutes and 220.2 CPU-minutes with the same loop, duty and flow benches (loop 68.7 CPU-minutes against 29.4 here, duty 60.9 against 27.3, flow 18.7 against 8.0). On a day like that one the work of this check would take about 230 CPU-minutes, so the budget is still not met and `ci_time` stays in `signoff/pending`. The check at 4466947 on 2026-12-21 took 62.0 minutes and 389.6 CPU-minutes.

The table gives the check's CPU time by bench, from each bench's own print. The supply ramp runs of the `model` bench are new since the check at 0441091 and took 1.8, 1.5 and 2.8 CPU-minutes at tt, slow and fast. Earlier, the duty trim's decode moved into the logic and the duty benches drive its leg lines through a linear stand-in for a kit inverter, so a closed trim run no longer simulates 25 logic cells in the driver and seven kit buffers on its lines. The flow pads its cells and keeps its straps clear of the side pins, so detailed routing ends in 5 passes where it took 10, and it runs on one thread. The modulator bench runs its RTL in Verilator and its reference a held word at a time, with the same results edge for edge (28.8 CPU-seconds a run against 202.4 in side-by-side runs of 2026-12-22, and CI runs it twice with its planted fault). The modulator reference and the edge model's tuning and pump sums are cheaper in the model bench with every figure unchanged to the last bit. Before that, `bank_step` moved to merged fingers, the divider runs stop at their first wrong period, the noise transients take an ideal pedestal sink, the pump staircases ramp each step over 100 ns, and several short runs were shortened, each with its figures unchanged or within its numerical accuracy. In the loop runs three quarters of the CPU is matrix load, the settling run takes about 67,500 time points at 3.8 Newton iterations each and a transistor run about 14,200 at 4.3, and every cheaper form tried there (another linear solver, longer steps, an earlier step, device bypass) moved a figure, as did decisions at REF/2 and device bypass in the duty runs (see `doc/failures.rst`).

| bench | CPU-minutes (tt, slow, fast) | total |
|---|---|---|
| `loop` | 9.5, 9.1, 10.9 | 29.4 |
| `duty`, four cases a corner | 4.6, 4.4, 4.7 | 13.7 |
| `duty`, 10 mismatch samples at tt | 1.30 to 1.45 each | 13.6 |
| `model`, with its supply ramp runs | 5.0, 3.4, 4.8 | 13.2 |
| `osc`, with its two crossings | 2.4, 2.2, 2.7, 0.3, 0.4 | 8.0 |
| `flow`, one run on one thread | | 8.0 |
| `divider`, `divider_rail` | slow 0.9 and 0.7, fast 1.3 and 0.8 | 3.7 |
| `pump` | slow 2.1 | 2.1 |
| `pump_dc`, `pump_offset`, `logic`, `modulator`, `bank_step`, the five faults' reruns, DRC, LVS, extraction, pytest and the builds | | about 9 |

## Layout

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, xschem symbols, and the `pll_core` assembly schematic |
| `layout/` | the Magic scripts that draw `ring_core` and `band_bank` |
| `benches/` | bench scripts and decks (`osc`, `divider` and `divider_rail`, `pump`, `pump_dc`, `pump_offset`, `duty`, `modulator`, `logic`, `model`, `loop`, and `bank_step` of the layout configuration), the block characterisation and the noise budget's runs |
| `logic/` | synthesisable SystemVerilog: `synth_control` (registers, start-up sequencer, band search, pump gain, lock detector, word handshake, DIV edge counter, DIV-side ratio control with the modulator, duty-trim counter) |
| `model/` | the edge-by-edge loop model, its linear margins, the noise budget and the modulator's z-domain reference |
| `measure/` | measurement code that turns waveforms into figures, each with known-answer tests |
| `scripts/` | plot generators and the extracted-to-schematic frequency table |
| `signoff/` | the sign-off configurations (models, and the drawn cells' analog one), the locked limits and the pending list |
| `doc/` | design review, design failures and plots |
| `tests/` | pytest cases, self-made inputs (`cases/`), outside files (`fixtures/`) and planted faults (`faults/`) |
