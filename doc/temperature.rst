Temperature design
==================

The frequency at a fixed TRIM code drifts through three terms: the reference current, the ring at
a fixed current, and the rail. The resistor's positive TC is the one knob that is set late, through
the rsil share of R at TRIM 128. We measured each term before choosing that share. Every figure
below is schematic, at tt (2.3 V, 1.2 V) unless it names another corner.

Measurements
------------

The figures below are from the circuit as it stands, with the follower in its isolated well and
IRAIL at a quarter of a reference branch (``scripts/char_ref.py`` and ``scripts/char_ring.py`` at
commit 09cdc2e).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - TC(I0), reference with a zero-TC resistor
     - +2463 ppm/K
     - ``scripts/char_ref.py``
   * - Current exponent k (I as R^-k)
     - 1.61
     - ``scripts/char_ref.py``
   * - Ring at fixed rail (0.966 V) and fixed IRING (0.5 uA)
     - -1007 ppm/K (14.6 % over -40 to 105 C)
     - ``scripts/char_ring.py``
   * - Ring on its own rail, fixed IRING and IRAIL (0.125 uA)
     - -462 ppm/K (6.7 %)
     - ``scripts/char_ring.py``
   * - Rail voltage and TC at fixed IRAIL
     - 0.966 V, -0.377 mV/K
     - ``scripts/char_ring.py``
   * - d ln f / d V_rail
     - -1.51 per V
     - ``scripts/char_ring.py``
   * - d ln f / d ln IRING, d ln f / d ln IRAIL
     - +1.01, -0.19
     - ``scripts/char_ring.py``

The lv thresholds fall with temperature, so the ring alone speeds up less than its current and the
ring at fixed current slows down as it heats (-1007 ppm/K). The rail falls by 0.377 mV/K, and
because a lower rail shortens the swing, it takes back more than half of that (-462 ppm/K on its
own rail). We found no hv stack with a positive TC at this rail level. A stack of two
weak-inversion diodes, which moves less with the code, runs at -0.9 to -1.1 mV/K, more than the
rsil share can balance, so the stack's lower diode sits near its zero-TC point and the resistor
does the rest (``doc/failures.rst``, "Weak-inversion rail stack").

IRING and IRAIL both follow the reference, so f goes as I^0.82 rather than I^1.01 at a fixed code.
The first-order drift at a fixed code is then

    D = 0.82 (TC(I0) - k TC(R)) - 462 ppm/K

and D = 0 needs TC(R) = 1180 ppm/K. With rsil at +3100 ppm/K and rppd at +170 ppm/K, that is an
rsil share of 34 % of R at TRIM 128.

Choice and result
-----------------

* The first cut had 47 rsil units (58 % of R at TRIM 128, TC(R) +1869 ppm/K). ``signoff sim``
  of the drift bench at tt gave 6.17 % (2.052 MHz at -40 C to 1.838 MHz at 105 C).
* We cut the rsil section to 31 units of 1.36 kohm (38 %) and kept R(128) near 111 kohm, so the
  rppd LSB grew from 357 to 539 ohm. The drift bench at tt then gave 0.32 %. TRIM 255 left only
  the rsil section, so R(0)/R(255) grew to 4.03, and the top of the code range ran out of
  headroom (``doc/failures.rst``, "IRAIL mirror out of saturation").
* The string now has units of 1.77 kohm (LSB 441 ohm) and a base of six units that no switch
  bypasses, and the rsil section has 29 units. ``scripts/char_ref.py`` gives R(128) = 107.4 kohm,
  R(0)/R(255) = 3.11, an rsil share of 36.8 %, TC(R) +1244 ppm/K and a reference TC of
  +427 ppm/K at TRIM 128. The share sits above the first-order figure because the drift falls
  with temperature at ff_hot.
* The drift bench on the extracted core gives 2.03 % at tt (1.934 MHz at -40 C to 1.896 MHz at
  27 and 105 C), 1.37 % at ss_cold and 2.50 % at ff_hot (``signoff sim``, scratch folder, commit
  09cdc2e).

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
