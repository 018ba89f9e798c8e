Temperature design
==================

The frequency at a fixed TRIM code drifts through three terms: the reference current, the ring at
a fixed current, and the rail. The resistor's positive TC is the one knob that is set late, through
the rsil share of R at TRIM 128. We measured each term before choosing that share. Every figure
below is schematic, at tt (2.3 V, 1.2 V) unless it names another corner.

Measurements
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - TC(I0), reference with a zero-TC resistor
     - +2516 ppm/K
     - ``scripts/char_ref.py``
   * - Current exponent k (I as R^-k)
     - 1.62
     - ``scripts/char_ref.py``
   * - Ring at fixed rail (0.883 V) and fixed IRING (0.5 uA)
     - -1012 ppm/K (14.6 % over -40 to 105 C)
     - ``scripts/char_ring.py``
   * - Ring on its own rail, fixed IRING and IRAIL
     - -331 ppm/K (4.8 %)
     - ``scripts/char_ring.py``
   * - Rail voltage and TC
     - 0.883 V, -0.43 mV/K
     - ``scripts/char_ring.py``
   * - d ln f / d V_rail
     - -1.65 per V
     - ``scripts/char_ring.py``
   * - d ln f / d ln IRING, d ln f / d ln IRAIL
     - +1.02, -0.26
     - ``scripts/char_ring.py``

The lv thresholds fall with temperature, so the ring alone speeds up less than its current and the
ring at fixed current slows down as it heats (-1012 ppm/K). The one-V_GS hv rail falls by
0.43 mV/K, and because a lower rail shortens the swing, the rail takes back two thirds of that
(-331 ppm/K on its own rail). We found no hv stack with a positive TC at this rail level, so the
rail keeps its plain two-diode make-up and the resistor does the rest.

IRING and IRAIL both follow the reference, so f goes as I^0.76 rather than I^1.02 at a fixed code.
The first-order drift at a fixed code is then

    D = 0.76 (TC(I0) - k TC(R)) - 331 ppm/K

and D = 0 needs TC(R) = 1300 ppm/K. With rsil at +3100 ppm/K and rppd at +170 ppm/K, that is an
rsil share of 38 % of R at TRIM 128.

Choice and result
-----------------

* The first cut had 47 rsil units (58 % of R at TRIM 128, TC(R) +1869 ppm/K). ``signoff sim``
  of the drift bench at tt gave 6.17 % (2.052 MHz at -40 C to 1.838 MHz at 105 C).
* We cut the rsil section to 31 units of 1.36 kohm (38 %) and kept R(128) near 111 kohm, so the
  rppd LSB grew from 357 to 539 ohm (units of 2.16 kohm). ``scripts/char_ref.py`` then gives
  TC(R) +1278 ppm/K and a reference TC of +422 ppm/K at TRIM 128.
* The drift bench at tt now gives 0.32 % (1.909 to 1.916 MHz over -40 to 105 C).

R(0)/R(255) grew from 2.34 to 4.03, because TRIM 255 leaves only the rsil section. The trim range
is therefore wider than planned, and the code step is larger. At the code where ss_cold is expected
to calibrate (near 170), one LSB is about 0.75 % in f, within the 0.8 % that the search allows.
The curvature and the corner spread of the drift are still to be measured at ss_cold and ff_hot.

Ring NMOS leakage at 105 C
--------------------------

While a stage's output rises, its switching NMOS (W 2 um, L 0.5 um) is off but still conducts
from the output into the starving NMOS. A DC run of that device alone (scratch operating point,
V_GS = 0, V_DS at the rail) gives 41 nA at ff and 105 C (0.79 V) and 0.49 nA at tt and 27 C
(0.88 V). Against a pull-up of about 0.5 uA this takes up to 8 % of the rising edge's current at
the fast and hot end, so the leakage term of the drift is

    D_leak = -0.5 * I_leak(T) / I_ring

so with 41 nA against 0.5 uA the period grows by about 4 % at ff and 105 C, and at tt the term
is below 0.1 %. It is worst where IRING is smallest, with ff MOS and wcs passives (about 0.43 uA
at TRIM 128). The drift bench at that crossing is recorded in ``doc/crossings.rst``.
