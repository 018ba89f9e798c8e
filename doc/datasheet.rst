siltagclock datasheet
=====================

siltagclock is a calibrated 2.2 MHz system clock for a passive UHF RFID tag on IHP SG13G2. A
beta-multiplier reference, whose resistor is an rsil section in series with an rppd string of
eight binary-weighted segments, starves a five-stage ring. The ring runs from its own NMOS
source-follower rail near 0.95 V, so the trimmed frequency holds while the harvested supply VDD
moves. A level restorer brings the clock to the logic rail VDDD. The logic block ``tagclock_cal``
finds the trim code once per session by counting CLK periods during eight 116 us CAL pulses of
the reader, with an 8-bit successive-approximation search.

Every figure below names the run that made it and whether it is extracted (the core of reference,
string and ring from its drawn layout, the rail and restorer schematic with estimated wire
loads), schematic, or model. Figures marked CI come from one ``bash .ci/run`` on a clean clone
(``signoff run`` of both configurations), listed in the README.

Block diagram
-------------

::

   VDD ──┬────────────────┬───────────────┐
         │                │               │
     ┌───┴───┐  IRAIL ┌───┴───┐  RAIL ┌───┴───┐ OUTP/OUTN ┌──────────┐
  EN─► ref   ├───────►│ rail  ├──────►│ ring  ├──────────►│ restorer ├──► CLK
     │       ├─────────────────IRING──►       │           │ (VDDD)   │
     └───┬───┘        └───────┘       └───────┘           └──────────┘
      RT │                                                     │ CLK
     ┌───┴─────┐   TRIM[7:0]   ┌──────────────┐                │
     │ rstring │◄──────────────┤ tagclock_cal │◄───────────────┘
     └───┬─────┘               │ (VDDD)       │◄── CAL, RSTN, EN
        VSS                    └──────┬───────┘──► DONE

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - VDD
     - supply
     - 2.1 to 2.5 V
     - Rectifier's limited raw rail. Feeds the reference, the rail follower and the ring's bias.
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - Logic rail. Feeds the restorer, the trim switches' gates and ``tagclock_cal``.
   * - VSS
     - ground
     -
     -
   * - EN
     - input
     - VDDD
     - High runs the oscillator. Low stops the reference and holds CLK low, and resets the search.
   * - RSTN
     - input
     - VDDD
     - Low resets the search (asynchronous assert, released on two CLK edges): TRIM = 1000_0000,
       DONE low.
   * - CAL
     - input
     - VDDD
     - Reader-timed calibration pulses, through a two-flop synchroniser.
   * - CLK
     - output
     - VDDD
     - Clock, rail to rail on VDDD, low while EN is low.
   * - TRIM[7:0]
     - output
     - VDDD
     - Trim code found by the search. A higher code gives a higher frequency.
   * - DONE
     - output
     - VDDD
     - High after the eighth decision, until RSTN.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Max
   * - VDD
     - 2.1 V
     - 2.5 V
   * - VDDD
     - 1.08 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 105 C

The corners are tt (2.3 V, 1.2 V, 27 C), ss_cold (slow MOS, high passives, 2.1 V, 1.08 V,
-40 C) and ff_hot (fast MOS, low passives, 2.5 V, 1.32 V, 105 C).

CAL timing
----------

The search needs these conditions on CAL. The logic bench (``benches/logic_tb.sv``) runs each of
them at its limit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - CAL pulse width
     - 116 us, eight pulses
   * - Low gap between pulses
     - at least 10 us
   * - First pulse after EN rises
     - at least 40 us
   * - CAL low after RSTN rises
     - at least 10 us
   * - Pulse ignored (no SAR step)
     - fewer than 32 whole CLK periods

Whole periods are counted, and a trial bit is cleared when a pulse holds at least 256 of them.
The bit is cleared for certain above 257 / 116 us = 2.2155 MHz and kept for certain below
2.2069 MHz, so the search ends on the largest code below that band. A pulse that is already
high when RSTN or EN releases the search is not measured.

Electrical characteristics
--------------------------

