Error budget
============

Alcren gives 1.000 V at VREF from the sum of two terms. A PMOS diode (MD)
carries the core current and gives a falling VSG. The rppd string above it
carries the same current and gives a rising I·R term, because the current
is the core's PTAT gate-source difference over RS and the string is a
multiple of RS. The sum is flat at one output voltage, the flat point, and
the 5-bit trim moves VREF along the PTAT term by changing the string's ratio
to RS.

Every figure below names its source. A hand calculation is marked *hand*.
A simulation names the bench and the corner; you can repeat it with
``signoff sim signoff/alcren.toml BENCH --corner CORNER``, which simulates
the top extracted from its layout. Unless a figure says otherwise, it
comes from ``signoff run signoff/alcren.toml`` in the working tree on
2026-12-25 (15:50 to 15:59 UTC) or from ``signoff sim`` of the same tree that day.

Core and trim step
------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - Core pair, MN2 over MN1
     - K = 8, 40/1 um units
     - design
   * - Gate-source difference, weak-inversion limit
     - n·UT·ln 8 = 1.25 x 25.9 mV x 2.08 = 67 mV
     - hand, n from the kit's gm/ID plateau of 31 /V
   * - Gate-source difference at MN1's inversion level (IC near 0.3)
     - 55 to 57 mV at 27 C
     - hand
   * - RS
     - 12 units of rppd 1/12 um, 38 kOhm
     - design
   * - Core current
     - 57 mV / 38 kOhm = 1.5 uA at 27 C
     - hand
   * - Trim step
     - 57 mV / 12 = 4.7 mV at 27 C, rising as T
     - hand

The reach at code 16 is -70 mV to +75 mV at 27 C, against an untrimmed
spread of about ±55 mV from process (0.9516 to 1.0561 V at code 16 over
the four corners, function bench) and ±20 mV (3 sigma) from mismatch.
The operating-point guard's VREF window moves with the code, 5 mV for
each count below 16, so that a live part at code 0 at ss MOS, bcs rppd
and 125 C (about 1.155 V) passes it.

Accuracy after trim (10 mV)
---------------------------

.. list-table::
   :header-rows: 1

   * - Contribution
     - Budget
     - Source
   * - Quantisation, half a step
     - 2.4 mV
     - hand
   * - Step error at the code 15 to 16 transition (segment 4 against segments 0 to 3)
     - 0.5 mV
     - hand, 1.5 % rppd sheet mismatch over 16 units
   * - Segment mismatch elsewhere
     - 0.5 mV
     - hand
   * - OTA offset (changes the core current through channel-length modulation only)
     - 0.1 mV
     - hand, 5 mV offset over an Early voltage of 50 V
   * - Sum
     - 3.5 mV of 10 mV
     -

Line and drift do not enter the accuracy row, which is taken at 27 C and
3.3 V, but they do enter the application and have their own budgets.

Drift (250 ppm/C, 41 mV box over 165 K)
---------------------------------------

.. list-table::
   :header-rows: 1

   * - Contribution
     - Budget
     - Source
   * - Flat point at tt within ±10 mV of 1.000 V, left as slope after trim
     - 6 mV
     - hand, 10 mV over 300 K times 165 K
   * - Process shift of the flat point (±55 mV at ss and ff), left as slope
     - 30 mV
     - hand, 55 mV over 300 K times 165 K
   * - Curvature of the flat curve
     - 8 mV
     - flatpoint bench, box of the flat combination
   * - Core pair mismatch, 3 sigma, left as slope
     - 9 mV, not counted at the process corners
     - hand
   * - Sum at ss or ff
     - 38 mV of 41 mV
     -

The drift bench on 30 mismatch samples at tt and 3.3 V, each trimmed at
27 C first (``make drift-mismatch`` on the extracted top, 2026-12-25),
gave 48.8 to 95.1 ppm/C with a sigma of 13.4 ppm/C and codes 12 to 17,
against 64.3 ppm/C without mismatch. The worst sample's box (sample 11)
is 15.7 mV where the nominal box is 10.6 mV, so the 5.1 mV it adds sits
inside the 9 mV counted for the pair.

The flat point could not be raised to 1.000 V with an NMOS diode in this
kit. See the failure notes. A PMOS diode with its own n-well tied to its
source puts it within 5 mV of 1.000 V at tt. The flatpoint bench sweeps
the output branch from 27 C out to -40 C and to 125 C at 3.3 V and code 16,
guards every point, and scales the PTAT term until the slope from end to
end is zero:

.. list-table::
   :header-rows: 1

   * - Corner
     - Flat point
     - Box of the flat curve
     - PTAT scale against code 16
   * - tt
     - 0.994 V
     - 7.95 mV
     - 0.987
   * - ss_cold (ss MOS, wcs rppd)
     - 1.049 V
     - 8.11 mV
     - 1.026
   * - ff_hot (ff MOS, bcs rppd)
     - 0.938 V
     - 7.78 mV
     - 0.944
   * - ss_hot_bcs (ss MOS, bcs rppd)
     - 1.048 V
     - 7.79 mV
     - 0.961

These are extracted figures (flatpoint bench, ``signoff sim`` at each
corner). The drift bench reads, at the corner's trim code, 62 to 65 ppm/C
at tt, 165 to 167 ppm/C at ss_cold, 206 to 211 ppm/C at ff_hot and 166 to
167 ppm/C at ss_hot_bcs over the three supplies.

Line (20 mV from 2.4 to 3.6 V)
------------------------------

.. list-table::
   :header-rows: 1

   * - Contribution
     - Budget
     - Source
   * - Output mirror MP3 against MP1, 1.2 V of VDS change over an Early voltage of about 100 V, on a PTAT term of 0.28 V
     - 3.5 mV
     - hand
   * - Core, equal VDS held by the OTA
     - 1 mV
     - hand
   * - Trim switch resistance at code 31
     - 1 mV
     - hand, five switches of 250 Ohm at 1.5 uA
   * - Sum
     - 5.5 mV of 20 mV
     -

PSRR (20 dB at 10 kHz)
----------------------

The budget was 40 dB at 10 kHz. On the extracted top the psrr bench reads
26.0 dB at tt, 24.4 dB at ss_cold, 27.5 dB at ff_hot and 27.3 dB at
ss_hot_bcs; on the schematic it read 26.3, 24.8, 27.8 and 27.6 dB. The
extracted wiring adds 94 fF to PG, against 0.9 to 1.0 pF of device
capacitance there, and costs 0.3 to 0.4 dB. The Miller capacitor couples
supply ripple on D2 into NG, which costs a few dB against compensation at
D2 alone. No capacitance from VDD to PG was needed.

Supply current (16 uA at tt)
----------------------------

.. list-table::
   :header-rows: 1

   * - Branch
     - Budget
     - Source
   * - Core, two branches
     - 3.0 uA
     - hand
   * - OTA tail, MPT of three MP1 units (12/8 um)
     - 4.4 uA
     - hand, three times the 1.5 uA of MP1 at 3.3 V
   * - Output branch
     - 1.5 uA
     - hand
   * - Start-up pull-down, held by the sense device
     - 0.5 uA
     - hand
   * - Total
     - 9.4 uA (function bench at tt, extracted: 9.30 uA)
     -

The operating-point guard of every DC, AC and noise bench uses this
9.4 uA budget and fails a run whose IDD lies outside 4.7 to 18.8 uA.

Phase margin (50 degrees)
-------------------------

The budget was 60 degrees. The loop's three nodes are NG (OTA output),
D2 (drain of the degenerated MN2) and PG (the diode-connected MP1). The
table is printed by the nodes bench (``make nodes``, 2026-12-25) from the
devices' small-signal parameters at the operating point of the leaf
schematics, whose device names it reads; the extracted top renumbers its
devices. The capacitance of NG and of D2 includes the 2 pF Miller
capacitor taken to ground. Extraction adds 147 fF of wiring to NG, 103 fF
to D2 and 94 fF to PG (cells.spice of the sign-off run), which the table
leaves out.

.. list-table::
   :header-rows: 1

   * - Node
     - tt
     - ss_cold
     - ff_hot
     - ss_hot_bcs
   * - NG resistance, capacitance, pole
     - 8.9 MOhm, 2.39 pF, 7.5 kHz
     - 11.5 MOhm, 2.57 pF, 5.4 kHz
     - 4.0 MOhm, 2.22 pF, 17.8 kHz
     - 6.0 MOhm, 2.20 pF, 12.1 kHz
   * - D2 resistance, capacitance, pole
     - 10.0 MOhm, 2.06 pF, 7.7 kHz
     - 11.0 MOhm, 2.26 pF, 6.4 kHz
     - 8.9 MOhm, 1.86 pF, 9.6 kHz
     - 9.1 MOhm, 1.86 pF, 9.4 kHz
   * - PG resistance, capacitance, pole
     - 154 kOhm, 0.95 pF, 1.08 MHz
     - 163 kOhm, 0.92 pF, 1.06 MHz
     - 150 kOhm, 0.99 pF, 1.07 MHz
     - 156 kOhm, 0.93 pF, 1.10 MHz

