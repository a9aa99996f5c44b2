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
2026-12-26 (04:20 to 04:33 UTC, SIGNOFF PASS) or from ``signoff sim`` of
the same tree that day. Figures of earlier designs name their own runs.

Core and trim step
------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - Core pair, MN2 over MN1
     - K = 8, 40/1.5 um units (60 um2)
     - design
   * - Gate-source difference, weak-inversion limit
     - n·UT·ln 8 = 1.25 x 25.9 mV x 2.08 = 67 mV
     - hand, n from the kit's gm/ID plateau of 31 /V
   * - Gate-source difference at MN1's inversion level
     - 58.9 mV at 27 C
     - model bench fit at tt
   * - RS
     - 10 units of rppd 1/12 um, 31.5 kOhm
     - design
   * - Core current
     - 58.9 mV / 31.5 kOhm = 1.87 uA at 27 C
     - hand, from the fit
   * - Trim step, one string unit equal to one RS unit
     - 58.9 mV / 10 = 5.9 mV at 27 C, rising as T
     - hand; 5.74 to 6.38 mV at tt and 5.71 to 6.57 mV over the four
       corners, mean 5.84 to 5.95 mV (codes bench of ``make plots``)

The step was 4.7 mV with twelve RS units. The nominal parts then needed
codes 6 (ff_hot) to 29 (ss_hot_bcs), which left no room for mismatch at
ss_hot_bcs. With ten RS units and a fixed part of 30 units the nominal
codes are 14 (tt), 22 (ss_cold), 7 (ff_hot) and 25 (ss_hot_bcs) at 27 C
and 3.3 V (trim bench), and the 30 mismatch samples need:

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed VREF at code 16, mean and sigma
     - Codes of 30 samples
     - Margin to 0 or 31
   * - tt
     - 0.9877 V, 4.5 mV
     - 12 to 15
     - 12
   * - ff_hot
     - 0.9453 V, 4.6 mV
     - 5 to 8
     - 5
   * - ss_hot_bcs
     - 1.0521 V, 4.6 mV
     - 23 to 26
     - 5

These are extracted figures from the sign-off run named at the top. The
300 samples of ``make trim-300`` at tt (2026-12-26, 04:50 to 05:06 UTC)
need codes 12 to 16, with an untrimmed sigma of 5.0 mV.
The operating-point guard's VREF window moves with the code, 5 mV for
each count below 16, inside a window 300 mV wide, so every live code
passes it.

Accuracy after trim (10 mV)
---------------------------

.. list-table::
   :header-rows: 1

   * - Contribution
     - Budget
     - Source
   * - Quantisation, half of the largest step
     - 3.3 mV
     - codes bench, 6.57 mV from code 15 to 16 at ss_hot_bcs
   * - Step error at the code 15 to 16 transition (segment 4 against segments 0 to 3, and the on-resistance of three more closed switches)
     - counted in the largest step above
     - codes bench, 6.38 mV against 5.74 mV at tt
   * - Segment mismatch elsewhere
     - 0.5 mV
     - hand
   * - OTA offset (changes the core current through channel-length modulation only)
     - 0.1 mV
     - hand, 5 mV offset over an Early voltage of 50 V
   * - Sum
     - 3.9 mV of 10 mV
     -

The trim search picks the code nearest 1.000 V, so a part lies within
half of the largest step, 3.3 mV. The 90 mismatch samples of the sign-off
run trimmed to 0.9971 to 1.0029 V, and the 300 of ``make trim-300`` to
0.9969 to 1.0032 V.

Line and drift do not enter the accuracy row, which is taken at 27 C and
3.3 V, but they do enter the application and have their own budgets.

Drift (250 ppm/C, 41 mV box over 165 K)
---------------------------------------

A part trimmed at 27 C to 1.000 V, while its flat point lies at VF, keeps
a slope of about (1.000 V - VF) / 300 K, because the trim moves only the
PTAT term. Over 165 K that leaves a box of about 0.55 times the distance
to the flat point, on top of the curvature of the flat curve.

