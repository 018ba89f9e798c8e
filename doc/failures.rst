Design failures
===============

Each failure met while building the circuit is kept here with its cause and the fix. Runs are
schematic, at tt, unless they say otherwise.

Reference
---------

* **EN start took 19 us.** With the PMOS mirror at L = 10 um, the gate line charged so slowly that
  the reference needed 19 us to settle after EN rose (refstart bench). The mirror was cut to
  L = 5 um (gm/ID 14), which gives 3.4 us.
* **Start-up stalled with one injector.** Feeding only the NMOS gate line left the NMOS cascode bias
  at zero, and the reference stayed off (scratch start-up run). A second small PMOS injector now
  feeds the cascode bias.
* **Trim code bent at ff_hot.** With the LSB segment at the top of the string, the 14 nA gate
  current of the 64-finger switch crossed the whole string (scratch operating-point run at ff_hot).
  The LSB end now sits at VSS.
* **Trim step settled in 6.5 us.** The first SAR step (TRIM 128 to 192) settled to 0.1 % in
  6.1 to 6.5 us in the loop bench against the 5 us budget. A scratch trim-step bench (oscillator on
  the schematic, TRIM 128 to 192 at 20 us, runs of four periods) gave 6.48 us at tt, 6.34 us at
  ss_cold and 6.50 us at ff_hot. Every reference node, IRING, BIASP and RAIL decayed with one time
  constant of 0.95 us at tt, set by the gate capacitance of the two mirror lines and stretched by
  the reference's own positive loop gain. Three attempts were recorded in that bench:

  - The PMOS mirror and every device on gate_p at half W and half L (same density): 4.63 us at tt,
    4.64 us at ss_cold, 4.81 us at ff_hot. f(128) moved by -0.33 % and the pull over VDD stayed at
    0.12 %.
  - The NMOS pair and the devices copying its density at half W and half L: 3.86, 3.81 and
    4.09 us, but the pair then has 25 um2 of gate against the 100 um2 that its matching needs.
  - Twice the current in the cascode_p bias leg: 6.45 us, no change.

  The first attempt was drawn and taken into the core, and the reference start-up bench on the
  drawn core then found the reference stuck at 1.2 nA after the 1 ms VDD ramp at ss_cold. A probe
  run of that case (scratch, extracted and schematic core alike) showed start_b following VDD up
  to 1.5 V, because the mirror's leakage-level current through XMPW charges it during a slow ramp,
  so the injectors turned off before the loop could start. The same run with the mirror at
  L = 5 um started and reached 0.429 uA by the end of the ramp. The mirror went back to L = 5 um
  and the settling budget stays open in ``signoff/pending`` with these three attempts. On the
  redesigned core (string base, IRAIL branch, isolated follower) the loop bench reads 5.97, 6.32
  and 8.49 us at tt, ss_cold and ff_hot (clean-clone run of 7cd1f2d).

  At ff_hot f(128) is 2.26 MHz, above the 2.2155 MHz band, so the first SAR step there is TRIM 128
  to 64, not 128 to 192, and the falling current makes it the slowest step. A scratch trim-step
  bench (oscillator with TRIM from ideal sources with 0.2 ns edges, step at 30 us, judged as the
  loop bench judges it) gave:

  .. list-table::
     :header-rows: 1

     * - Step, corner
       - Schematic
       - Extracted core
     * - 128 to 192, tt
       - 5.84 us
       -
     * - 128 to 192, ss_cold
       - 6.14 us
       -
     * - 128 to 192, ff_hot
       - 6.01 us
       - 6.11 us
     * - 128 to 64, ff_hot
       - 7.80 us
       - 8.46 us (loop bench 8.49 us)

  Every reference node, IRING and the rail decay with one time constant: 0.79, 0.83 and 0.88 us
  after the step to 192 at ss_cold, tt and ff_hot, and 1.28 us (1.35 us extracted) after the step
  to 64 at ff_hot. An AC run with a current into gate_n gives the same pole (1.28 us at TRIM 64,
  0.88 us at TRIM 192, ff_hot). It is the sum of the open-loop time constants of the two gate
  lines, stretched by 1/(1 - L) = 3.6, where L = 0.72 is the loop gain read from the same run.
  At TRIM 64, ff_hot, gate_n holds about 0.75 pF against 3.5 uS of XMN1 (0.21 us, the pair's
  300 um2 with XMN2's C_gs partly bootstrapped by source2) and gate_p 0.74 pF against 5.6 uS
  (0.13 us, three mirror devices of 80 um2). With the pair untouched and every gate_p device at
  the smallest size tried, the pole stays at 0.87 us, so the pair's gate area has to go down.
  Three attempts were made in the scratch bench:

  - The mirror (XMP1, XMP2, XMPR) and XMPN at half W and half L, XMPW and XMPE kept at L = 5 um,
    and XMNA at 0.5/8 um: 5.96 us at 128 to 64, ff_hot, with a pole of 0.94 us.
  - The same with XMN2 at 103 um2 (W/L twice that of XMN1 at L = 14.14 um, W trimmed to hold the
    current): 4.95 us at 128 to 64, ff_hot, and 3.08 us at 128 to 192, ff_hot. The reference now
    settles at 0.66 us, and the tail is the rail, whose gate IRAIL lags gate_a and undershoots by
    2 mV near 3 us.
  - The same with XMPAD and XMPA at half W and half L, so that gate_a no longer lags, and XMNA at
    W = 0.53 um to hold IRAIL: 3.37, 3.54 and 3.06 us at 128 to 192 (tt, ss_cold, ff_hot) and
    4.84 us at 128 to 64, ff_hot. With the drawn core's wiring capacitance of each reference net
    added to the schematic (a copy that reproduces the extracted 1.35 us pole), the step to 64
    settles in 5.00 us, at the budget's edge. f(128) moves by -0.46 %, -0.26 % and -0.86 % at
    tt, ss_cold and ff_hot. The margins bench (schematic) gives at least 137.5 mV (XMN2 at
    ff_hot, 134.5 mV before), and refstart (schematic, ss_cold) starts within 2.2 us in every
    case, the 1 ms ramp included.

  The third attempt is not taken. Its extracted figure is an estimate at the budget's edge, not
  below it, and it would need the core redrawn. It also gives up two properties of the reference:
  XMN2 would no longer be two fingers of XMN1, so the pair ratio rests on the length dependence of
  the threshold (1.5 % spread in current over the corners and codes), and each mirror device
  falls from 80 to 20 um2 of gate. The step as drawn settles within the 10 us gap before the next
  count starts. Its best figure, 4.84 us on the schematic at ff_hot, stands with the budget in
  ``signoff/pending``.
* **Drift 6.2 %.** The first cut put 58 % rsil into R at TRIM 128, so TC(R) was +1869 ppm/K and
  the drift bench gave 6.17 % (2.052 to 1.838 MHz). The section was cut to 31 units (38 %), and
  the drift bench gives 0.32 %. The reasoning is in ``doc/temperature.rst``.

* **Cascode bias collapsed at high codes.** XMPB, the PMOS cascode bias, was a 0.35/20 um
  square-law diode on the trimmed current, and the NMOS cascode bias stacked two diodes at the
  XMN1 and XMNC densities. The margins bench (``signoff sim signoff/siltagclock.toml margins``,
  extracted core of 56860e5, scratch folder) gave V_DS - V_dsat of -112 mV for XMPN, -106 mV for
  XMPA, -35 mV for XMNP and -11 mV for XMNC at TRIM 255, VDD 2.1 V, ss_cold, while XMP2 and XMPR
  kept 106 mV at TRIM 0. XMNS2 is now 4/5 um, a sixteenth of the XMN1 density, so drain2 sits at
  0.41 to 0.76 V rather than at V_GS of XMN1, and XMNC and XMPN get the difference. XMNP copies
  XMNS2, because mirrored from XMN1 it shared its 0.33 V of V_dsat. XMPB runs at XMPC's density
  with its source on the lv diode XMPD, so XMP2's V_SD is XMPD's V_SG (0.32 to 0.66 V) at every
  code. Tried first on the schematic (margins bench, three corners): an lv XMNS2 (XMN2 at -90 mV
  at ff_hot), XMPB as one hv diode at L = 2 to 10 um (XMP2 in triode at TRIM 0, or 0.2 V more
  than it needs at TRIM 255), and XMPB over XMPD with XMNP still on XMN1's gate (XMNP at 55 mV at
  ss_cold against XMP2 at 120 mV at ff_hot, and a wider XMPB only traded one for the other).
  Every device of the reference but XMPA then kept at least 117 mV (the IRAIL entry below).
