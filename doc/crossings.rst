Crossings and mismatch
======================

The locked corners pair slow MOS with cold, low supplies and wcs passives, and fast MOS with hot,
high supplies and bcs passives. The specification's ranges also allow the pairings below, so
each block's shortest bench was run once at each of them, outside CI, with ``make crossings``
(``crossings/crossings.toml``, which takes the benches and cells of the sign-off configuration).
Every figure here is from the extracted core, with its coupling capacitors kept and the
restorer with its latch keepers and latch capacitors, and the rail and the restorer on their
schematics, unless a row says schematic. The runs are ``make crossings`` and ``make mismatch`` on
the netlist of commit 0ab2d68 (the reference with its tracking cascode bias, the restorer with
its enable foot, the fixture's TRIM bits as copies of VDDD), with
trapezoidal integration, measured over 14 to 22 us (8 to 14 us for TRIM 255). The trim and drift
benches sweep temperature themselves, so one corner covers -40, 27 and 105 C. No row failed at
any crossing and every case ran through, so no block was mended and no crossing became a row of
the sign-off configuration.

Fast and hot at the low supplies
--------------------------------

Corner ``ff_bcs_hot_low``: ff MOS, bcs passives, 105 C, VDD 2.1 V, VDDD 1.08 V.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Limit
   * - trim
     - f(0) at most 1.344 MHz, f(255) at least 6.140 MHz
     - 1.7 MHz max, 2.9 MHz min
   * - drift
     - 1.98 % (2.368 MHz at -40 C to 2.292 MHz at 105 C)
     - 8 %
   * - pull
     - 0.26 %
     - 3 %
   * - startup
     - 0.041 %
     - 10 %

Passives against transistors
----------------------------

``ff_wcs`` is ff MOS with wcs passives and ``ss_bcs`` ss MOS with bcs passives, both at VDD 2.3 V
and VDDD 1.2 V. ``ff_wcs`` is also the crossing where the ring NMOS leakage is largest against
the smallest IRING (``doc/temperature.rst``).

.. list-table::
   :header-rows: 1

   * - Corner
     - f(0) max
     - f(255) min
     - Drift at TRIM 128
   * - ff_wcs
     - 0.976 MHz
     - 4.224 MHz (at 105 C)
     - 1.50 % (1.679 to 1.636 MHz)
   * - ss_bcs
     - 1.417 MHz
     - 6.753 MHz (at 105 C)
     - 0.27 % (2.430 to 2.436 MHz)

Skewed MOS at the low logic supply
----------------------------------

``sf_low`` and ``fs_low`` run the trim bench at VDD 2.1 V and VDDD 1.08 V with typical passives,
over -40, 27 and 105 C. The restorer's CLK levels and edges are the worst of the six cases. The
ring's trip margin comes from ``scripts/char_ring.py --trip-only`` at each skewed corner and
temperature (schematic ring and rail, ideal IRING and IRAIL of 0.5 uA).

.. list-table::
   :header-rows: 1

   * - Corner
     - f(0) max
     - f(255) min
     - CLK low, high (of VDDD)
     - CLK rise, fall (10 to 90 %)
   * - sf_low
     - 1.121 MHz
     - 5.181 MHz
     - 0.0 %, 100.1 %
     - 1.52 ns, 1.41 ns
   * - fs_low
     - 1.212 MHz
     - 5.330 MHz
     - 0.0 %, 100.1 %
     - 1.53 ns, 1.41 ns

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - Rail
     - Trip margin
   * - sf, -40 C
     - 0.934 V
     - 0.208 V
   * - sf, 105 C
     - 0.872 V
     - 0.366 V
   * - fs, -40 C
     - 0.883 V
     - 0.160 V
   * - fs, 105 C
     - 0.820 V
     - 0.315 V
   * - ss_cold (locked corner)
     - 0.961 V
     - 0.140 V
   * - tt (locked corner)
     - 0.884 V
     - 0.251 V
   * - ff_hot (locked corner)
     - 0.791 V
     - 0.384 V

The margin is short of the 0.2 V budget at ss_cold and at fs and -40 C (see ``signoff/pending``),
and the trim bench still meets both trim rows at fs_low and at ss_cold.

Slow and cold at the high raw supply
------------------------------------

Corner ``ss_cold_2v5``: the ss_cold corner with VDD raised to 2.5 V. The trim bench gives f(0) at
most 1.015 MHz and f(255) at least 4.415 MHz (6.170 MHz at -40 C, 4.415 MHz at 105 C), well inside
both trim rows. At -40 C, TRIM 255 runs at 6.170 MHz here against 7.233 MHz at 2.1 V (the trim
bench of the same CI run): at 2.1 V the IRAIL output XMPA leaves saturation above TRIM 208, which
is the 14.6 % pull at TRIM 255 that the trim search prints at ss_cold (``doc/failures.rst``).

Mismatch
--------

``make mismatch`` runs the drift and pull benches under ten fixed-seed mismatch samples at tt
(``crossings/mismatch.toml``). All twenty-two runs (the nominal run and ten samples of each bench)
ran through.

.. list-table::
   :header-rows: 1

   * - Bench
     - Nominal
     - Worst sample
     - Limit
   * - drift at TRIM 128
     - 0.62 %
     - 3.20 % (sample 4)
     - 8 %
   * - supply pull at TRIM 128
     - 0.32 %
     - 0.37 % (sample 10)
     - 3 %