.. list-table::
   :header-rows: 1

   * - Contribution
     - tt
     - ss_cold
     - ff_hot
     - ss_hot_bcs
     - Source
   * - Flat point (flatpoint bench)
     - 1.004 V
     - 1.059 V
     - 0.949 V
     - 1.059 V
     - extracted, ``signoff sim`` at each corner
   * - Slope left after trim, over 165 K
     - 2 mV
     - 32 mV
     - 28 mV
     - 33 mV
     - hand, 0.55 times the distance
   * - Curvature, box of the flat curve
     - 7.2 mV
     - 7.4 mV
     - 7.0 mV
     - 7.0 mV
     - flatpoint bench
   * - Core pair offset, 3 sigma, left as slope
     - 3.1 mV
     - 8.3 mV
     - 10.3 mV
     - not sampled
     - 3 sigma of 30 samples' drift (drift bench), times 165 K
   * - Sum, slope and curvature added
     - 12 mV
     - 48 mV
     - 45 mV
     -
     -
   * - Drift bench at the corner's code, worst supply
     - 8.1 mV (48.9 ppm/C)
     - 33.7 mV (204.5 ppm/C)
     - 28.0 mV (169.9 ppm/C)
     - 32.1 mV (194.8 ppm/C)
     - extracted, run named at the top

The slope and the curvature do not add in full: the box of a sloped,
bowed curve is less than the sum of the two, which is why the drift bench
reads about the slope alone at the process corners. The budget of 41 mV
is 250 ppm/C at 1.000 V over 165 K; the sum overruns it at ff_hot on
paper, and the measured spread decides.

The pair's offset is counted at every corner from the mismatch runs of
the drift bench, each sample trimmed at 27 C first:

.. list-table::
   :header-rows: 1

   * - Corner and supply
     - Samples
     - Nominal
     - Samples' drift
     - Sigma
     - Run
   * - ff_hot, 3.6 V
     - 30
     - 169.9 ppm/C
     - 139.6 to 212.9 ppm/C
     - 20.8 ppm/C
     - drift_mismatch row of the run named at the top
   * - tt, 3.3 V
     - 30
     - 48.4 ppm/C
     - 43.5 to 64.5 ppm/C
     - 6.4 ppm/C
     - ``make drift-mismatch``, 2026-12-26, 04:47 to 04:50 UTC
   * - ss_cold, 2.4 V
     - 30
     - 204.5 ppm/C
     - 163.8 to 228.1 ppm/C
     - 16.8 ppm/C
     - ``signoff sim signoff/alcren.toml drift --corner ss_cold --samples
       30 --at vdd=2.4``, 2026-12-26 05:11 to 05:14 UTC (not a sign-off
       row)

The flat point could not be raised to 1.000 V with an NMOS diode in this
kit. See the failure notes. A PMOS diode with its own n-well tied to its
source, MD of 33.6/2.8 um, puts it at 1.004 V at tt, and the flat points
of ss (1.059 V) and ff (0.949 V) lie nearly evenly on either side of
1.000 V. The flatpoint bench sweeps the output branch from 27 C out to
-40 C and to 125 C at 3.3 V and code 16, guards every point, and scales
the PTAT term until the slope from end to end is zero:

.. list-table::
   :header-rows: 1

   * - Corner
     - Flat point
     - Box of the flat curve
     - PTAT scale against code 16
   * - tt
     - 1.0040 V
     - 7.22 mV
     - 1.057
   * - ss_cold (ss MOS, wcs rppd)
     - 1.0593 V
     - 7.41 mV
     - 1.102
   * - ff_hot (ff MOS, bcs rppd)
     - 0.9488 V
     - 7.02 mV
     - 1.009
   * - ss_hot_bcs (ss MOS, bcs rppd)
     - 1.0595 V
     - 6.95 mV
     - 1.024

These are extracted figures (flatpoint bench, ``signoff sim
signoff/alcren.toml flatpoint`` at the four corners, 2026-12-26 at
04:58 UTC). The drift bench reads, at the corner's trim code, 48.4 to
48.9 ppm/C at tt, 203.3 to 204.5 ppm/C at ss_cold, 166.5 to 169.9 ppm/C
at ff_hot and 194.8 ppm/C at ss_hot_bcs over the three supplies.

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

PSRR and supply events
----------------------

D2 sits at PG's level, so it must follow VDD. Every capacitance C from D2
to a node that does not follow VDD (the Miller capacitor to NG, MN2's
gate-drain overlap to the gate RC, the drain junctions and the wiring to
VSS and SR) draws C·dVDD/dt, and only the core's imbalance can supply it.
The current error reaches VREF through the string and MD:

    dVREF = 0.354 V · C · (dVDD/dt) / (I1 · (1 - gm2,eff/gm1))