* **Thin-oxide diode in the cascode bias.** XMPD was an sg13_lv_pmos, which the specification's
  device rule does not allow in the reference. As an hv diode (4/2 um, its V_SG 0.79 V at
  ss_cold) it put XMNP at -60 mV at TRIM 255, VDD 2.1 V, ss_cold (margins bench, schematic,
  scratch folder), because XMPB's source then sat 0.83 V below its well on VDD, and 0.2 V of body
  effect raised its V_SG to 1.21 V, so cascode_p fell to 0.06 V. XMPB now has a well of its own
  on its source, and XMPD is an 8/2 um hv diode. XMP2 then keeps more V_SD than it needs (its
  worst margin is 140 mV at ff_hot, 409 mV at ss_cold), which the wider headroom of the
  redesigned IRAIL branch allows. Every device of the reference keeps at least 133 mV on the
  extracted core (next entry but one).
* **Time step too small when EN fell at ff_hot.** With the new cascode bias the reference start-up
  bench stopped at ff_hot in its EN cycle, 0.93 us after EN fell (20.93 us, "trouble with node
  en_pad"; ``signoff sim signoff/core.toml refstart --corner ff_hot``, extracted core). A copy of
  that case with every node saved showed the enable latch at its turn-over there: en_b rising
  through 0.96 V on XMPE's 19 nA, latch falling through 2.14 V, and the reference's gate lines
  just starting to move. The latch nodes carried a few fF of gates, so the latch snapped inside
  one time step, as the restorer's did ("Restorer" below). Moving the EN edge in 1.7 ns steps,
  3 of 13 runs of the case stopped, and none of 13 with a 40 fF capacitor on the latch node (the
  same with it on en_b or disable). XMCL, a 5/5 um hv NMOS gate on the latch node, is now drawn in
  the NMOS row, and none of 13 runs of the case stopped on the extracted core with it (scratch
  copies of the bench's deck).

* **IRAIL mirror out of saturation at TRIM 255 and 2.1 V.** XMPA fed the rail's gate stack
  without a cascode, and that stack climbed from 1.79 V at TRIM 128 to above 2.04 V at TRIM 255
  (ss_cold, 2.1 V), so XMPA kept -105 mV at ss_cold, -69 mV at tt and +1 mV at ff_hot there
  (margins bench, extracted core). Three attempts on that circuit (margins bench, schematic,
  ss_cold, scratch folders):

  - The bias as drawn: -105 mV.
  - XMA of the rail four times wider, so that the stack runs nearer weak inversion: +44 mV, but
    IRAIL falls by 0.165 V at TRIM 128, which takes the rail and the ring's trip margin down.
  - The PMOS mirror twice as wide for a lower V_dsat: -85 mV.

  Cause. The string kept 255 steps of 539 ohm when the drift balance cut the rsil section to
  38 % of R(128), so R(0)/R(255) was 4.3 and TRIM 255 ran on about five times the TRIM 128
  current, and the stack's lower diode XMA ran in moderate inversion.

  Cure, in three parts, each needed:

  - A narrower range. The string now has units of 1.77 kohm (LSB 441 ohm) and an unswitched base
    of six units at its RT end, and the rsil section has 29 units, so R at TRIM 255 is the rsil
    section and the base (52.3 kohm with the switches), R(128) is 107.4 kohm and R(0)/R(255) is
    3.11 (``scripts/char_ref.py``, schematic, tt). The current at TRIM 255 is 3.24 times that at
    TRIM 128 at tt. The first cut (units of 1.92 kohm, four base units, 31 rsil units) put the
    calibrated codes at 162, 180 and 134 on the extracted core, where the model's code step at
    ss_cold was 0.83 % against the 0.8 % budget (trim search in scratch folders). Shorter units
    (1.77 kohm) raised f(128) by 8 % and took the codes down, but raised the rsil share to 40 %,
    and the drift at TRIM 128 fell at -260 ppm/K at tt (2.96 %, 3.40 % at ff_hot). Two rsil
    units then moved into the base, which brought the TC back.
  - IRAIL from a branch of its own: XMNA copies XMN1 at a quarter of its width into the diode
    XMPAD, and XMPA mirrors it at gm/ID 21 (tt, TRIM 128). IRAIL is 0.11 uA at tt, TRIM 128.
  - The follower XMF in an isolated p-well tied to RAIL, which lowers the gate that the rail needs
    by about 0.25 V (next section).

  On the extracted core (``signoff sim signoff/siltagclock.toml margins``, scratch folder) every
  device keeps at least 286 mV at tt, 208 mV at ss_cold and 133 mV at ff_hot. XMPA keeps 343,
  208 and 492 mV.

Rail and ring
-------------

* **Trip points overlapped at ss_cold.** At a 0.8 V rail the stage's NMOS and PMOS trip levels
  overlapped by 0.02 V at ss_cold (``tables/delay_ss_cold.csv``), so the ring would leave the
  regime in which the rail sets the swing. The rail stack was raised to 0.88 V at tt (0.96 V at
  ss_cold), which leaves a 0.14 V margin there. This is short of the 0.2 V that the architecture
  asks for, because the IRAIL mirror needs the follower gate low (``scripts/char_ring.py --corner
  ss_cold``). The attempts that followed are in the next item.
* **Trip margin short at ss_cold, three attempts.** ``scripts/char_ring.py --trip-only`` gave a
  margin of 0.139 V at ss_cold (schematic) against the 0.2 V budget. Longer switching devices
  (L = 1 um: 0.147 V, L = 2 um: 0.132 V) and a wider PMOS with a narrower NMOS (0.130 V) did not
  help, because Vtn + abs(Vtp) at ss_cold sits close to the rail whatever the sizes (scratch runs
  of the trip and rail benches with copies of the ring). The margin could only grow with the rail,
  which the IRAIL mirror's headroom at 2.1 V held down. With the follower in its own well (next
  entry) the gate has 0.25 V more room, and XMB of the stack at 1/2.5 um raises the rail at
  ss_cold to 0.97 V at TRIM 0 and 1.02 V at TRIM 128. ``scripts/char_ring.py --corner ss_cold
  --trip-only --codes 0 128`` (the whole oscillator on its schematic, the trip points at the rail
  and IRING that it gives at each code) then reads 0.208 V at both codes, against 0.099 and
  0.131 V on the circuit before the change. The same XMB at 2/2 um gave 0.182 and 0.177 V.
* **Weak-inversion rail stack.** The plan asked for a gate stack of two weak-inversion diodes with
  its level at TRIM 128 kept, so that the gate moves little with the code. The level cannot be
  kept that way with the follower on the substrate. Scratch operating points of the stack alone
  (ideal IRAIL, a follower load of 1.42 times the reference current, schematic) gave:

  - Two hv NMOS diodes of 20/2 um: the gate at 1.48 V at ss_cold, TRIM 128, against the 1.79 V
    that a 0.94 V rail needs with the follower's V_GS of 0.85 V, which carries about 0.2 V of body
    effect. With a PMOS diode at the bottom, 1.63 V. A PMOS diode whose well sits on the gate
    reached the level but put the rail 0.17 and 0.21 V apart from ss_cold to tt and tt to
    ff_hot, twice the old spread, which would have moved the trim range at every corner.
  - The follower in an isolated p-well (isolbox) tied to RAIL drops its V_GS to 0.48 V at tt, so
    two diodes reach the level. With both in weak inversion (XMA 5/2 um, a quarter of the
    reference current) the gate climbs 0.06 to 0.08 V from TRIM 128 to 255, but the rail's TC at
    fixed IRAIL is -0.9 to -1.1 mV/K against -0.39 mV/K for the old stack (tt, -40 to 105 C).
    At -1.5 /V of d ln f / d V_rail that adds 800 to 1100 ppm/K to f, while the rsil share can
    take about 180 ppm/K (from 38 to 45 % of R(128) with R(128)/R_min held at 2.2).

  XMA therefore stays at gm/ID 17 (0.5/2 um, near its zero-TC point) and XMB at gm/ID 18 on it,
  with the follower isolated. The gate climbs 0.17 V from TRIM 128 to 255 at ss_cold and 2.1 V
  (1.63 to 1.80 V, margins bench on the extracted core of 09cdc2e), against 0.29 V before, and
  ``scripts/char_ring.py`` gives -0.377 mV/K at a fixed IRAIL of 0.125 uA (tt). With XMB at 2/2 um the drift bench gave 1.35 % at tt (schematic), and
  with 1/2.5 um, which the trip margin needs, 2.30 % at tt, 1.61 % at ss_cold and 2.83 % at
  ff_hot, falling with temperature. With the final string (29 rsil units, 36.8 % of R(128)) it
  gives 2.03 % at tt, 1.37 % at ss_cold and 2.50 % at ff_hot on the extracted core
  (``signoff sim ... drift``, scratch folder).
* **Slow PMOS bias after a trim step.** The starving PMOS at L = 5 um let BIASP take 4 us to
  settle (scratch trim-step run with bench currents). At L = 2 um it takes under 1 us.

Benches
-------

* **Operating point with EN low.** With EN low at time zero the disabled reference, the collapsed
  rail and the stopped ring leave nodes with no DC path worth the name, and ngspice failed the
  operating point (``timestep too small`` in the transient fallback). Every oscillator bench now
  starts from power-up (``uic``, supplies ramped over 1 us, EN at 2 us), as the tag does.
* **Temperature loop ran at 27 C.** A control loop variable named ``temp`` collides with ngspice's
  own, so ``option temp=$temp`` was refused and every case ran at 27 C. The variable is now
  ``celsius``.
* **Frequency low at coarse steps.** With ``method=gear`` and a 10 or 20 ns step limit the ring
  ran 0.5 % slow (2.6 % at ``reltol=1e-3``) against a 2 ns limit. The benches use ``method=trap``
  with a 5 ns limit, which is within 0.04 % of gear at 2 ns and about half the CPU time.
* **Loop bench twice as slow.** ngspice cuts trtol to 1 once XSPICE devices are in a deck, which
  doubled the time points of the loop bench (2117 s of analysis on a stand-in oscillator).
  ``xtrtol=7`` keeps the trtol of the other benches. On the stand-in it moved f by about 0.2 %,
  which is below what the search sees but must be kept in mind against the 0.5 % model agreement.
  The loop at tt now takes about 1480 s of analysis.
* **Trim settling over budget on the first step.** The first SAR step (TRIM 128 to 192) moves f
  from 1.91 to 2.99 MHz, and the loop bench gives ``settle_us`` of 6.1 us to 0.1 %, against the
  5 us budget. It is still well inside the 20 us gap, so the count is not disturbed. Single periods
  scatter by about 0.1 % from time-step noise, so the bench judges runs of four periods.

Layout
------

* **Extracted core five times slower.** Magic writes every finger and every dummy as a device of
  its own, so the extracted core held 526 devices against 165 in its schematic, and the first trim
  case at tt took 80 s against 23 s on the schematic. ``siltagclock/reduce.py`` merges parallel
  fingers (summing width and junctions) and drops dummies before the benches see the netlist,
  which keeps every capacitor. The reduced netlist matches the schematic in LVS.
* **Mirror well cut off from VDD.** With the mirror at L = 2.5 um (a settling attempt, since
  reverted) the NWell and its tie strips, which end 0.7 um past the last PMOS, stopped short of the
  VDD spine, so LVS found the well on a net of its own and DRC found two Via1 without Metal1 around
  them. The drawing depends on the last PMOS reaching past the spine, which it does at L = 5 um.

Benches on the extracted core
-----------------------------

* **Time step too small at the restorer's flip (fixed).** The loop bench and, about one case in
  70, the short benches stopped with ``Timestep too small``. The step reported, 6.25e-21 s, is
  delmin/8 at a 5 ns largest step, so it says only that no step converged, and the node that
  ngspice names is the first one in its node order that failed the last convergence test, which
  does not point at the cause.

  Where: every stop that was traced (loop decks at 305.08, 346.65, 497.30, 814.30 and 883.14 us,
  trim search fit decks at 18.64 and 19.37 us) falls 1 to 5 ns before a CLK fall, in the half
  period in which OUTP has fallen and OUTN is still rising, as the restorer's latch flips. A
  scratch copy of the stopping ff_hot fit case with every restorer node saved shows LATCHP
  falling from 1.32 to 0.64 V over 25 ns of accepted 5 ns steps, and the stop in the next step,
  in which the rest of the flip, the enable gate, the driver and the clock root all switch.

  Cause: each latch node held about 5 fF against 10 to 20 uS of loop transconductance, so the
  latch snapped in about 0.5 ns, a tenth of the largest step. Its charge (about 5 fC) lies below
  ngspice's charge tolerance (``chgtol``, 10 fC), against which the truncation-error control
  weighs it, so nothing shortened the step ahead of the flip, and Newton met the whole cascade
  inside one 5 ns step. An ngspice 45 build with a trace of each Newton iteration (scratch, not
  part of the project) showed up to 40 iterations in such steps and, once, 100 with CLK and the
  clock root swinging between +1.2 and -2.7 V. When Newton fails, ngspice cuts the step by 8
  and starts again from the last iterate. The kit's transistors load through OSDI, whose load
  routine (``src/osdi/osdiload.c`` of ngspice 45, read, not traced) takes that last iterate and
  not the predicted point that ngspice's built-in models use on a retry, which would explain why
  no cut step converged. That part is read in the source, not shown in a run.

  Attempts before the cure, which moved the stop and left one: settings (a pad capacitance on
  EN, a 1 Tohm shunt, ``xmu`` 0.4 to 0.49, ``itl4``, ``gmin``, ``method=gear``, Sparse in place
  of KLU, ``minbreak``; none is kept, and none may coarsen a step or loosen a tolerance);
  0.5 fF of estimated Metal1 on FEEDN, FEEDP and STACK, which had only 0.1 fF of junction (a
  layout figure, kept in ``cells/wireloads.spice``; the loop at tt still stopped at 497.30 us);
  keepers on both latch nodes, so that no latch node floats and none is kicked below VSS (kept;
  a scratch deck with EN at 2.1 us still stopped at 883.14 us, and the fit decks at ff_hot and
  in tt mismatch sample 1); a charge tolerance of 1e-16 C (tighter, so the step shrinks as the
  latch's small charges move), which cured both fit decks at twice their analysis time and was
  not kept.

  Cure: a 38 fF MIM capacitor (5 x 5 um) on each latch node (``cells/restorer.spice``). With
  them the latch's edges follow its input: with 40 ns input ramps (restorer alone, scratch, tt,
  schematic) LATCHP falls from 80 to 20 % of VDDD in 7.2 ns and rises in 19.0 ns, against 5.7
  and 6.8 ns before, and in the stopping ff_hot fit case the step control now shortens the step
  ahead of the clock edge (4.17, 1.50 and 0.48 ns). They cost about 0.2 uA from VDDD
  (2 x 38 fF x 1.2 V x 2.2 MHz); the latch lies outside the ring, so f does not move.

  Runs that show it. ``scripts/stop_rate.py`` runs one case of a trim search's fit deck many
  times, moving EN's edge by 0.173 ps from one run to the next, and counts the stops (any change
  of a deck moves a chaotic stop, so one run proves little). Every run is on the extracted core
  with its coupling kept, the rail and restorer schematic:

  - ff_hot fit case TRIM 16, 2.5 V, -40 C, 108 runs: 4 stops (at 5.88, 12.59, 17.89 and
    18.64 us) on the netlist of b4ce3d6 (its clean-clone run's folder), 0 stops with the latch
    capacitors (``signoff sim ... trimsearch --corner ff_hot --samples 0``, scratch folder). The
    analysis times of the two sets are not compared, because they ran under different loads.
  - tt mismatch sample 1 fit case TRIM 16, 2.3 V, -40 C: 3 stops in 60 runs on the netlist of
    b4ce3d6 (at 10.62, 12.38 and 13.25 us; a scratch copy of the script, same shifts), 0 in 60
    with the latch capacitors. The MIM capacitors add devices, so sample 1 is a new draw there.

  The loop bench, on the extracted core with its coupling kept and the latch capacitors, ran
  through at every corner and in every timing deck (``signoff sim ... loop`` in scratch folders
  and ``make loop-timing``, seven runs side by side on eight cores, analysis times in brackets):
  tt 0.050 % at TRIM 144 (1209 s), ss_cold 0.163 % at TRIM 164 (1315 s), ff_hot 0.182 % at
  TRIM 119 (1177 s); at tt with RSTN at 21 us 0.049 % (1309 s), the first CAL edge at 43 us
  0.050 % (1296 s), the logic high at VDDD 0.049 % (1325 s), all at TRIM 144, and EN at 2.1 us,
  the deck that had stopped at 883.14 us, 0.593 % at TRIM 145 (1228 s), one code above
  the others (one code moves f by 0.64 % there: 2.1989 MHz at TRIM 144, 2.2130 MHz at 145).
  On the core of commit 09cdc2e (the string with its base, the IRAIL branch, the isolated
  follower) ``make loop-timing`` ran all four decks through at tt, four side by side: RSTN at
  21 us, the first CAL edge at 43 us, the logic high at VDDD and EN at 2.1 us each ended at
  TRIM 154 with 0.399 % error, the first trim step settling in 5.96 to 6.32 us, in 1481 to
  1514 s of analysis.
* **Benches slower on the extracted core.** The loop bench took 1625 s of analysis at ff_hot and
  1771 s at ss_cold on the extracted core (eight runs side by side), against about 1400 s on the
  schematic. Device evaluation is 76 % of the time (``rusage all`` of a 30 us oscillator run at
  tt: 46245 iterations over 10886 time points, 16 % rejected). The settled window of the short
  benches was cut from 18 to 30 us to 14 to 22 us: over 74 runs of the trim, pull, drift and
  current benches (tt and the crossings), f over 14 to 22 us lies within 0.05 % of f over 18 to
  30 us.

* **Planted rail fault not counted.** The first planted schematic fault joined the rail
  follower's gate to MID. It stops the clock, so the start-up bench's post script reports an error
  (no CLK swing) rather than a figure over the limit, and signoff counts an error as no catch
  (clean-clone run). A second slip, the ring's supply pin of the core joined to VDD in place of
  RAIL, slowed the ring so far at ss_cold that the trim bench's window held one period, and its
  post script failed too (``signoff sim`` of the trim bench at ss_cold, scratch copy). The entry
  ``fault_circuit`` now joins that pin to VDDD, where the ring runs like a plain ring on the logic
  rail: the pull bench at ss_cold reads 15.69 % against the 3 % limit (scratch copy, extracted
  core), and the clock keeps running.
* **Sign-off over 30 minutes.** In the clean-clone run the specification check took 2075 s, set
  by the loop bench at ss_cold (2068 s of analysis, 1904 s at ff_hot), with eleven ngspice runs
  on eight cores. ``rusage all`` of one trim case (TRIM 0, 27 C, 22 us, tt, scratch copies of the
  generated deck on the extracted core) gave 19.2 s with 1323 circuit equations. With every rppd and rsil unit
  replaced by a plain resistor (a profiling copy only) it took 12.6 s with 823 equations, so the
  100 r3_cmc resistors, each with its own internal and thermal nodes, take a third of the time;
  without the nine kit buffers of TRIM and EN (profiling copy) it took 15.7 s. Runs side by side
  vary by up to 1.6 times with the load of the machine, so only runs started together are
  compared. Four changes, none of which touches a step or a tolerance:

  - Magic writes 2404 capacitors and 158 nets of floating metal (heads of the dropped dummies,
    each held by a 1e15 ohm resistor). ``siltagclock/reduce.py`` now sums the capacitors of each
    net into one and drops the floating nets: 147 capacitors and 1165 equations, with the
    capacitance of every other net unchanged to 4 ppm (tests/test_reduce.py).
  - KLU in place of Sparse 1.3. The trim bench at tt (``signoff sim``, extracted core) gave the
    same f0 and f255 to 0.01 %
    (1.17481 and 5.29996 MHz under Sparse, 1.17491 and 5.29986 MHz under KLU with the summed
    capacitors), and the pull bench at ss_cold, which had stopped at 6.1 us under Sparse, ran
    through at 0.42 %.
  - TRIM reaches the core through kit inverters (sg13g2_inv_1, which is the output stage of
    sg13g2_buf_1) in place of kit buffers, and in the loop bench the DONE and RSTN drivers, which
    met only the logic, are gone.
  - The trim bench ends its TRIM 255 cases at 14 us and measures them over 8 to 14 us: over 144
    stored trim runs at TRIM 255 on the extracted core (the three corners and ten mismatch samples
    of the two earlier clean-clone runs, the crossings and scratch runs), f over
    8 to 14 us lies within 0.015 % of f over 14 to 22 us. TRIM 0 settles more slowly (0.2 to
    0.5 % off over 10 to 16 us) and keeps 14 to 22 us. The trim bench at tt then took 170 s of
    analysis against 374 s beside it before.

  With all four, the loop bench took 1051 s of analysis at ss_cold and 930 s at ff_hot (the three
  corners and a pull run side by side, ``signoff sim`` in scratch folders), with the same final
  codes and errors as before. The clean-clone run then took 20 minutes, with 1048 s for the
  specification check and 140 s for the planted fault.

Restorer
--------

* **Crowbar on slow ring edges.** A plain cross-coupled shifter fights its PMOS loads for the tens
  of ns that a ring tap spends near threshold. Each latch PMOS is now fed through a series PMOS
  gated by the same input, and the restorer draws 0.19 uA at tt (0.56 uA at ff_hot) against a
  1.2 uA budget (restorer bench in scratch, 60 ns input edges).
* **VDDD current with EN low never settled.** The current bench's EN-low case (EN falls at 22 us,
  currents over 150 to 170 and 170 to 190 us, ``signoff sim ... current``, scratch folders) failed
  its own settling check at tt on the new reference: the VDDD current read 16.9 and 60.8 nA in
  the two windows. Once EN falls the reference stops, the ring loses its current and its taps
  float, and they drift through the restorer's input threshold for milliseconds (the rail itself
  falls only from 0.81 to 0.48 V in 2 ms at tt). Each pass drew a burst of up to 3.0 uA through
  the input pair and the latch load, every few hundred microseconds, 0.33 uA on average from 150 us
  to 2 ms at tt (scratch run). The earlier netlist passed only because its windows fell between
  two bursts. EN now cuts the input pair at its sources (XMN8, XMN9), and the same bench gives
  0.45 nA from VDDD with EN low at tt, 0.012 nA at ss_cold and 21 nA at ff_hot, with the running
  current unchanged (4.09 uA at tt). The trim search's fit case at TRIM 16, 2.3 V and -40 C (tt)
  with EN moved 0.173 ps a run ran through 48 times out of 48 with the new restorer
  (``scripts/stop_rate.py``), so the two new series nodes bring no time-step stop there.
