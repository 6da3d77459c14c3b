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
     - Logic case retuning 16 to 24 and back (pending with the logic).
   * - S2
     - Above the first cell's limit the divider misses edges, DIV slows, and the detector pumps VCTRL to the rail, where it stays.
     - latches the loop at the rail
     - The output buffer and mmd must divide at the ring's highest frequency (any band, VCTRL at VDD) at the same corner.
     - Still open, and confirmed on the schematic. Band 0 with VCTRL at VDD runs at 2.6 GHz (slow), 3.2 GHz (tt) and 4.3 GHz (fast), while the mmd divides N = 31 correctly only up to 2.26 GHz at slow and 2.94 GHz at tt, so the ring can outrun the divider. A bench case at the ring's top frequency is still to come (``divider_top_speed`` in the pending list).
   * - S3
     - The band search counts at VCAL near mid-window, but a frequency reached only near the window's end then reads as out of range, or sets the pump code from the wrong gain.
     - false calibration failure
     - VCAL taps near both window ends, failure only when the target lies outside the counts there, and gain taken at the taps nearest the target.
     - Confirmed on the schematic: the oscillator tunes only above VCTRL of about 1.2 V (slow) to 1.4 V (fast), so VCAL at 1.15 V sits on every band's flat floor. The taps must move into the tuning range; pending with the logic and the model (``calibration_taps``).
   * - S4
     - A 64-cycle gain count with 8 cycles of settling after each VCAL step reads the count difference 15% low, so the pump code is about 42% high at slow.
     - phase margin under 45 degrees at slow
     - During the gain count, hold the modulator clear with N fixed, and allow 64 settling cycles after each VCAL step.
     - Pending with the logic and the model.
   * - S5
     - With the offset on, a late DIV edge can land after REF's falling edge, where the lock detector reads its count, giving a false loss of lock.
     - false loss of lock
     - With the offset on, read the count on REF's rising edge.
     - Logic case with delays and REF duty error (pending).
   * - S6
     - DIV's high time is only a few oscillator cycles, so N changed by the modulator after DIV rises can reach the mmd while it is captured on DIV's falling edge.
     - wrong ratio at some corners
     - DIV's least high time is specified, and the modulator-to-mmd N path is constrained against that falling edge.
     - ``divider`` bench prints ``div_high_min_ns``; the flow constraint is pending with the logic.
