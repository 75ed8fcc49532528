Crossed corners
===============

The locked corners pair slow transistors with low supply, cold and slow
passives, and fast transistors with high supply, heat and fast passives. We
ran each block's shortest bench once at the crossings that the supply and
temperature ranges allow, with ``make crossed`` (``benches/design.toml``
adds the corners below to the sign-off configuration), on the schematic of
commit 9025b3d. No block stopped working and every row that these benches
feed is met at every crossing, so no crossing is kept as a row of its own.
The converter as a whole was not run at these corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - slow_cold_high
     - ss
     - 1.32 V
     - -20 C
     - wcs
   * - slow_fast_passives
     - ss
     - 1.08 V
     - -20 C
     - bcs
   * - fast_slow_passives
     - ff
     - 1.32 V
     - 85 C
     - wcs
   * - slow_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - fast_cold
     - ff
     - 1.32 V
     - -20 C
     - bcs

Rows
----

The worst of each row over the six crossings. The first-OTA rows are taken at
-20 C and 85 C at every corner, and the noise at 85 C, as the specification's
rows set them.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst at the crossings
     - Where
   * - First OTA phase margin, one slice
     - >= 60 deg
     - 85.1 deg
     - fast_cold, 85 C
   * - First OTA phase margin, four slices
     - >= 60 deg
     - 73.0 deg
     - fast_cold, 85 C
   * - First OTA DC gain, one slice
     - >= 54 dB
     - 58.1 dB
     - fast_cold, 85 C
   * - First OTA DC gain, four slices
     - >= 54 dB
     - 59.4 dB
     - fast_hot_low, 85 C
   * - First integrator CM loop phase margin
     - >= 45 deg
     - 84.4 deg
     - slow_fast_passives, -20 C
   * - Second OTA phase margin
     - >= 60 deg
     - 81.8 deg
     - fast_cold
   * - Second integrator CM loop phase margin
     - >= 45 deg
     - 82.0 deg
     - slow_cold_high
   * - Bias within 1% after a 10 us supply ramp
     - <= 20 us
     - 9.74 us
     - slow_fast_passives
   * - Input-referred noise at 85 C
     - <= 40 uVrms
     - 29.8 uVrms
     - slow_fast_passives

Comparator and clock phases
---------------------------

comparator_decide and clockgen_phases feed no row. At every crossing the
comparator decided +-0.2 mV with the right sign, an exact tie gave 0 after a
preset of either sign, and the decision came well inside the window from the
strobe to the rise of phi2. The phases kept a gap at every crossing, and the
summer was frozen before the strobe. The window, gap and freeze columns come
from clockgen_phases rerun on the clock generator of commit 800180f, which
times phi2 with two RC units on the falling clock only; the other columns are
those of commit 9025b3d, whose comparator is unchanged.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset (mV)
     - Decision at 0.2 mV (ns)
     - Window (ns)
     - Regeneration (ps)
     - Smallest gap (ns)
     - Freeze to strobe (ns)
   * - fast_hot_low
     - 1.91
     - 3.82
     - 9.82
     - 184
     - 2.28
     - 0.19
   * - slow_cold_high
     - 1.77
     - 3.47
     - 14.20
     - 150
     - 3.06
     - 0.19
   * - slow_fast_passives
     - 1.61
     - 5.68
     - 14.19
     - 269
     - 4.68
     - 0.36
   * - fast_slow_passives
     - 1.95
     - 2.88
     - 11.24
     - 130
     - 1.50
     - 0.13
   * - slow_hot
     - 1.55
     - 6.27
     - 18.27
     - 301
     - 5.57
     - 0.33
   * - fast_cold
     - 2.09
     - 2.36
     - 8.22
     - 102
     - 1.29
     - 0.13