* **Time reversal in the Icarus shim.** In the first full sign-off run the loop bench at ss_cold
  stopped at 839 us with ``time reversal ... in Icarus Shim VPI``, after ngspice cut back a step
  by 3e-14 s past a logic event. That deck gave d_cosim ``delay=200p`` and a 50 ns print step.
  The same circuit without the delay and with a 5 ns print step had run to the end at all three
  corners, so the loop deck went back to that form. The shim cannot undo a step, so any later
  change of the deck's timing can bring the fault back.

Trim search and model
---------------------

Runs are ``signoff sim signoff/siltagclock.toml trimsearch`` on the extracted core, in scratch
folders, unless they say otherwise.

* **Search bench ended with TRIM unknown.** The bench first gave RSTN and EN their low level in
  their declarations, so no falling edge reached the asynchronous reset, TRIM stayed unknown and
  the model (which gives an unknown CLK for an unknown TRIM) never clocked the logic (ff_hot). The
  inputs now leave X at 1 ns, as in the logic bench.
* **TC_FIXED out of its search range.** At ss_cold the two fit codes at 27 C differ in frequency
  change by 24 %, which needs a TC of the fixed part above the first bracket of +-0.006 /K. The
  bracket now follows the temperature step, so that the fixed part stays positive there, up to
  0.05 /K.