All figures in this table come from the CI run of commit 197759b (``bash .ci/run`` on a clean
clone; the run of 65e8ef8 wrote a byte-equal ``values.csv``) unless a row names another run. The
columns are the three corners (tt 2.3 V, 1.2 V, 27 C;
ss_cold 2.1 V, 1.08 V, -40 C, wcs passives; ff_hot 2.5 V, 1.32 V, 105 C, bcs passives). Transistor
figures are extracted (core, with its coupling capacitors) with the rail and restorer schematic.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - f at TRIM 128
     - 27 C, corner supplies (drift bench)
     - 1.896 MHz
     - 1.587 MHz
     - 2.293 MHz
     - extracted
   * - f at TRIM 0, highest over -40, 27, 105 C
     - corner process and supplies (trim bench)
     - 1.130 MHz
     - 0.965 MHz
     - 1.339 MHz
     - extracted
   * - f at TRIM 255, lowest over -40, 27, 105 C
     - corner process and supplies (trim bench)
     - 4.489 MHz
     - 3.718 MHz
     - 5.470 MHz
     - extracted
   * - f at TRIM 0 and 255 under mismatch
     - ten fixed-seed samples at tt
     - f(0) at most 1.213 MHz, f(255) at least 4.205 MHz
     -
     -
     - extracted
   * - Calibrated error from 2.2 MHz
     - TRIM found by the search on the model, transistors (trimsearch)
     - 0.22 % (TRIM 153)
     - 0.02 % (TRIM 174)
     - 0.32 % (TRIM 123)
     - extracted
   * - Calibrated error under mismatch
     - five samples at tt (trimsearch)
     - 0.05 to 0.50 %
     -
     -
     - extracted
   * - Search error from 2.2 MHz
     - model with logic, at the code found (trimsearch)
     - 0.19 %
     - 0.03 %
     - 0.31 %
     - model
   * - Code step at the code found
     - larger step to either neighbour (trimsearch); budget 0.8 %
     - 0.62 %
     - 0.76 %
     - 0.50 %
     - model
   * - Model error at TRIM 0, 128, 255
     - largest, against transistors at the corner (trimsearch); limit 0.5 %
     - 0.24 %
     - 0.20 %
     - 0.12 %
     - model
   * - Model error over supply
     - TRIM 0, 255 and the code found at the VDD points the corner is not at (trimsearch)
     - 0.23 % (TRIM 255, 2.5 V)
     - 0.22 % (TRIM 255, 2.3 V)
     - 0.12 %
     - model
   * - Model error over temperature
     - TRIM 0, 255 and the code found at the temperature ends the corner is not at (trimsearch)
     - 1.37 % (TRIM 255, 105 C; 0.19 % at the code found)
     - 1.22 % (TRIM 255, 105 C; 0.29 % at the code found)
     - 0.20 %
     - model
   * - Error after calibration, whole loop
     - transistors with the logic in ngspice (loop bench)
     - 0.40 % (TRIM 154)
     - 0.02 % (TRIM 174)
     - 0.32 % (TRIM 123)
     - extracted
   * - First trim step settling to 0.1 %
     - TRIM 128 to 192, at ff_hot 128 to 64 (loop bench); budget 5 us
     - 5.97 us
     - 5.93 us
     - 8.49 us
     - extracted
   * - Supply pull at TRIM 128
     - VDD 2.1 to 2.5 V, VDDD 1.08 to 1.32 V (pull bench)
     - 0.35 %
     - 0.45 %
     - 0.29 %
     - extracted
   * - Supply pull at TRIM 0 and 255
     - VDD 2.1 to 2.5 V at the corner's VDDD (trimsearch)
     - 0.09 %, 0.11 %
     - 0.08 %, 0.13 %
     - 0.11 %, 0.11 %
     - extracted
   * - Supply pull, plain ring on VDDD
     - same bench (pull_plain)
     - 1.79 %
     - 1.35 %
     - 1.54 %
     - schematic
   * - Drift at TRIM 128
     - -40 to 105 C, relative to 27 C (drift bench)
     - 2.03 %
     - 1.37 %
     - 2.50 %
     - extracted
   * - Start-up error
     - from 40 us after a 10 us VDD ramp (start-up bench)
     - 0.036 %
     - 0.022 %
     - 0.041 %
     - extracted
   * - Reference start-up to 5 %
     - worst of six cases: 10 us and 1 ms ramps, EN rising, an EN cycle, two brown-outs judged from VDD's return (refstart, core configuration)
     - 4.23 us
     - 4.29 us
     - 4.36 us
     - extracted
   * - Supply current, VDD and VDDD
     - at 2.2 MHz from TRIM 144 and 176 (current bench); VDDD 0.58 and 0.65 uA of it
     - 4.13 uA
     -
     -
     - extracted
   * - Supply current with EN low, VDD and VDDD
     - TRIM 128, 150 to 190 us after EN falls (current bench; ss_cold and ff_hot by signoff sim on commit 7cd1f2d)
     - 0.58 nA, 0.48 nA
     - 0.36 nA, 0.01 nA
     - 16 nA, 28 nA
     - extracted
   * - Reference saturation margin, V_DS - V_dsat
     - worst device at TRIM 0, 128, 255 and VDD 2.1, 2.5 V (margins bench); budget 100 mV
     - 286 mV (XMP2, TRIM 0)
     - 208 mV (XMPA, TRIM 255, 2.1 V)
     - 133 mV (XMN2, TRIM 255)
     - extracted
   * - Ring trip margin
     - at the rail and IRING of TRIM 0 and 128 (``scripts/char_ring.py --trip-only --codes 0 128``, commit 09cdc2e); budget 0.2 V
     - 0.317 V, 0.319 V
     - 0.208 V, 0.209 V
     - 0.435 V, 0.442 V
     - schematic
   * - CLK edges, 10 to 90 %
     - restorer output, rise and fall; not given: the oscillator benches run ``tran 5n`` and
       cross an edge in steps of up to 1.5 ns (``doc/failures.rst``, "Sign-off at 32 minutes"),
       as long as the edge times they print, so those times are set by the step, not by the
       restorer
     - not given
     - not given
     - not given
     - none
   * - Period jitter, rms (estimate)
     - .noise estimate at TRIM 112, below every calibrated code, from 1 kHz (jitter bench); stretch limit 0.5 ns, missed
     - 1.20 ns
     - 1.47 ns
     - 0.96 ns
     - extracted

