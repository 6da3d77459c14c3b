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

Every figure below comes from `signoff run signoff/fraction_tick.toml` or `signoff sim` of the named bench, and says what was simulated. The limits are the specification's. Rows that are not met or not run yet are listed too, and `signoff/pending` gives the reason for each.

RESULTS_TABLE

## Using it

Two commands do all set-up and work on a fresh machine of this kind (Debian with the kit in `$PDK_ROOT`, ngspice, xschem, Icarus Verilog, Yosys and `signoff` on the path):

| command | what it does |
|---|---|
| `make loop` | installs the Python requirements, netlists `pll_core` from its xschem schematic, runs the closed loop at the typical corner and writes `doc/plots/lock_transient_tt.png` |
| `make test` | installs the Python requirements, builds netlists and logic, runs pytest, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` installs the Debian and Python packages that the project uses and calls `make test`. Single benches run at one corner while designing, for example `make osc CORNER=slow`, `make divider CORNER=fast` or `make modulator`.

The project needs the `signoff` command, which judges every bench against the locked limits in `signoff/fraction_tick.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, xschem symbols, and the `pll_core` assembly schematic |
| `benches/` | ngspice decks and bench scripts (`osc`, `divider`, `modulator`, `loop`) |
| `logic/` | synthesisable SystemVerilog (the modulator) |
| `model/` | the modulator's z-domain reference in Python |
| `measure/` | measurement scripts that turn waveforms into figures |
| `scripts/` | plot generators |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures and plots |
| `tests/` | pytest cases, self-made inputs (`cases/`), outside files (`fixtures/`) and planted faults (`faults/`) |