which is 0.047 mV per fF for a fall from 3.6 to 2.4 V in 10 us (0.12 V/us)
at tt. The same C sets the PSRR above the loop's bandwidth. The 0.354 V is
I1 times the string's resistance plus MD's 70 mV, so more core current
helps only if the string shrinks with it.

.. list-table::
   :header-rows: 1

   * - Design
     - C at D2, estimated
     - Predicted fall at tt
     - supply bench, tt / ss_cold
     - psrr bench at 10 kHz, worst
   * - 2 pF Miller capacitor (before)
     - 2.2 pF
     - 101 mV
     - 106.8 / 137 mV (schematic at ss_cold)
     - 24.4 dB (ss_cold)
   * - 0.25 pF Miller, 50 kOhm gate RC
     - 0.42 pF
     - 20 mV
     - 21.4 / 24.4 mV
     - 37.7 dB (ss_cold)
   * - 0.15 pF Miller, 75 kOhm gate RC, D2 over PG
     - 0.32 pF
     - 15 mV
     - 17.5 / 19.6 mV
     - 39.5 dB (ss_cold)
   * - 0.18 pF Miller, 57 kOhm gate RC, core current a fifth higher (RS of 10 units)
     - 0.35 pF
     - 13 mV (0.038 mV per fF at 1.87 uA)
     - 14.8 / 16.9 mV
     - 40.3 dB (ss_cold)
   * - 0.15 pF Miller, the same gate RC and core current
     - 0.32 pF
     - 12 mV (0.038 mV per fF at 1.87 uA)
     - 13.7 / 15.5 mV
     - 40.9 dB (ss_cold)
   * - The same with the supply filter and a 53 kOhm gate RC (final)
     - 0.32 pF
     - 12 mV
     - 13.4 / 15.2 mV
     - 40.9 dB (ss_cold)

The C column is the Miller capacitor plus about 0.1 pF inside MN2 and
MP2 and 63 to 81 fF of wiring to nodes that do not follow VDD, as read
from the extracted top. The bench figures come from ``signoff run
signoff/alcren.toml`` in the working tree on 2026-12-25 (the 0.25 pF
design at 19:33 to 19:42 UTC, the 0.15 pF design with the 75 kOhm gate
RC at 20:04 to 20:15 UTC, the 0.18 pF design at 22:06 to 22:27 UTC, the
0.15 pF design at 23:37 to 23:49 UTC) and on 2026-12-26 (the final design
at 04:20 to 04:33 UTC). The ss_cold corner reads about 15 %
more than tt, because its core current is the lowest. Raising the
core current lowers the drop in proportion only because the string's
resistance falls with it (VREF, and so the 0.354 V, stays), which is
what RS of 10 units with string units equal to RS units does.

The fall to 2.0 V of the brownout bench runs at 0.16 V/us, a third faster
than the supply event, so a trip error within 50 mV asks for about 20 %
less than the supply rows do. The 0.18 pF design tripped 48.6 mV from
2.3 V at ss_cold, and 30 mismatch samples there read 47.2 to 50.0 mV, one
of them over the limit (failure notes); the final design trips 32.6 to
43.5 mV from 2.3 V (ss_cold the largest), and 30 mismatch samples at ss_cold trip 42.6 to
44.6 mV (``signoff sim`` of the brownout bench from a scratch copy of the
configuration whose rows carry 30 samples, 04:36 to 04:50 UTC). The 1 us fall is
a stretch row, and it needs a C of about 0.04 pF, less than the devices
and wiring at D2 alone; it reads 116 to 172 mV, down from 129 to 337 mV
before the supply filter, whose corner slows the fastest part of the
fall.

Supply ripple (5 mV shift at 1 to 20 MHz)
-----------------------------------------

