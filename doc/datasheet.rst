Alcren datasheet
================

Alcren is a trimmed 1.000 V MOS-only voltage reference for IHP SG13G2. It
runs from 2.4 to 3.6 V over -40 to 125 C and draws about 6 uA. Every
figure below is marked with its source: *schematic* means the xschem leaf
netlists with estimated wire loads in ngspice. No figure comes from a model
or an extracted layout yet, because neither exists.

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
     - 0.9987 V
     - 0.97 to 1.03 V
     - schematic
   * - VREF at code 16
     - tt, ss_cold, ff_hot
     - 0.952 to 1.039 V
     - 0.85 to 1.15 V
     - schematic
   * - Power-up settling to 1 %
     - every corner, -40 and 125 C, 2.4 and 3.6 V
     - 15.9 us at worst
     - 100 us
     - schematic
   * - Phase margin of the OTA loop
     - tt, ss_cold, ff_hot
     - 71.8 degrees at worst
     - 50 degrees
     - schematic
   * - Supply current
     - tt, 3.3 V, 27 C
     - 6.13 uA
     - 16 uA
     - schematic
   * - Trim step
     - tt, 27 C
     - 4.6 mV
     -
     - schematic
   * - VREF after trim
     - tt, ss, ff at 27 C, 3.3 V
     - 0.9979 to 1.0014 V
     - 0.99 to 1.01 V
     - schematic
   * - VREF after trim
     - 30 mismatch samples at tt
     - 0.9976 to 1.0016 V
     - 0.99 to 1.01 V
     - schematic
   * - Untrimmed spread, one sigma
     - 30 mismatch samples at tt
     - 6.9 mV
     - 10 mV (stretch)
     - schematic
   * - Drift, box method
     - every corner and supply, at the corner's code
     - 48 to 188 ppm/C
     - 250 ppm/C
     - schematic
   * - Drift at tt
     - 3.3 V
     - 50 ppm/C
     - 120 ppm/C (stretch)
     - schematic
   * - Drift at tt, mismatch
     - 30 samples, each trimmed at 27 C, 3.3 V
     - 48.3 to 76.7 ppm/C, sigma 8.1 ppm/C
     - 120 ppm/C (stretch)
     - schematic, ``make drift-mismatch``
   * - Line, 2.4 to 3.6 V
     - every corner, codes 0, 16 and 31
     - 1.08 mV at worst
     - 20 mV
     - schematic
   * - PSRR at 10 kHz
     - every corner
     - 24.3 dB at worst
     - 20 dB
     - schematic
   * - Output noise at 1 kHz, from .noise
     - every corner
     - 0.80 uV/rtHz at worst
     - 1 uV/rtHz (stretch)
     - schematic
   * - Trim switch resistance over one unit
     - every corner at -40 and 125 C
     - 0.070 at worst
     - 0.1
     - schematic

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
