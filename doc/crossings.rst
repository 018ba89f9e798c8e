Crossings and mismatch
======================

The locked corners pair slow MOS with cold, low supplies and wcs passives, and fast MOS with hot,
high supplies and bcs passives. The specification's ranges also allow the pairings below, so
each block's shortest bench was run once at each of them, outside CI, with ``make crossings``
(``crossings/crossings.toml``, which takes the benches and cells of the sign-off configuration).
Every figure here is from the extracted core, with its coupling capacitors kept, and the rail and
the restorer on their schematics, unless a row says schematic. The runs are ``make crossings``
and ``make mismatch`` on the netlist of commit 09cdc2e (the string with its six-unit base, the
reference with its own IRAIL branch and hv cascode bias, the follower in its isolated well), with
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
     - f(0) at most 1.343 MHz, f(255) at least 5.409 MHz
     - 1.7 MHz max, 2.9 MHz min
   * - drift
     - 2.41 % (2.345 MHz at -40 C to 2.260 MHz at 105 C)
     - 8 %
   * - pull
     - 0.29 %
     - 3 %
   * - startup
     - 0.034 %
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
     - 0.950 MHz
     - 3.639 MHz (at 105 C)
     - 2.25 % (1.620 to 1.569 MHz)
   * - ss_bcs
     - 1.376 MHz
     - 5.654 MHz (at 105 C)
     - 1.69 % (2.360 to 2.321 MHz)

Skewed MOS at the low logic supply
----------------------------------

``sf_low`` and ``fs_low`` run the trim bench at VDD 2.1 V and VDDD 1.08 V with typical passives,
over -40, 27 and 105 C. The restorer's CLK levels are the worst of the six cases; its edge times
are not given, since the trim bench's time step does not resolve them (``doc/datasheet.rst``,
Electrical characteristics). The ring's trip margin comes from ``scripts/char_ring.py
--trip-only --codes 0 128`` at each skewed corner and temperature and at the locked corners: the
whole oscillator on its schematic at TRIM 0 and 128 gives the rail and IRING, and the trip points
of a stage are taken there.

.. list-table::
   :header-rows: 1

   * - Corner
     - f(0) max
     - f(255) min
     - CLK low, high (of VDDD)
   * - sf_low
     - 1.088 MHz
     - 4.301 MHz
     - 0.0 %, 100.1 %
   * - fs_low
     - 1.183 MHz
     - 4.619 MHz
     - 0.0 %, 100.0 %

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - Rail at TRIM 0, 128
     - Trip margin at TRIM 0, 128
   * - sf, -40 C
     - 0.956 V, 1.004 V
     - 0.271 V, 0.272 V
   * - sf, 105 C
     - 0.893 V, 0.961 V
     - 0.435 V, 0.441 V
   * - fs, -40 C
     - 0.892 V, 0.939 V
     - 0.212 V, 0.212 V
   * - fs, 105 C
     - 0.825 V, 0.892 V
     - 0.372 V, 0.377 V
   * - ss_cold (locked corner)
     - 0.980 V, 1.025 V
     - 0.208 V, 0.209 V
   * - tt (locked corner)
     - 0.901 V, 0.957 V
     - 0.317 V, 0.319 V
   * - ff_hot (locked corner)
     - 0.807 V, 0.880 V
     - 0.435 V, 0.442 V

The margin meets the 0.2 V budget at every corner, temperature and code here. The locked corners'
figures come from separate runs of the same script at commit 09cdc2e.

Slow and cold at the high raw supply
------------------------------------

Corner ``ss_cold_2v5``: the ss_cold corner with VDD raised to 2.5 V. The trim bench gives f(0) at
most 0.963 MHz and f(255) at least 3.710 MHz (4.881 MHz at -40 C, 3.710 MHz at 105 C), well inside
both trim rows. At -40 C, TRIM 255 runs at 4.881 MHz here against 4.891 MHz at 2.1 V (trim bench
at ss_cold, scratch folder, same netlist), 0.2 % apart: with XMPA in saturation TRIM 255 no longer
follows VDD.

Mismatch
--------

``make mismatch`` runs the drift and pull benches under ten fixed-seed mismatch samples at tt
(``crossings/mismatch.toml``). All twenty-two runs (the nominal run and ten samples of each bench)
ran through. Under mismatch f at TRIM 128 and 27 C spreads from 1.670 to 2.038 MHz (sigma
0.112 MHz), which the calibration takes up.

.. list-table::
   :header-rows: 1

   * - Bench
     - Nominal
     - Worst sample
     - Limit
   * - drift at TRIM 128
     - 2.03 %
     - 3.35 % (sample 1)
     - 8 %
   * - supply pull at TRIM 128
     - 0.35 %
     - 0.37 % (sample 6)
     - 3 %