A 100 mVpp supply sine near the loop's crossover is rectified by MN1,
whose gate sees NG's ripple (failure notes), and the shift of VREF's mean
grows with the square of that ripple. Every block therefore runs from
VDDF behind a first-order RC, and the shift falls with the square of the
filter's attenuation. The row's worst case before the filter was
-52.9 mV at 5 MHz at ss_cold.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Budget
     - Result
   * - Series resistor RF, rppd 0.5/19.7 um
     - 10 kOhm, drop 0.12 V at 12.1 uA
     - 121.7 mV at 12 uA (filter_leaf, tt, extracted leaf)
   * - Gate capacitance CF, 3905 um2 of sg13_hv_nmos at L = 10 um
     - 17 pF at 4.4 fF/um2 (hand, from the kit's model at 2.5 V)
     -
   * - Corner
     - 0.94 MHz
     -
   * - Loss at 5 MHz
     - 14.7 dB, so 5 MHz ripple at a fifth and the shift at a
       thirtieth (1.8 mV at ss_cold)
     - 13.9 to 15.5 dB (filter_loss, four corners); shift 0.97 to
       1.39 mV (ripple bench, four corners)
   * - Drop at ss_hot_bcs and 125 C, 17.3 uA
     - 0.17 V, small enough that a fast power-up to 2.4 V starts at 125 C
     - vddmin 1.84 V at 125 C on a 1 V/ms rise; powerup live at 2.4 V and
       125 C at every corner

The stretch row of 1 mV needs a corner near 0.7 MHz, about 23 pF at the
same resistor, or 1300 um2 more gate. The resistor can't grow instead,
because a larger drop leaves the start-up cycling at 2.4 V and 125 C.

Supply current (16 uA at tt)
----------------------------

.. list-table::
   :header-rows: 1

   * - Branch
     - Budget
     - Source
   * - Core, two branches
     - 3.8 uA
     - hand, two times 1.9 uA
   * - OTA tail, MPT of three MP1 units (12/8 um)
     - 5.7 uA
     - hand, three times the 1.9 uA of MP1
   * - Output branch
     - 1.9 uA
     - hand
   * - PG floor, MDP (0.5/4 um) at a quarter of MP1
     - 0.5 uA
     - hand
   * - Start-up pull-down, held by the sense device
     - 0.2 uA
     - hand
   * - Total
     - 12.1 uA (function bench at tt, extracted: 12.12 uA)
     -

The operating-point guard of every DC, AC, noise and supply bench takes
its current window from this budget, half to twice 12.1 uA (6.05 to
24.2 uA). The live parts read 8.59 to 17.34 uA at the four corners
(function bench), 2.5 uA above the window's bottom at ss_cold and 6.8 uA
below its top at ff_hot. The dead state (no current), the relaxation
cycle of a starved OTA (2.1 to 3 uA on average) and the latch with PG at
0 V (about five times the live current) all lie outside it, and the
guard's tests hold each of them.

The supply filter (alcren_filter) carries the whole current, so its
10 kOhm drops about 0.12 V at tt and up to 0.17 V at ss_hot_bcs and
125 C, which the vddmin row sees.

Phase margin (50 degrees)
-------------------------

The budget was 60 degrees. The loop's nodes are NG (OTA output), NGF (the
MN2 gates behind the gate resistor RG1 and RG2), D2 (drain of the
degenerated MN2) and PG (the diode-connected MP1). The table is printed
by the nodes bench (``make nodes``, 2026-12-26 at 05:06 UTC) from the
devices' small-signal parameters at the operating point of the leaf
schematics, whose device names it reads; the extracted top renumbers its
devices. The capacitance of NG and of D2 includes the 0.15 pF Miller
capacitor taken to ground, and NG's leaves out the MN2 gates, which hang
behind RG. Extraction adds 62.7 fF of wiring to NG, 80.7 fF to D2 and
95.4 fF to PG (cells.spice of the sign-off run), which the table leaves
out.

.. list-table::
   :header-rows: 1

   * - Node
     - tt
     - ss_cold
     - ff_hot
     - ss_hot_bcs
   * - NG resistance, capacitance, pole
     - 7.5 MOhm, 0.25 pF, 86 kHz
     - 9.5 MOhm, 0.26 pF, 64 kHz
     - 3.2 MOhm, 0.24 pF, 211 kHz
     - 4.6 MOhm, 0.23 pF, 148 kHz
   * - NGF: RG, MN2 gate capacitance, pole
     - 53.1 kOhm, 0.53 pF, 5.6 MHz
     - 57.8 kOhm, 0.52 pF, 5.3 MHz
     - 48.8 kOhm, 0.58 pF, 5.7 MHz
     - 48.8 kOhm, 0.55 pF, 5.9 MHz
   * - D2 resistance, capacitance, pole
     - 14.1 MOhm, 0.20 pF, 56 kHz
     - 15.3 MOhm, 0.21 pF, 49 kHz
     - 12.5 MOhm, 0.19 pF, 67 kHz
     - 12.3 MOhm, 0.19 pF, 70 kHz
   * - PG resistance, capacitance, pole
     - 139 kOhm, 0.84 pF, 1.37 MHz
     - 145 kOhm, 0.81 pF, 1.35 MHz
     - 135 kOhm, 0.87 pF, 1.36 MHz
     - 140 kOhm, 0.81 pF, 1.40 MHz

