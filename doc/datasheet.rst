siltagclock datasheet
=====================

siltagclock is a calibrated 2.2 MHz system clock for a passive UHF RFID tag on IHP SG13G2. A
beta-multiplier reference, whose resistor is an rsil section in series with an rppd string of
eight binary-weighted segments, starves a five-stage ring. The ring runs from its own NMOS
source-follower rail near 0.88 V, so the trimmed frequency holds while the harvested supply VDD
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

.. include:: datasheet_figures.rst

Plots
-----

Frequency against TRIM at the corners' supplies and temperatures: the trim search's transistor
runs (points, extracted) and the model fitted to them (line, model).

.. image:: plots/trim_curves.png

Frequency change from 27 C at TRIM 128 (drift bench, extracted).

.. image:: plots/drift.png

Supply pull at TRIM 128 against VDDD at VDD 2.3 V, this oscillator beside a plain current-starved
ring biased and powered from VDDD (``cells/plain_ring.spice``, schematic). VDD moves neither by
more than 0.05 %.

.. image:: plots/pull.png

Start-up after a 10 us VDD ramp, frequency over runs of four periods (start-up bench, extracted).

.. image:: plots/startup.png

Core layout (204 x 84 um, drawn by ``layout/core.py``).

.. image:: plots/core_layout.png

The plots are drawn by ``scripts/plots.py`` from the run folders of the CI run named in the
README (``python3 scripts/plots.py build/signoff/siltagclock/spec``).
