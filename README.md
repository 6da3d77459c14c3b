# fraction-tick

fraction-tick is a fractional-N clock synthesiser IP on SKY130 that clocks a low-power continuous-time delta-sigma converter. A 50 MHz reference is compared with the divided output of a three-stage ring oscillator running at 0.80 to 1.20 GHz. A divide-by-two, a buffer chain and a duty-cycle corrector deliver the 400 to 600 MHz sampling clock. The division ratio comes from a fourth-order low-deviation modulator (the fractional logic of T. Musch and B. Schiek, "A Fractional Ramp Generator with Improved Linearity and Phase-Noise Performance for the Use in Heterodyne Measurement Systems", section 3), so the instantaneous N moves only 4 steps peak to peak and the detector stays linear. A 20-bit fractional word retunes the output in steps of 47.7 Hz at the oscillator.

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

The figures come from the clean-clone CI check of 2026-12-20 (`.ci/run`, which runs `signoff run signoff/fraction_tick.toml`), except where a row names another run. "Schematic" means the block netlists with junction areas and estimated wire loads; nothing is extracted from layout yet. The limits are the specification's, and `signoff/pending` gives the reason for every row that is not met.

| row | limit | tt | slow | fast | source | status |
|---|---|---|---|---|---|---|
| osc_f_low (lowest band, bottom of window) | at most 0.80 GHz | 0.432 | 0.317 | 0.627 | `osc` bench, schematic | met |
| osc_f_high (band 0, top of window) | at least 1.20 GHz | 1.931 | 1.672 | 2.593 | `osc` bench, schematic | met |
| osc_overlap (adjacent bands) | at least 20% | 69.2 | 70.9 | 77.6 | `osc` bench, schematic | met |
| ref_spur (integer mode, offset on) | at most -35 dBc | | -49.8 | | `pump` bench run alone at slow, schematic, this corner's ring: 2.46 GHz/V in band 0, lag of zero drift 5.25 ns | met |
| lock_transistor_tt, lock_transistor | 1 | 1 | 1 (a) | (b) | `loop` bench, two-run form (see below) | met at tt and slow |
| power (fractional mode) | at most 12 mW | 2.81 | | | `loop` bench, transistor runs at 20.05 | met |
| modulator_exact, _low, _high, _swing | 0, 18, 22, at most 4 | 0, 18, 22, 4 | | | `modulator` bench, RTL against the Python reference | met |
| modulator_range_cases, modulator_clear (project rows) | 0, 0 | 0, 0 | | | `modulator` bench | met |
| divider_sequence (project row) | 0 wrong periods | | 0 of 40 | 0 of 40 | `divider` bench, mmd schematic at 0.8 and 1.2 GHz | met |
| lock_time, loop_bw_min, loop_bw_max, phase_margin | 25 us, 0.6 to 1.8 MHz, 45 deg | | | | model | not built |
| jitter_integer, jitter_fractional | 15 and 70 ps rms | 13.2, 26.2 | | | noise budget of `benches/noise.py` on the characterised blocks, schematic, run alone with `signoff sim`; an estimate from simulated sensitivities and device noise, which the `model` bench prints | met |
| frac_spur (stretch) | at most -40 dBc | -52.7 | | | the same run: largest bin of the 20.05 phase spectrum through the linear loop, an upper bound | met |
| duty, duty_mismatch, duty_tight (stretch) | 1.0%, 1.0%, 0.5% | | | | `duty` bench | not built |
| model_peak_error, model_settling | at most 20% | | | | model against transistors | not built |
| logic_* and flow rows | | | | | logic bench and OpenROAD flow | not built |