Above the PG pole the mirror path through PG fades and MN2's direct path
from NG into D2, which is positive feedback, is left. The gate RC puts a
pole on that path at about 5.5 MHz, so the 0.15 pF Miller capacitor holds
the loop where 2 pF were needed without it. With the 2 pF Miller
capacitor and no gate RC the margin was 75.5 to 78.8 degrees, but every
supply event drew its current through that capacitor (PSRR and supply
events, above). The 0.18 pF capacitor gave 57.3 to 59.9 degrees; the
0.15 pF one was chosen for the brown-out trip at ss_cold with mismatch
(failure notes).

The supply filter costs margin, because the OTA's tail sources its
signal current from VDDF, whose impedance at the crossover is about
1 kOhm. With the 57 kOhm gate RC the margin fell from 55.4 to 52.1
degrees at ss_cold, and a 53 kOhm gate RC (two 0.5/52 um rppd) gives
back 1.5 degrees. A shorter one gives more but cycles at power-up at
ss_hot_bcs, 2.4 V and 125 C (failure notes). The stability bench on the
extracted top now reads 55.4 degrees at tt, 53.6 at ss_cold, 56.5 at
ff_hot and 54.5 at ss_hot_bcs, 52.9 to 54.6 degrees on 30 mismatch
samples at ss_cold (``signoff sim`` from a scratch copy of the
configuration whose rows carry 30 samples, 05:06 to 05:11 UTC), and the
crossings run reads
53.7 to 55.1 degrees. The 3.6 degrees left at ss_cold are the thinnest margin of
the loop.

Power-up (100 us)
-----------------

The budget was 20 us for the start-up kick and 30 us for the loop to
settle with its compensation. On the extracted top the powerup bench
settles within 14.21 us in all of its 16 runs (worst at ff_hot, 125 C and
2.4 V), each ending live with no cycle. The ramps bench peaks at 0.942 to
1.129 V on ramps of 1 us, 10 us and 1 ms; the stretch row of 1.1 V is
missed at 4 of its 16 points.

Crossings of the ranges
-----------------------

The corners pair ss MOS with wcs passives and ff MOS with bcs ones. The
crossings run (``make crossings``, configuration
crossings/alcren_crossings.toml, outside CI and not a sign-off; run on the
extracted top of the final design from the working tree on 2026-12-26 at
05:06 UTC, SIGNOFF PASS) runs each block's shortest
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
     - 1.050 V
     - 13.0 us
     - 53.7 deg
     - 0.064
   * - ss MOS, bcs passives, 125 C, 2.4 V
     - 1.046 V
     - 12.9 us
     - 54.5 deg
     - 0.092
   * - ff MOS, bcs passives, 125 C, 2.4 V
     - 0.940 V
     - 14.2 us
     - 55.1 deg
     - 0.063
   * - ff MOS, wcs passives, -40 C, 2.4 V
     - 0.926 V
     - 12.7 us
     - 54.1 deg
     - 0.032

Every figure meets its row. Line, PSRR, noise, drift and the trim search
were not run at the crossings.


Model parameters
----------------

The model bench fits the real-number model's parameters at each corner
from simulations of the extracted leaves on their own. At tt they confirm
the hand figures above (``signoff run signoff/alcren.toml`` named at the
top, model bench at tt, parameters.txt in its run folder).