* **Time step too small in a mismatch sample.** Tt sample 2 stopped at TRIM 128 (4.29 us, at the
  TRIM 7 driver's input) in the check deck, after its fit deck had run
  (``signoff sim ... trimsearch --corner tt --samples 2``). Gear integration in the trim search's
  decks ran the case but doubled the analysis time (430 s for the fit deck at tt against 175 s),
  which the CI budget cannot take, so it was reverted. With the coupling kept and the latch
  keepers (commit c25dff2, ``signoff sim ... trimsearch --corner tt --samples 5``) sample 2 runs
  through (0.04 %), and sample 1 stops in its fit deck (TRIM 16, -40 C, 19.37 us, "trouble with
  node x1.bit7") about 1 ns before a CLK fall, which is the restorer's flip of "Time step too
  small at the restorer's flip" in a deck without the Icarus bridges. With the latch capacitors
  samples 1 and 2 run through (0.27 and 0.16 %, ``signoff sim ... trimsearch --corner tt
  --samples 2``, scratch folder); the capacitors add MIM devices, so the samples draw anew.
* **Planted model fault not counted.** The first clean-clone run with the trim search judged
  ``fault_circuit_model`` on model_agreement. The fault was seen (model error 153 to 214 %,
  calibrated error 19 to 25 %), but signoff counts a fault only on a row that passes without it,
  and model_agreement misses at ss_cold. The fault is now judged on calibrated_error.
* **Sign-off at 30 minutes.** That run took 30 min 5 s on 8 cores. The planted faults start while
  the loop bench still holds three slots, and the model fault's third trim search waited for the
  first two (575 s for the faults). The model fault is now listed first, so that its three runs
  take the first free slots. The next run (de937bd) took 29 min 26 s with 568 s for the faults:
  signoff runs each fault's corners two at a time (``-j 2`` in its fault runs), so the order
  saves little. The margin to 30 minutes is half a minute.

  With the coupling kept and the latch keepers, the clean-clone run of 9073dab took 33 min 53 s:
  1432 s for the specification check, whose benches each took 5 to 20 % more analysis time
  (loop 1059 to 1218 s, trim search 307 to 339 s), and 576 s for the faults, of which the model
  fault's three trim searches, two at a time, took all. The model fault could not be counted in that
  run anyway, because its row calibrated_error stands pending (the trim search stops at ff_hot),
  so its entry is left out of the configuration until the row is met (``signoff/pending``). The
  two remaining faults get three cores each (signoff divides its cores among the faults), so the
  supply-pull fault's three corners run at once. The clean-clone run of b4ce3d6 then took
  28 min 11 s, with 1486 s for the specification check and 178 s for the faults, and the same
  figures as 9073dab.
  With the restorer's latch capacitors the trim search runs through at ff_hot and
  calibrated_error is met, but the entry stays out for the time alone: its 576 s of faults on top
  of the present specification check would take CI past 30 minutes (``signoff/pending``).

  The clean-clone run of b66f6ef (latch capacitors) took 29 min 49 s: 1578 s for the
  specification check and 175 s for the faults. The check grew by 92 s because the trim search
  now runs through at ff_hot and in mismatch sample 1, where it used to stop after a few cases.
  The margin to 30 minutes is 11 s. The whole run is bound by processor time (the drawn core's
  configuration, with its DRC and three reference start-up decks, shares the eighth core), so any
  new bench must be paid for by simulating less elsewhere. The trim search's fit cases at
  TRIM 240 now end at 14 us and are measured over 8 to 14 us, as TRIM 255 already is: over the
  stored fit runs at TRIM 240 (extracted core) (74 runs: every corner and sample of the clean-clone runs of
  9073dab, b4ce3d6 and b66f6ef, and scratch trim searches; 26 of them on the present netlist),
  f over 8 to 14 us lies within 0.011 % of f over 14 to 22 us (0.010 % on the present netlist).
  TRIM 176 misses that by up to 0.073 % and keeps 14 to 22 us. The two cases at TRIM 240 were
  about half of each fit deck's analysis time. The clean-clone run of ca6891c then took
  28 min 52 s (1522 s for the specification check, 179 s for the faults), with the same codes and
  calibrated errors as b66f6ef and model errors within 0.02 % of its figures.
* **Sign-off at 35 minutes.** With the model's supply and temperature checks and the pull at
  TRIM 0 and 255 as six more cases of the pull bench, the clean-clone run of 3967271 took 35 min
  0 s (1715 s for the specification check, 341 s for the faults). The pull bench took 423 to 445 s
  of analysis at each corner against 190 to 216 s before, and the ring-on-VDDD fault, judged on
  supply_pull, runs that bench at three corners in the faults step. The pull at TRIM 0 and 255 now
  comes from the trim search's own check cases, which already held TRIM 0 and 255 at the other
  supplies (two cases at 2.3 V are added at ss_cold and ff_hot), and the pull bench is back to its
  nine cases. The fixture's eight kit inverters on TRIM were idle in every bench that uses it, and
  are now voltage copies of VDDD or VSS: the trim bench at tt and ss_cold and the drift bench at tt
  (``signoff sim``, scratch folders, extracted core) gave the same frequencies within 0.008 % and
  took 152, 140 and 96 s of analysis against 185, 163 and 128 s in that CI run. The loop bench
  keeps its real logic cells. The clean-clone run of 0ab2d68 then took 28 min 56 s, and the run of
  40cfbaf, with the same benches, 29 min 54 s (1570 s for the specification check against 1521 s),
  so runs of one commit spread by about a minute. To keep that minute, the kit buffer on EN, idle
  after its one edge, is gone from the fixture as well, and the trim search runs only TRIM 0 and 255
  (not the code found) at 2.3 V at ss_cold and ff_hot, where those cases serve the pull alone.
* **Sign-off at 47 minutes with the model fault.** The clean-clone run of ed426c9, the first with
  ``fault_circuit_model`` back in the configuration, took 47 min 20 s: 1650 s for the
  specification check, bound by the loop bench (1420 to 1630 s of wall time, three side by
  side), and 1140 s for the faults. signoff starts the faults once the check has ended and gives
  each fault a third of its seven cores, so the model fault's trim searches at tt and ss_cold ran
  together (about 600 s each) and ff_hot after them. The fault was seen, with a calibrated error of
  27 to 29 %, but at tt and ss_cold the bench then stopped with a math domain error: fitted to the
  scrambled code law, the supply terms put the pair law out of its domain at a check case at the
  other end of VDD, and a bench that stops counts as no catch. The trim search now names that
  case when the model has no frequency there (``tests/test_trimsearch.py``), and the fault is
  judged on calibrated_error_mismatch, whose five tt samples fit and check at the corner alone: a
  scratch run of that row on the patched copy (``signoff run ... --only =spec
  --items=calibrated_error_mismatch -j 2``, the fault's own command) read 27.1 to 27.7 % in all
  five samples in 373 s. The measurement tests now run beside the sign-off as well.
* **Sign-off at 32 minutes.** The clean-clone run of 7cd1f2d took 32 min 8 s. The loop bench at
  tt ended the specification check (1544 s of wall time, against 1482 and 1402 s at ss_cold and
  ff_hot), and the faults took 374 s after it, three rounds of the model fault's five trim
  searches on its two cores. The other runs held the four remaining cores for the whole check, so
  a shorter loop alone would not have shortened it. Two changes, neither of which touches a step
  or a tolerance:

  - The loop deck lost the kit buffers on EN and CAL, idle after their edges, and the eight kit
    inverters on TRIM, which switch a dozen times in 1060 us. TRIM now follows VDDD through a
    behavioural copy of the bridge's level, as in the fixture. Over the first 280 us at tt
    (scratch copies of the generated deck, started together) the analysis took 427 s with every
    cell, 397 s without the two buffers and 370 s without the inverters as well, with the same
    iterations. The start frequency read 1.89591, 1.89592 and 1.89587 MHz and the settling time
    5.96699, 5.96748 and 5.96706 us. The whole loop at tt (``signoff sim``, scratch folder) then
    took 1319 s of analysis and ended on TRIM 154 at 2.2088 MHz, as before. Its printed CLK fall
    time went from 0.73 to 1.55 ns and its low level from -0.03 to -1.5 % of VDDD: without the
    cells' devices the time step takes the edges after DONE in steps of up to 1.5 ns, as in the
    fixture benches (1.43 ns at tt in the trim bench), and the 18 mV dip below VSS lasts one
    step. The frequency comes from interpolated mid-level crossings and did not move.
  - The settled window went from 14 to 22 us to 14 to 20 us, and the short one from 8 to 14 us to
    8 to 12 us. Over the stored runs of the redesigned core (two clean-clone runs, crossings and
    mismatch, every trim, pull, drift and trim search case that ran to 22 us) f over 14 to 20 us
    lay within 0.019 % of f over 14 to 22 us in 674 runs, the worst at TRIM 0, -40 C. At TRIM 240
    and 255, f over 8 to 12 us lay within 0.0084 % of f over 8 to 14 us in 177 runs. The current
    bench keeps 14 to 22 us, since the proof is of frequency.

  The clean-clone run of 197759b, with the jitter bench added, then took 30 min 13 s: 1444 s for
  the specification check and 363 s for the faults. The loops ended about 22 minutes in, and the
  check ran on for 108 s while the last startup, drift and current runs, started in the order of
  the rows, finished on the other cores. The model fault's five trim searches still took three
  rounds (108 to 136 s each). The same codes and calibrated errors came out as in the run of
  7cd1f2d, and the model errors within 0.01 %. The 30-minute aim is missed by 13 s. The
  clean-clone run of 65e8ef8 (one more check in the jitter bench, no other change) took 27 min
  30 s, 1299 s for the check and 345 s for the faults, with a byte-equal ``values.csv``, so two
  runs of one circuit spread by 2 min 43 s with the load of the machine.

* **Model at ss_cold (fixed by the headroom redesign).** The trim search's check deck at ss_cold runs TRIM 0, 128,
  255 and the code found at 2.1 V and -40 C, each from EN to 22 us and measured over 14 to 22 us
  (clean-clone run of 3967271, extracted core). The transistors give 0.8787, 1.6952 and
  7.2330 MHz at TRIM 0, 128 and 255, and 2.2001 MHz at the code found (TRIM 164). The model fitted on
  TRIM 16, 64, 112, 176 and 240 gives 0.8800, 1.6913 and 7.0687 MHz there: +0.15, -0.23 and
  -2.27 %, and -0.005 % at TRIM 164. The attempts:

  - A power law of R, R_FIXED + 255 - TRIM, on TRIM 16, 80, 176 and 240 (the reference's bias
    before "Cascode bias collapsed at high codes"): 3.52 % at TRIM 255 (clean-clone run of
    ca6891c).
  - The same law with a curvature term, with other fit codes, or with separate weights for the
    upper string segments (refits of stored runs of the same netlist): 0.85 % at TRIM 128 at best,
    and 1.85 % at TRIM 255 with four codes.
  - The reference's own law (README), on the present reference: 2.27 % at TRIM 255 in the run
    above.

  The law is not what fails. Fitted on TRIM 16 to 208 alone, it meets every code from 0 to 208
  within 0.08 % at ss_cold (scratch decks of 18 codes, extracted core of 56860e5). Above TRIM 208
  the IRAIL output XMPA leaves saturation at 2.1 V (its V_SD falls to 0.14, 0.07 and 0.055 V at
  TRIM 208, 240 and 255, "IRAIL mirror out of saturation" above), IRAIL falls short of the
  reference current, the rail stops near 1.11 V, and the transistors run 1.6, 6.3 and 12.6 %
  faster than the law at TRIM 224, 240 and 255 while the reference current itself follows the
  code smoothly. The same cause shows with the supply: at ss_cold TRIM 255 moves by 14.6 % over
  VDD 2.1 to 2.5 V and TRIM 0 by 0.07 % (pull_255_pct and pull_0_pct of the trim search,
  clean-clone run of 0ab2d68). No term of the model follows the triode, so the cure is in the
  circuit ("IRAIL mirror out of saturation" above).

  The supply terms were first fitted on TRIM 16 and 240 at 2.5 V. At ss_cold TRIM 240 carries the
  triode at 2.1 V, so VDD_PAIR took up a 7.5 % shift, and the check cases at 2.5 V missed TRIM 255 by
  5.5 % and the code found (TRIM 164) by 4.9 % (same run). Refitted with TRIM 16 and 176 at 2.5 V
  on the scratch decks, the model meets TRIM 0 within 0.03 % and TRIM 112 within 0.5 % at 2.5 V, and
  TRIM 240 and 255 lie 7.5 and 14 % above it, where the transistors at 2.1 V are not in the law.
  The supply codes were then 16 and 176, and the clean-clone run of 40cfbaf gave 0.03 % at TRIM 0,
  0.24 % at TRIM 164 and 14.0 % at TRIM 255 at 2.5 V and ss_cold.

  With XMPA in saturation at every code the supply codes are back at 16 and 240. The trim search
  on the redesigned core (``signoff sim ... trimsearch --samples 0``, extracted core, scratch
  folder) gives a model error of 0.23, 0.20 and 0.12 % at tt, ss_cold and ff_hot (the largest at
  TRIM 255 each time), at most 0.22 % at the other end of VDD, and a pull of 0.11 to 0.13 % at
  TRIM 255. The temperature checks reach 1.37 % at tt and 1.24 % at ss_cold, both at TRIM 255 at
  105 C, and at most 0.30 % at the codes found; no row reads them.

  The fit uses frequency alone, so it cannot separate the pair's curvature from the ring's. Its
  inversion level at TRIM 128 is about 60 with RAIL near 0.8, while V(source2) read through the
  same pair law gives 12 at tt and the ring's own law on the measured current gives RAIL 0.43
  (scratch decks of 56860e5).

Jitter estimate
---------------

Runs are ``signoff sim signoff/siltagclock.toml jitter`` at TRIM 112 on the extracted core of
d166538, in scratch folders, unless they say otherwise. The bench times the ten edge windows of a
period from a transient, holds the ring in the state of an edge, and takes the probed stages' own
noise and that of the bias lines and the rail from .noise.

* **.noise refused under KLU.** ngspice 45 gives no wrong figures under KLU but none at all: every
  noise analysis ends with "Noise simulation is not (yet) supported with 'option KLU'" and "noise
  simulation(s) aborted". The corner header that signoff writes selects KLU, so the noise deck puts
  ``.option sparse`` after the header's include, which selects Sparse 1.3 for that deck alone
  (``option sparse`` in the control block does the same). The transient keeps KLU.
* **Poly resistors checked.** The kit's rsil and rppd (r3_cmc, OSDI) make thermal noise in
  ngspice's .noise, so none is added by hand. One resistor fed by a zero current source (scratch
  deck, res_typ) gave:

  .. list-table::
     :header-rows: 1

     * - Resistor
       - T
       - R
       - .noise at 1 MHz
       - sqrt(4kTR)
     * - rsil 0.5/50 um
       - 27 C
       - 691 ohm
       - 3.3846 nV/rtHz
       - 3.3846 nV/rtHz
     * - rppd 1/20 um
       - 27 C
       - 5208 ohm
       - 9.2916 nV/rtHz
       - 9.2916 nV/rtHz
     * - rsil, rppd at 10 uA
       - -40 and 105 C
       -
       - within 0.02 % of sqrt(4kTR)
       -

  With 10 uA through them they add the model's flicker noise, which passes the thermal level
  below about 30 Hz (rsil) and 300 Hz (rppd). In the bench's noise deck at tt the reference's
  resistors carry 5.6 % of the common noise power (per-device summary of the lines-free run, 1 kHz
  to 100 MHz, scratch copy).
* **Stretch row missed.** The estimate is 1.20 ns at tt, 1.47 ns at ss_cold and 0.96 ns at
  ff_hot against 0.5 ns. The edges give 0.42, 0.49 and 0.36 ns, and the noise common to every
  stage gives 1.13, 1.39 and 0.90 ns. With a lower limit of 100 Hz in place of 1 kHz the totals rise
  by 2 %. The per-device summary at tt puts the common noise in two places:

  - the reference's PMOS mirror, XMP1, XMP2 and the IRING output XMPR (37 %), with the pair
    XMN1 and XMN2 at 9 %;
  - the ring's own bias: XMBP (20 %), XMMN (9 %) and XMBN (8 %). XMMN and XMBP carry a fifth of
    the stage current (m = 1 against m = 5 of XMSP), so their noise reaches the rising edges
    five times larger in current, and it moves all five of them together.

  The common noise falls off only above about 1 MHz, close to 1/T, so the sinc window of the
  period passes most of it.
* **Three attempts at the common noise.** ``signoff sim --schematic`` of the jitter bench at tt
  on scratch copies of the cells (schematic core, so the start is the schematic's 1.17 ns: edges
  0.41 ns, common 1.10 ns):

  - XMMN and XMBP at m = 5, so the PMOS bias runs at the stage current (0.4 uA more): 1.04 ns,
    common 0.96 ns.
  - The same with 1 pF of cap_cmim on IRING and on BIASP to filter the bias lines: the bench
    refused the case (edge noise above the total at 15.8 MHz, since the held and free runs then
    differ by less than the capacitors change the stages' own noise), so no figure.
  - The first with the reference's mirror (XMP1, XMP2, XMPR) at 4/10 um, a lower gm/ID and so
    less noise current for the same current, XMPN and XMPW scaled with it: 0.90 ns, common
    0.80 ns.

  None is taken. The edges alone give 0.36 to 0.49 ns at the three corners (extracted), and their variance
  goes as T/I at the stage current, so the 0.5 ns goal needs several times the ring's current
  (against the 6 uA budget), besides common noise cut by an order of magnitude in power while the
  bias lines stay fast enough for trim settling. The row stays open with its best figure.
* **Rail pull settles late.** After the bench's 0.5 uA load step on RAIL at 14 us the rail rings
  for about 4 us (it dips to 0.921 V and settles at 0.931 V at tt). Measured over 15 to 18 us the
  pull read 824 ns/V, over 18 to 21 us 863 ns/V, and over 22 to 30 us 862 ns/V (scratch run to
  30 us). The bench measures from 18 us. The law T = 5 C (2 V_rail - Vtn - abs(Vtp)) / I, with C / I
  from the taps' slews at half swing in a scratch transient at tt, gives 1066 ns/V, 24 % above
  the two rail levels, so the bench uses the levels.
* **Held lines move the stage's own noise.** The 1 F capacitors that short IRING, BIASP and RAIL
  for the held runs change the probed stage's own noise by up to 5 % above 30 MHz (tt), so the
  lines-free period noise less the held one turns negative there. Above 10/T, where sinc^2 lies
  below 1e-3, the bench counts such points as zero common noise. Below 10/T a negative point
  fails.
* **Period against current.** The common part takes T inversely proportional to the stage
  currents. 10 nA into the IRING diode at 14 us (about +1.9 % of its current) shortened T by 2.19 %, of
  which 0.11 % came through the rail (scratch copy of the transient at tt), so d ln T / d ln I is
  about -1.08 and the common part may read some 8 % low.
* **Left out.** The restorer's own noise at its input crossing (its taps slew at 8 to 11 V/us) is
  not estimated. The noise deck's operating point has one stage drawing from RAIL, and its rail
  lies 9, 5 and 18 mV above the running rail at tt, ss_cold and ff_hot.
