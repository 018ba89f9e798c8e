Design review
=============

The architecture was reviewed once before any design work, by reading the specification and the
plan and working concrete cases through them. Nothing was simulated in that review. A second
reading of the plan added the cases R1 to R3, a review of the first circuit (its netlists,
benches and measurement code, read beside the waveforms of a sign-off run) added R4 to R12, and a
review of the drawn core, the trim search and the model added R13 to R20, and a review of the
redesign for headroom at the top of the code range added R21 to R27. Each finding is kept
below with the run or test that covers it. Rows, benches and figures are those of
``signoff/siltagclock.toml`` and ``signoff/core.toml``.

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
     - Rows function_typical and function (loop bench), and row logic_bench: the logic bench
       checks every pulse's count against f times 116 us under three frequency laws.
   * - DR5
     - blocks search
     - Counting edges rather than whole periods, and carries at equal switches, put the final
       frequency at -1.05 % at ss_cold.
     - Whole periods are counted, and the trim switches scale with their segments.
     - Rows function_typical, function and search (the trim search runs the logic on the model
       fitted at each corner). The logic bench checks the final code against each law's band.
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
     - Rows function_typical and function cover the normal burst. Row logic_bench runs the cut,
       glitch, missing, ninth, short and stuck-high pulses and EN dropping during the search.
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
       doc/failures.rst. On the drawn core of 197759b (clean-clone run) it reads 5.97, 5.93 and
       8.49 us at tt, ss_cold and ff_hot, where the first step is TRIM 128 to 64, against the 5 us
       budget and inside the 10 us gap. Three attempts on the present reference reached 4.84 us at
       ff_hot on the schematic and were not taken; the budget stays in signoff/pending.
   * - R1
     - blocks calibrated_error
     - Only a configuration of kind models exists, so a drawn string with a shorted unit would
       pass every row on the schematic core.
     - A configuration of kind analog for the drawn core, with DRC, LVS and the trim search on
       the extracted netlist, comes with the layout.
     - ``signoff/core.toml`` (kind analog): DRC, LVS and extraction of the core drawn by
       ``layout/core.py``. Every bench of ``signoff/siltagclock.toml`` simulates the extracted
       core. The planted fault ``fault_layout`` shorts one unit of the TRIM6 segment by metal and
       must fail LVS.
   * - R2
     - blocks reference_startup
     - Settling measured against the end of the run passes a reference that never starts,
       because its current stays flat at zero.
     - The refstart bench measures every case against a separately solved running state at
       the same corner, and prints no figure when the current never enters the 5 % band.
     - Row reference_startup (refstart bench, now on the drawn core in ``signoff/core.toml``).
       A copy of the bench with EN held low printed no figure. The settling arithmetic is in
       ``siltagclock/post.py`` and ``tests/test_post.py`` feeds it a current that never starts,
       which must fail.
   * - R3
     - function
     - A first CAL pulse 0.5 us after RSTN rises is already high when the synchronous release
       ends, so the arming rule drops it and DONE never rises.
     - CAL must stay low for at least 10 us after RSTN rises (datasheet CAL timing). The loop
       bench keeps that gap.
     - An Icarus run of tagclock_cal against an ideal clock whose frequency follows TRIM showed
       the case: with CAL rising 0.5 us after RSTN, DONE stayed low after eight pulses; with
       10 us it rose at TRIM 129. The loop bench keeps a 22 us gap. The logic bench runs CAL
       rising 10 us after RSTN (row logic_bench), and the datasheet states the rule.
   * - R4
     - blocks drift, trim
     - A temperature or supply sweep that silently stays at one condition reads a drift near 0 %,
       so the first cut's 6.17 % would have passed.
     - Every oscillator deck names each case in its log before the analysis, and the post script
       checks the case's temperature against ngspice's ``Doing analysis at TEMP`` line. Every case
       file carries VDD and VDDD, which must equal the case's supplies within 5 mV.
     - ``tests/test_post.py``: a trim and a drift run logged at one temperature fail, a log
       missing fails, and a pull file with the wrong supplies fails.
   * - R5
     - margin
     - ``post.current``, ``post.startup`` and ``post.pull`` had no known-answer test, so a sign slip
       on one rail (2.66 instead of 3.40 uA) passed, and the refstart arithmetic lived in the deck.
     - Known-answer tests with unequal rails in ngspice's sign convention, the worst case in both
       orders, and the refstart arithmetic moved into ``post.refstart``.
     - ``tests/test_post.py`` (current at two codes in both orders, start-up tail, pull against
       the middle case in both orders, refstart settling and its slowest case in two places).
   * - R6
     - blocks startup
     - With a 50 us tail of 25 %, the error at 40 us is 13.7 %, read as 9.2 % against the same
       run's 90 to 100 us window.
     - The final frequency counts only if 80 to 90 us and 90 to 100 us agree within 0.2 %, and the
       figure is the worst run of four periods from 40 us on.
     - Row startup; ``tests/test_post.py`` holds that tail, which must fail, and a 10 us tail with
       a known error.
   * - R7
     - blocks function
     - Only the clock root after a kit buffer was saved, so a weak restorer (CLK high at 0.85 V)
       passed every row.
     - Every oscillator bench saves the restorer's CLK and fails unless it swings below 10 % and
       above 90 % of VDDD. The 10 to 90 % edge times are printed; the benches' time step sets
       them, so they are not the clock's edges and the datasheet gives none.
     - Every oscillator bench (``clk_low_pct``, ``clk_high_pct``, ``clk_rise_ns``,
       ``clk_fall_ns``); tests with a CLK peaking at 0.85 V in the post scripts and the loop.
   * - R8
     - margin
     - Current was taken at TRIM 128 while tt calibrates near TRIM 151, about 1.2 times the current.
     - The current bench runs TRIM 120 and 152, which bracket 2.2 MHz at tt, and interpolates log
       current against log frequency. It gives no figure where the codes do not bracket 2.2 MHz.
     - Row supply_current; ``tests/test_post.py``.
   * - R9
     - margin
     - Ring NMOS off-leakage at ff MOS, wcs passives and 105 C was estimated to give 5 to 6.5 %
       drift.
     - Run that crossing. See ``doc/temperature.rst`` for the leakage term.
     - ``make crossings`` (drift bench at ``ff_wcs``), recorded in ``doc/crossings.rst``.
   * - R10
     - not reproduced
     - A reference collapsed by a VDD dip was thought never to restart.
     - Brown-out cases (VDD to 0.6 V and to 1.2 V for 30 us, then an EN cycle) in the reference
       start-up bench.
     - Row reference_startup on the drawn core.
   * - R11
     - cosmetic
     - Above TRIM 230 at ss_cold the reference cascodes leave saturation, so f follows VDD.
     - Trim bench at ss_cold with VDD 2.5 V as a crossing.
     - ``make crossings`` (corner ``ss_cold_2v5``), recorded in ``doc/crossings.rst``. The
       model's VDD term is fitted at each corner from a run at the other end of the VDD range.
   * - R12
     - blocks CI
     - The loop bench took about 1450 s at each corner and CI 24.7 minutes before extraction, the
       core configuration and the trim search.
     - The loop deck's CAL gaps went to 10 us and its run ends 20 us after the last pulse. The
       settled window of the other oscillator benches went from 18 to 30 us to 14 to 22 us
       (within 0.05 % in 74 runs), and the trim bench's TRIM 255 cases end at 14 us (8 to 14 us
       within 0.015 % of 14 to 22 us in 144 runs). A third of the time went to the 100 kit
       resistors and a fifth to the drivers, so the extracted core's capacitors are summed per
       net, KLU replaces Sparse 1.3, TRIM is driven by kit inverters, and the loop's DONE and
       RSTN drivers are gone. Both configurations run side by side on seven and one cores. The step
       limit stays at 5 ns (doc/failures.rst, "Sign-off over 30 minutes"). With the trim search,
       the plain ring, the logic benches and the flow, CI took 29 min 26 s (commit de937bd).
     - CI wall time and the loop's analysis time in the README: the clean-clone run of b4ce3d6
       took 28 min 11 s on 8 cores, with 1277 s of loop analysis at ss_cold. After the headroom
       redesign and with the model fault back, the run of 7cd1f2d took 32 min 8 s. The loop deck
       then lost its idle EN and CAL buffers and TRIM inverters, and the settled windows became
       14 to 20 us and 8 to 12 us (doc/failures.rst, "Sign-off at 32 minutes"): the run of
       197759b took 30 min 13 s, with 1322 s of loop analysis at tt, 13 s over the aim, and the
       run of 65e8ef8, with the same figures, 27 min 30 s.
   * - R13
     - blocks model_agreement; budget
     - The PMOS cascode bias XMPB is a square-law diode fed from the trimmed current, so its V_SG
       climbs from 1.20 V at TRIM 128 to 1.81 V at TRIM 255 (ss_cold, 2.1 V). XMNC then keeps
       0.15 V of V_DS and XMPC 0.37 V, short of the 100 mV saturation margin of the architecture,
       which was never measured or listed.
     - XMNS2 runs at a sixteenth of the XMN1 density, XMNP copies XMNS2, and XMPB runs at XMPC's
       density over the diode XMPD, so XMP2's V_SD is XMPD's V_SG at every code ("Cascode bias
       collapsed at high codes" in doc/failures.rst). XMPD is now an hv diode and XMPB has a well
       of its own (R22). XMPA, the IRAIL output, left saturation at TRIM 255 and 2.1 V until the
       redesign of R21, after which every device keeps at least 100 mV.
     - The margins bench (``siltagclock/margins.py``, extracted core, each corner), run by ``make
       test`` and judged against the budget and ``signoff/pending``; ``tests/test_margins.py``.
   * - R14
     - blocks model_agreement
     - One power law of R cannot follow a beta multiplier whose inversion level moves about
       tenfold over the code range, so a law fitted from TRIM 16 to 240 undershoots TRIM 255.
     - The model follows the pair's law, i I_SPEC R = v(i) - v(i/K) with K = 2, and the ring's
       law on the resulting current, fitted on TRIM 16, 64, 112, 176 and 240 (README). It meets
       TRIM 0, 128 and 255 within 0.18 % at tt and ff_hot. At ss_cold it missed TRIM 255 by
       2.27 % while XMPA (R13) left saturation above TRIM 208 at 2.1 V, which no law of the
       reference follows ("Model at ss_cold" in doc/failures.rst). After the redesign of R21 the
       row is met at every corner.
     - ``tests/test_fit.py``: on a synthetic curve of the law a single power law misses TRIM 255 by
       more than 0.5 %, and the fit recovers the parameters and meets the curve within 0.05 %. Row
       model_agreement.
   * - R15
     - claims
     - The note on the model at ss_cold mixes runs of other windows, supplies and temperatures.
     - The trim search's check deck at each corner runs TRIM 0, 128, 255 and the code found at
       the corner's supply and temperature over one window (14 to 22 us). The note is rewritten
       from the ss_cold deck of a clean-clone run, with the earlier attempts kept as attempts.
     - The trim search's check cases (``tests/test_trimsearch.py`` holds the case plan).
   * - R16
     - margin
     - The model's VDD and temperature terms were never judged against transistors.
     - Check cases at TRIM 0, 255 and the code found at each end of VDD (2.1 and 2.5 V) and of
       temperature that the corner is not at, printed as
       ``model_error_vdd_pct`` and ``model_error_temp_pct`` with one figure per case. The first run
       showed the supply terms fitted on TRIM 240 missing the code found by 4.9 % at 2.5 V at
       ss_cold, so they were fitted on TRIM 16 and 176, below the codes where XMPA left
       saturation. With XMPA in saturation at every code (R21) they are fitted on TRIM 16 and 240
       again. With TRIM 0 and 255 at 2.3 V where the corner is not there, the same cases give
       the supply pull at TRIM 0 and 255 (``pull_0_pct``, ``pull_255_pct``).
     - Printed figures of the trim search in every clean-clone run (README);
       ``tests/test_trimsearch.py`` checks the worst of each term in both orders.
   * - R17
     - blocks reference_startup cover
     - The brown-out cases cycled EN after the dip and were judged from EN's return, so a
       reference that stayed off after the dip was restarted by EN and passed.
     - EN stays high through both brown-outs, and each is judged from VDD's return at 72 us. The
       EN cycle is a case of its own (``reenable``, judged from EN's return). The post script
       also fails a case whose EN falls where it should not, whose VDD is off the corner after
       its moment, or whose run ends less than 25 us after it.
     - Row reference_startup; ``tests/test_post.py`` holds a current that stays at zero after
       either dip and a brown-out restarted by EN, which must fail.
   * - R18
     - claims
     - R11's crossing and the skewed crossings predate the extracted core's present netlist, and
       the datasheet's plain-ring column put a maximum below a typical.
     - ``make crossings`` (ss_cold at VDD 2.5 V included) and ``make mismatch`` rerun on the
       netlist of commit 0ab2d68, with the reference's tracking cascode bias, and every case ran
       through (``doc/crossings.rst``). The datasheet's columns are the three corners, and its
       plots are redrawn from the clean-clone run of 0ab2d68.
     - ``make crossings``, ``make mismatch``, ``doc/datasheet.rst``.
   * - R19
     - blocks function_typical
     - The loop bench at tt stopped with a time step too small, 4 to 6 ns before a CLK fall. The
       review's screen suggested 0.5 fF on the restorer's series nodes as the cure.
     - Traced to the restorer's flip: each latch node held about 5 fF, so the latch snapped in
       about 0.5 ns, its charge lay below ngspice's charge tolerance, and the whole flip with the
       gate, the driver and the clock root fell into one 5 ns step, across which Newton took up
       to 100 iterations (an instrumented ngspice build). The 0.5 fF loads (kept as layout
       figures) and latch keepers (kept, no latch node floats or is kicked below VSS) moved the
       stops without removing them. The cure is a 38 fF MIM capacitor on each latch node, so that
       each latch edge follows its input over 7 to 20 ns and the step control sees it; it costs
       about 0.2 uA from VDDD and leaves f alone. Cause, runs and attempts in doc/failures.rst.
     - ``scripts/stop_rate.py`` on the ff_hot fit case that stopped: 4 stops in 108 runs before,
       0 after. Loop bench at tt, ss_cold and ff_hot, and ``make loop-timing`` (RSTN at 21 us, CAL
       at 43 us, logic high at VDDD, EN at 2.1 us), all run through (doc/failures.rst). The trim
       search at every corner and mismatch sample runs in CI; ``make crossings`` and ``make
       mismatch`` ran through (``doc/crossings.rst``).
   * - R20
     - blocks every extracted figure
     - ``siltagclock/reduce.py`` grounded every coupling capacitor, so gate_p's 45 fF to VDD no
       longer moved with VDD, and dropped the floating nets of the layout.
     - Coupling capacitors are kept, summed per pair of nets, and a coupling to VDD stays on VDD.
       The floating nets were found to be the bodies of the rsil and rppd resistors, which Magic
       makes nodes of their own (every dummy already has both heads on VSS). Each body's
       coupling to other nets now goes half to each end of its resistor, read from Magic's .ext
       file, and its capacitance to substrate is left to the kit's r3_cmc model, which carries
       it, so the reduced netlist holds 712 fF of the 1146 fF in Magic's netlist.
     - ``tests/test_reduce.py``: a capacitor between a signal net and VDD stays on VDD, one
       between two signal nets stays between them, and a body's capacitance lands on its ends.
       Every bench simulates the reduced netlist.
   * - R21
     - blocks model_agreement; budget
     - The string kept 255 steps of 539 ohm below an rsil section of 37 % of R(128), so
       R(0)/R(255) was 4.3, TRIM 255 ran on about five times the TRIM 128 current, the rail's
       gate stack climbed 0.25 V and XMPA kept -106 mV at TRIM 255, 2.1 V, ss_cold. The model
       missed TRIM 255 by 2.27 % and TRIM 255 pulled 14.6 % over VDD.
     - Three levers together. The string has units of 1.77 kohm and an unswitched base of six
       units in its array, with 29 rsil units, so R(128)/R(255) is 2.05 and R(0)/R(255) 3.11.
       IRAIL comes from a branch of its own (R24). The follower sits in an isolated p-well on RAIL,
       which gives its gate 0.25 V of room, because a stack of two weak-inversion diodes could
       not keep the rail's level with the follower on the substrate, and with the follower
       isolated it took the rail's TC to about -1 mV/K ("Weak-inversion rail stack" in
       doc/failures.rst). The stack's lower diode therefore stays near its zero-TC point. In
       scratch runs on the extracted core of commit 09cdc2e every device keeps at least 133 mV
       (XMPA 208 mV at ss_cold), the model meets TRIM 0, 128 and 255 within 0.23 % at every
       corner, and TRIM 255 pulls 0.11 to 0.13 %.
     - Margins bench at every corner; rows model_agreement, trim_low and trim_high; ``pull_255_pct``
       of the trim search.
   * - R22
     - breaks the device rule
     - XMPD, the diode under the PMOS cascode bias, was an sg13_lv_pmos.
     - XMPD is an 8/2 um hv diode. XMPB has a well of its own on its source, because on VDD its
       body effect left XMNP out of saturation at TRIM 255, ss_cold, 2.1 V.
     - ``tests/test_device_types.py`` reads the reference's and the rail's subcircuits and fails
       on any lv device (it is shown an lv device, which it must find); the margins bench.
   * - R23
     - budget
     - The ring's trip margin at ss_cold was 0.139 V against 0.2 V, and the IRAIL headroom held
       the rail down.
     - With the isolated follower the gate has room, and XMB at 1/2.5 um raises the rail at
       ss_cold to 0.98 V at TRIM 0 and 1.03 V at TRIM 128. It costs drift: at tt the drift bench
       went from 1.35 to 2.30 % on the schematic (doc/failures.rst).
     - ``scripts/char_ring.py --corner ss_cold --trip-only --codes 0 128`` (schematic): 0.208 and
       0.209 V, against 0.099 and 0.131 V before. The budget is met and its pending row is gone.
   * - R24
     - claim
     - A resized copy on the reference's gate line shares the mirror's V_SG, so it cannot run
       IRAIL's output at a low density.
     - XMNA copies XMN1 at a quarter of its width into its own hv diode XMPAD, which XMPA mirrors
       at gm/ID 21 at tt, TRIM 128 (IRAIL 0.11 uA). XMNA's gate is the reference's NMOS gate
       line, so the branch starts and stops with the reference.
     - Margins bench (XMNA, XMPAD and XMPA are judged); row reference_startup, whose bench reads
       the reference through this branch.
   * - R25
     - blocks supply_pull if built short
     - With XMPA and the stack near weak inversion, 15 mV/V of DIBL on XMPA would move the rail by
       12 mV over the VDD range.
     - XMPA and XMPAD are 20/5 um and XMNA is 1.25/20 um. A DC sweep of V_DS from 0.3 to 0.7 V
       (scratch, 50 nA/um) gives 0.5 to 0.7 mV/V for the hv PMOS at L 5 um and 1.2 mV/V for the hv
       NMOS at L 20 um, at tt and ss_cold.
     - Row supply_pull at every corner; ``pull_0_pct`` and ``pull_255_pct`` of the trim search.
   * - R26
     - claim
     - A weak-inversion stack can move the rail's TC by several times what the rsil share can
       balance.
     - Measured first, at fixed IRAIL: two weak-inversion diodes gave -0.9 to -1.1 mV/K against
       -0.39 mV/K for the old stack (scratch scans, doc/failures.rst), so the lower diode stays at
       gm/ID 17. ``scripts/char_ring.py`` gives -0.377 mV/K for the chosen stack at tt, and the
       rsil share went from 37.7 to 36.8 % (29 units) to balance the shorter string units.
     - Row drift at every corner; ``doc/temperature.rst``.
   * - R27
     - blocks the check's faults
     - The circuit fault that moves a figure of the model was left out of CI for time.
     - The entry ``fault_circuit_model`` (TRIM bits 6 and 7 crossed, judged on calibrated_error)
       is back in ``signoff/siltagclock.toml``, listed first so that its trim searches take the
       first free cores.
     - The clean-clone CI run in the README.
