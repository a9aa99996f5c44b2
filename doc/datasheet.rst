Alcren datasheet
================

Alcren is a trimmed 1.000 V MOS-only voltage reference for IHP SG13G2. It
runs from 2.4 to 3.6 V over -40 to 125 C and draws about 9.3 uA. Its
layout measures 159.5 by 150.3 um (23,971 um²). Every figure below is
marked with its source: *extracted* means the top as Magic extracted it
from its drawn layout, with its wiring capacitance, simulated in ngspice
by ``signoff run signoff/alcren.toml`` in the working tree on 2026-12-25
(13:33 UTC). No figure comes from a model yet, because none exists.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Description
   * - VDD, VSS
     - supply, 2.4 to 3.6 V
   * - VREF
     - reference output, for a MOS input pair and 2 pF
   * - TRIM0 to TRIM4
     - static trim code from the VDD domain; must be 16 (10000) from
       power-up until the trimmed code is loaded

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
     - Source
   * - VREF at code 16
     - tt, 3.3 V, 27 C
     - 0.9973 V
     - 0.97 to 1.03 V
     - extracted
   * - VREF at code 16
     - tt, ss_cold, ff_hot, ss_hot_bcs
     - 0.952 to 1.056 V
     - 0.85 to 1.15 V
     - extracted
   * - Power-up settling to 1 %
     - every corner, -40 and 125 C, 2.4 and 3.6 V
     - 12.99 us at worst
     - 100 us
     - extracted
   * - Phase margin of the OTA loop
     - every corner
     - 75.5 degrees at worst
     - 50 degrees
     - extracted
   * - Supply current
     - tt, 3.3 V, 27 C
     - 9.30 uA
     - 16 uA
     - extracted
   * - Trim step
     - tt, 27 C, 3.3 V, codes 8 to 16 (trim search log)
     - 4.7 mV
     -
     - extracted
   * - VREF after trim
     - every corner at 27 C, 3.3 V
     - 0.9985 to 1.0024 V
     - 0.99 to 1.01 V
     - extracted
   * - VREF after trim
     - 30 mismatch samples at tt
     - 0.9978 to 1.0023 V
     - 0.99 to 1.01 V
     - extracted
   * - Untrimmed spread, one sigma
     - 30 mismatch samples at tt
     - 6.5 mV
     - 10 mV (stretch)
     - extracted
   * - Drift, box method
     - every corner and supply, at the corner's code
     - 62 to 211 ppm/C
     - 250 ppm/C
     - extracted
   * - Drift at tt
     - 3.3 V
     - 64 ppm/C
     - 120 ppm/C (stretch)
     - extracted
   * - Drift at tt, mismatch
     - 30 samples, each trimmed at 27 C, 3.3 V
     - 48.8 to 95.1 ppm/C, sigma 13.4 ppm/C
     - 120 ppm/C (stretch)
     - extracted, ``make drift-mismatch`` (2026-12-25)
   * - Line, 2.4 to 3.6 V
     - every corner, codes 0, 16 and 31
     - 1.39 mV at worst
     - 20 mV
     - extracted
   * - PSRR at 10 kHz
     - every corner
     - 24.4 dB at worst
     - 20 dB
     - extracted
   * - Output noise at 1 kHz, from .noise
     - every corner
     - 0.85 uV/rtHz at worst
     - 1 uV/rtHz (stretch)
     - extracted
   * - Trim switch resistance over one unit
     - every corner at -40 and 125 C
     - 0.087 at worst
     - 0.1
     - extracted

Each value comes from ``signoff run signoff/alcren.toml``, except the drift
of the mismatch samples, which comes from ``make drift-mismatch`` (a
``signoff sim`` of the drift bench, not a sign-off).

Unmet rows
----------

.. list-table::
   :header-rows: 1

   * - Row
     - Best figure
     - Why it is open
   * - Model against transistors, 3 mV
     - none
     - The real-number model is not built yet.