(a) From `signoff sim signoff/fraction_tick.toml loop --corner slow` after the mend described below (closing after the timing run's last DIV edge): settling run locked, 0 wrong periods, C1 up 2.28 mV lagging against 1.91 mV leading, 2.61 mW. (b) At fast the settling run locked in the CI check (lag 6.17 ns, settled in 1.85 us), but the transistor runs did not finish within the bench's time limit there, so no figure is given.

A settling run of the whole loop on transistors would take about 200 CPU-minutes at tt (the bench projects it from its first transistor run and prints it), so the `loop` bench uses the specification's two-run form at every corner and names each run in its output:

- The characterisation runs `pll_core` with VCTRL held at five points around the lock voltage, with the ring cut at VRING so that its own current is measured, and times the mmd's CKV-to-DIV delay.
- The settling run keeps everything but the ring and the dividers on transistors, including the follower, its drain limit and the decap. The ring is a fitted current drawn from VRING and a fitted frequency, and the divider turns the phase of f/N by the mmd's delay. With the pump code and offset set from time zero it settles at N = 20 from preset voltages, takes a quarter-cycle REF step (5 ns later) and settles again, then switches to 20.05. Lock is judged over its last microsecond on the residual lag, which is the lag less the displacement that the commanded N sequence predicts. The residual must stay within 1 ns of its mean and drift less than 10 ps a period, REF and DIV counts must agree and VCTRL must drift under 2 mV.
- Two runs of the whole loop on transistors start from the settled operating point, with every filter node, VRING and the ring preset. REF comes from a small d_cosim module that places each REF edge 1 ns behind (lagging run) or ahead of (leading run) the settled lag until the loop closes, then runs free for ten reference cycles. A run counts as started in lock when its DIV period before closing, scaled by the commanded ratios, is within 0.2% of 20 ns and its first lag within 0.2 ns of the target. C1 must rise in the lagging run and fall in the leading one, and every DIV period must hold the commanded N.

`loop.locked` is 1 only when all of these hold.

The clean-clone CI check took 74 minutes of wall time on 8 cores, against an aim of 30, most of it in the loop bench's transistor runs and the divider bench with its planted fault. It ended in SIGNOFF FAIL on one row, lock_transistor: at slow the transistor timing run gave one DIV edge fewer than the short runs needed, and at fast the bench passed its 60-minute limit. Both causes are in `doc/failures.rst` and were mended after the check (the short runs close after the timing run's last DIV edge, and the bench's limit is 100 minutes). The mended bench was then run alone at slow, as marked below the table; the whole CI check was not run again, so the fast corner's transistor runs have not yet finished under the new limit.

Known weaknesses of this first cut, each in `signoff/pending`: the oscillator tunes only in the top 0.2 to 0.3 V of the control window, so the plan's calibration voltage of 1.15 V sits on every band's floor; the mmd can be outrun by band 0 with VCTRL at the rail; and the duty corrector's complement drifts by 1 to 2.8% of duty at slow and fast.

![Tuning curves at tt](doc/plots/tuning_tt.png)

![Lock transient at tt](doc/plots/lock_transient_tt.png)

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

## Using it

Two commands do all set-up and work on a fresh machine of this kind (Debian with the kit in `$PDK_ROOT`, ngspice, xschem, Icarus Verilog, Yosys and `signoff` on the path):

| command | what it does |
|---|---|
| `make loop` | installs the Python requirements, netlists `pll_core` from its xschem schematic, runs the closed loop at the typical corner and writes `doc/plots/lock_transient_tt.png` |
| `make test` | installs the Python requirements, builds netlists and logic, runs pytest, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` installs the Debian and Python packages that the project uses and calls `make test`. Single benches run at one corner while designing, for example `make osc CORNER=slow`, `make divider CORNER=fast` or `make modulator`. `make phase-noise` runs the model bench at the typical corner and redraws `doc/plots/phase_noise_tt.png` from its noise budget.

The project needs the `signoff` command, which judges every bench against the locked limits in `signoff/fraction_tick.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, xschem symbols, and the `pll_core` assembly schematic |
| `benches/` | ngspice decks and bench scripts (`osc`, `divider`, `modulator`, `loop`) |
| `logic/` | synthesisable SystemVerilog: `synth_control` (registers, start-up sequencer, band search, pump gain, lock detector, word handshake, DIV-side ratio control with the modulator, duty-trim counter) |
| `model/` | the modulator's z-domain reference in Python |
| `measure/` | measurement scripts that turn waveforms into figures |
| `scripts/` | plot generators |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures and plots |
| `tests/` | pytest cases, self-made inputs (`cases/`), outside files (`fixtures/`) and planted faults (`faults/`) |