NG's resistance fell from 28 MOhm to 9 MOhm at tt when the tail grew to
three MP1 units, and PG's capacitance rose from 0.71 pF to 0.95 pF with
the larger tail's gate and the mirror devices' split fingers, which moves
the PG pole from 1.45 MHz to about 1.1 MHz. It still sits below the 4 MHz
of the hand estimate, because PG carries the gates of MP1, MP2, MP3, the
sense device, the tail and one input of the OTA. With the 2 pF Miller
capacitor the stability bench on the extracted top reads 78.1 degrees at
tt, 76.5 at ss_cold, 78.8 at ff_hot and 75.5 at ss_hot_bcs, with the
unity-gain frequency near 4.5 MHz at tt.

Power-up (100 us)
-----------------

The budget was 20 us for the start-up kick and 30 us for the loop to
settle with its compensation. On the extracted top the powerup bench
settles within 12.99 us in all of its 16 runs (worst at ss_cold, 125 C and
2.4 V), each ending live with no cycle.

Crossings of the ranges
-----------------------

The corners pair ss MOS with wcs passives and ff MOS with bcs ones. The
crossings run (``make crossings``, configuration
crossings/alcren_crossings.toml, outside CI and not a sign-off; run on the
extracted top on 2026-12-25, SIGNOFF PASS) runs each block's shortest
bench once where the ranges cross: the function and
powerup benches for the start-up, core and output, the stability bench for
the OTA loop and the switch bench for the trim, against the limits of the
matching rows.

.. list-table::
   :header-rows: 1

   * - Crossing
     - VREF, code 16
     - Power-up
     - Phase margin
     - Switch, of one unit
   * - ss MOS, bcs passives, -40 C, 2.4 V
     - 1.051 V
     - 11.6 us
     - 75.9 deg
     - 0.061
   * - ss MOS, bcs passives, 125 C, 2.4 V
     - 1.056 V
     - 11.8 us
     - 75.5 deg
     - 0.087
   * - ff MOS, bcs passives, 125 C, 2.4 V
     - 0.952 V
     - 11.7 us
     - 77.5 deg
     - 0.061
   * - ff MOS, wcs passives, -40 C, 2.4 V
     - 0.930 V
     - 12.5 us
     - 78.5 deg
     - 0.031

Every figure meets its row. Line, PSRR, noise, drift and the trim search
were not run at the crossings.


Model parameters
----------------

The model bench fits the real-number model's parameters at each corner
from simulations of the extracted leaves on their own. At tt they confirm
the hand figures above (``signoff run signoff/alcren.toml``, model bench
at tt, parameters.txt in its run folder).

.. list-table::
   :header-rows: 1

   * - Quantity at 27 C and 3.3 V
     - Fitted
     - Hand
   * - Gate-source difference of the core pair
     - 56.14 mV, +0.188 mV/C
     - 55 to 57 mV
   * - One rppd unit
     - 3153 Ohm, +0.015 %/C
     - RS of 38 kOhm, 3.2 kOhm a unit
   * - Core current
     - 56.14 mV / 37.84 kOhm = 1.484 uA
     - 1.5 uA
   * - MP3 over MP1
     - +0.165 % for each volt of extra drain voltage, +0.19 % at 3.3 V
     -
   * - MD's source-gate voltage
     - 716.0 mV, -0.89 mV/C, 70.1 mV for each factor e of current
     -
   * - On-resistance of the switch at S4
     - 90.6 Ohm, 2.9 % of a unit
     - under 10 % (switch bench)
   * - Supply dependence of the pair difference
     - -0.25 % a volt
     -

MP3's extra drain voltage raises VREF by about 0.7 mV at tt and 3.3 V, so
the model carries it. Without that term the model would read about
1.2 mV low at 27 C (hand, from the tt parameters). With it, the model is within 0.12 mV of the extracted top at tt and
0.45 mV at worst (ff_hot, -32 C).
