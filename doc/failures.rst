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
* **Drift 6.2 %.** The first cut put 58 % rsil into R at TRIM 128, so TC(R) was +1869 ppm/K and
  the drift bench gave 6.17 % (2.052 to 1.838 MHz). The section was cut to 31 units (38 %), and
  the drift bench gives 0.32 %. The reasoning is in ``doc/temperature.rst``.

Rail and ring
-------------

* **Trip points overlapped at ss_cold.** At a 0.8 V rail the stage's NMOS and PMOS trip levels
  overlapped by 0.02 V at ss_cold (``tables/delay_ss_cold.csv``), so the ring would leave the
  regime in which the rail sets the swing. The rail stack was raised to 0.88 V at tt (0.96 V at
  ss_cold), which leaves a 0.14 V margin there. This is short of the 0.2 V that the architecture
  asks for, because the IRAIL mirror needs the follower gate low (``scripts/char_ring.py --corner
  ss_cold``). It stays open for the corner work.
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

Restorer
--------

* **Crowbar on slow ring edges.** A plain cross-coupled shifter fights its PMOS loads for the tens
  of ns that a ring tap spends near threshold. Each latch PMOS is now fed through a series PMOS
  gated by the same input, and the restorer draws 0.19 uA at tt (0.56 uA at ff_hot) against a
  1.2 uA budget (restorer bench in scratch, 60 ns input edges).
* **Time reversal in the Icarus shim.** In the first full sign-off run the loop bench at ss_cold
  stopped at 839 us with ``time reversal ... in Icarus Shim VPI``, after ngspice cut back a step
  by 3e-14 s past a logic event. That deck gave d_cosim ``delay=200p`` and a 50 ns print step.
  The same circuit without the delay and with a 5 ns print step had run to the end at all three
  corners, so the loop deck went back to that form. The shim cannot undo a step, so any later
  change of the deck's timing can bring the fault back.
