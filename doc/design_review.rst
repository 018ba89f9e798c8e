Design review
=============

The architecture was reviewed once before any design work, by reading the specification and the
plan and working concrete cases through them. Nothing was simulated in that review. A second
reading of the plan added the cases R1 to R3. Each finding is kept below with the run that covers
it. Rows, benches and figures are those of ``signoff/siltagclock.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - ID
     - Severity
     - Failing case
     - Fix or reason for none
     - Test or run that covers it
   * - DR1
     - blocks drift
     - Short lv ring devices put Vtn + abs(Vtp) (0.97 V) above the 0.8 V rail, so the period
       stops depending on the rail and the ring changes regime between tt and ff_hot.
     - Long lv ring devices, with the rail at least 0.2 V above Vtn + abs(Vtp) at ss_cold.
     - ``scripts/char_ring.py`` (ring at fixed IRING over -40 to 105 C, tt) and row drift. The
       same characterisation at ss_cold and ff_hot comes with the corner work.
   * - DR2
     - blocks supply_pull
     - With I R near 55 mV, the hv DIBL over VDD 2.1 to 2.5 V shifts the pair by about 6 mV
       (about 18 % of I), and the IRING mirror adds about 5 %.
     - Cascoded non-diode devices in both branches and on the IRING output, biased from V_GS
       stacks, long channels.
     - ``scripts/char_ref.py`` (reference alone over VDD, tt); row supply_pull.
   * - DR3
     - blocks supply_pull
     - A series EN switch above the reference's M2 puts M2's drain at VDDD - V_GS, so VDDD
       moves I by about 11 %.
     - EN acts only through hv NMOS pull-downs on the NMOS gate line and by cutting the start-up.
     - Row supply_pull (sweeps VDDD), row reference_startup (EN rising case).
   * - DR4
     - blocks function, search
     - The counter was never cleared between pulses, so every bit after the first is cleared.
     - The synchronised rising edge of CAL clears the counter.
     - Rows function_typical and function (loop bench). The self-checking logic bench comes
       with the model and is pending.
   * - DR5
     - blocks search
     - Counting edges rather than whole periods, and carries at equal switches, put the final
       frequency at -1.05 % at ss_cold.
     - Whole periods are counted, and the trim switches scale with their segments.
     - Rows function_typical and function. Row search and the largest code step come with the
       trim search and are pending.
   * - DR6
     - blocks trim_low
     - bcs passives raise f by about 40 %, and a linear string leaves f(0) at 1.83 MHz at ff_hot.
     - String of about 1.35 R_min, range centred geometrically, f(128) near 1.9 MHz at tt.
     - Rows trim_low, trim_high and their mismatch rows (trim bench).
   * - DR7
     - blocks trim_high at a crossing
     - TRIM 255 is all rsil and drifts about -1800 ppm/K once TRIM 128 is compensated, so its
       lowest frequency is at 105 C, which no locked corner runs.
     - R(0)/R(255) of about 2.35 (4.0 once the rsil share was set for drift, see
       doc/temperature.rst). The trim bench takes the highest f(0) and the lowest f(255)
       over -40, 27 and 105 C at every corner.
     - Rows trim_low and trim_high (trim bench).
   * - DR8
     - blocks drift
     - A rail made of one weak-inversion hv V_GS has a TC near -0.7 mV/K, which leaves a
       residual drift of about +1800 ppm/K.
     - Measure first (reference TC with a zero-TC resistor, ring TC at fixed IRING, rail TC),
       then choose the rail's make-up and the rsil share. The rail is never I R from the
       trimmed current.
     - ``scripts/char_ref.py`` and ``scripts/char_ring.py`` at tt (doc/temperature.rst); rows
       drift and drift_stretch.
   * - DR9
     - blocks trim_low, drift
     - Equal trim switches cannot give a low on-resistance and a small off-state leakage share
       of the MSB segment at ff_hot.
     - Switches scaled with their segments (W proportional to 2^-i), so every segment has the
       same leakage share and the code stays linear.
     - Row trim_low at ff_hot, row drift. The leakage share is printed by ``scripts/char_ref.py``.
   * - DR10
     - function
     - A CAL pulse cut by RSTN release or EN, or a 100 ns glitch, uses up a decision and DONE
       rises with a wrong code.
     - Count only after CAL has been seen low since reset or EN. Pulses under 32 periods are
       ignored and do not advance the SAR.
     - Rows function_typical and function cover the normal burst. The cut, glitch, missing,
       ninth and stuck-high pulses belong to the logic bench, which is pending.
   * - DR11
     - margin
     - The current budget left out IRING and the ring's PMOS bias branch (about 1 uA).
     - Budget redone at 4.15 uA.
     - Row supply_current (current bench).
   * - DR12
     - rejected
     - The rail was said to fall at 0.15 mV/us after a trim step. The unit was wrong: 0.76 uA
       into 5 pF is 0.15 V/us.
     - None needed. Trim settling within 0.1 % in 5 us stays a budget.
     - The loop bench prints ``settle_us`` after the first SAR decision: 6.1 us at tt (schematic) for the
       largest step (TRIM 128 to 192), over the 5 us budget and inside the 20 us gap. Listed in
       doc/failures.rst.
   * - R1
     - blocks calibrated_error
     - Only a configuration of kind models exists, so a drawn string with a shorted unit would
       pass every row on the schematic core.
     - A configuration of kind analog for the drawn core, with DRC, LVS and the trim search on
       the extracted netlist, comes with the layout.
     - Pending (``core_layout`` in signoff/pending). Not built yet.
   * - R2
     - blocks reference_startup
     - Settling measured against the end of the run passes a reference that never starts,
       because its current stays flat at zero.
     - The refstart bench measures every case against a separately solved running state at
       the same corner, and prints no figure when the current never enters the 5 % band.
     - Row reference_startup (refstart bench). A copy of the bench with EN held low printed
       no figure.
   * - R3
     - function
     - A first CAL pulse 0.5 us after RSTN rises is already high when the synchronous release
       ends, so the arming rule drops it and DONE never rises.
     - CAL must stay low for at least 10 us after RSTN rises (datasheet CAL timing). The loop
       bench keeps that gap.
     - An Icarus run of tagclock_cal against an ideal clock whose frequency follows TRIM showed
       the case: with CAL rising 0.5 us after RSTN, DONE stayed low after eight pulses; with
       10 us it rose at TRIM 129. The loop bench keeps a 22 us gap. The logic bench at that
       limit is pending.