The logic, ``tagclock_cal``, goes through the stock OpenROAD flow (``scripts/flow.py``, same CI
run): 148 cells and 2482 um2 of cell area, no routing or antenna violation, and worst slacks with
a 5 % derate of 4.50 ns for setup (slow corner) and 0.117 ns for hold (fast corner) at a 40 ns
clock period. The fastest CLK in that run is 7.36 MHz (TRIM 255 at -40 C, ff_hot, trim bench,
136 ns), so the period holds a margin of 3.4. Its self-checking bench reports no failure in
fourteen cases and its reset test no unknown output.

Plots
-----

Frequency against TRIM at the corners' supplies and temperatures: the trim search's transistor
runs (points, extracted) and the model fitted to them (line, model).

.. image:: plots/trim_curves.png

Frequency change from 27 C at TRIM 128 (drift bench, extracted).

.. image:: plots/drift.png

Supply pull at TRIM 128 against VDDD at VDD 2.3 V, this oscillator (extracted) beside a plain
current-starved ring biased and powered from VDDD (``cells/plain_ring.spice``, schematic). VDD
from 2.1 to 2.5 V moves this oscillator by 0.2 % and the plain ring by less than 0.001 %.

.. image:: plots/pull.png

Start-up after a 10 us VDD ramp, frequency over runs of four periods (start-up bench, extracted).

.. image:: plots/startup.png

Core layout (208 x 77 um, drawn by ``layout/core.py``).

.. image:: plots/core_layout.png

The plots are drawn by ``scripts/plots.py`` from the run folders of a CI run
(``python3 scripts/plots.py build/signoff/siltagclock/spec``). Those above come from the CI run of
commit 197759b. The layout picture is drawn by ``layout/plot.py`` from the GDS that
``layout/core.py`` writes at that commit.