.. list-table::
   :header-rows: 1

   * - Quantity at 27 C and 3.3 V
     - Fitted
     - Hand
   * - Gate-source difference of the core pair
     - 58.87 mV, +0.194 mV/C
     - about 60 mV
   * - One rppd unit, of RS and of the string
     - 3153 Ohm
     - RS of 31.5 kOhm, 3.15 kOhm a unit
   * - Core current
     - 58.87 mV / 31.53 kOhm = 1.867 uA
     - 1.9 uA
   * - MP3 over MP1
     - +0.16 % for each volt of extra drain voltage
     -
   * - MD's source-gate voltage
     - 723.1 mV, -0.89 mV/C, 71.6 mV for each factor e of current
     -
   * - Trim switch conductance
     - fitted over gate and source voltage, within 3.3 % at 1700 points
     - under 10 % of a unit (switch bench)
   * - Supply dependence of the core current
     - -0.46 % a volt
     -

MP3's extra drain voltage raises VREF by a fraction of a millivolt at tt
and 3.3 V, so the model carries it. The fitted model is within 0.096 mV of
the extracted top at tt and 0.343 mV at worst (ff_hot), over -40 to 125 C
at codes 16 and 21.

CI cost of each row
-------------------

The bench of each row runs once at each corner it names in
``signoff run signoff/alcren.toml``; CI runs that and the six leaf
configurations and the drawn top's (README, Sign-off). The times are
read from CI's run on a clean clone (``.ci/run`` with an empty HOME,
2026-12-26, 05:17 to 05:32 UTC, on this machine's 8 cores), from the file
times of each run folder under build/signoff/alcren/spec/ in that clone:
a run lasts from the writing of its deck to the last write of its logs,
and a bench's runs are summed. Each run is one ngspice thread and the
runs overlap on the cores, so the sum is about the processor time, and
the last column is the bench's wall time
inside the spec check. The two faults took another 54 s, and the six
leaf configurations and the drawn top's 49 s together. The ripple and
codechange benches are new with the supply stage; the ripple bench's
20 MHz run, at 1 ns steps, is most of its cost.

.. list-table::
   :header-rows: 1

   * - Bench
     - Rows
     - Runs
     - Run time, summed
     - Share
     - First start to last end
   * - trim
     - accuracy, accuracy_mismatch, untrimmed_sigma, accuracy_corners, code_margin
     - 94: four corners, 30 samples at tt, 30 at ss_hot_bcs, 30 at ff_hot
     - 2202 s
     - 38.7 %
     - 700 s
   * - drift
     - drift, drift_typical, drift_mismatch
     - 42: four corners at three supplies, 30 samples at ff_hot and 3.6 V
     - 1710 s
     - 30.1 %
     - 432 s
   * - ramps
     - ramp_peak (stretch)
     - 16
     - 390 s
     - 6.9 %
     - 68 s
   * - ripple
     - ripple_shift, ripple_shift_stretch (stretch)
     - 4
     - 380 s
     - 6.7 %
     - 101 s
   * - powerup
     - powerup
     - 16
     - 188 s
     - 3.3 %
     - 31 s
   * - vddmin
     - vdd_min
     - 8
     - 188 s
     - 3.3 %
     - 28 s
   * - switch
     - switch_ron
     - 8
     - 154 s
     - 2.7 %
     - 39 s
   * - model
     - model
     - 4
     - 104 s
     - 1.8 %
     - 27 s
   * - supply
     - supply_fall, supply_rise, supply_fall_fast (stretch)
     - 4
     - 103 s
     - 1.8 %
     - 27 s
   * - brownout
     - brownout_trip, brownout_false
     - 4
     - 69 s
     - 1.2 %
     - 20 s
   * - codechange
     - trim_settle
     - 4
     - 63 s
     - 1.1 %
     - 22 s
   * - line
     - line
     - 4
     - 50 s
     - 0.9 %
     - 20 s
   * - function
     - function_tt, function, power
     - 4
     - 28 s
     - 0.5 %
     - 8 s
   * - stability
     - stability
     - 4
     - 21 s
     - 0.4 %
     - 8 s
   * - noise
     - noise (stretch)
     - 4
     - 17 s
     - 0.3 %
     - 7 s
   * - psrr
     - psrr, psrr_10k_40, psrr_band (stretch)
     - 4
     - 16 s
     - 0.3 %
     - 12 s
   * - all benches
     - 30 rows
     - 224
     - 5685 s
     - 100 %
     - 727 s (the spec check printed 728 s)

The trim and drift benches, which carry the sampled rows (90 trim
samples and 30 drift samples at ff_hot), cost 69 % of the run. CI took
14 min 36 s in all, against an aim of 15 minutes and the specification's
30 (README).
