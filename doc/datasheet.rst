Alcren datasheet
================

Alcren is a trimmed 1.000 V voltage reference for IHP SG13G2, built from
sg13_hv MOS devices, rppd resistors and cap_cmim capacitors only. It is
meant for a microcontroller's brown-out comparator and the reference
buffer of its ADC. It runs from 2.4 to 3.6 V over -40 to 125 C, draws
about 12.1 uA and needs no external parts. A 5-bit trim code moves VREF in
steps of about 6 mV (5.7 to 6.6 mV over the four corners), so that a
trim at 27 C and 3.3 V brings every part to within ±3.3 mV of 1.000 V,
half of its largest step. The block measures 159.5 by 152.7 um (24,354 um²).

A self-biased core sets a PTAT current, which an OTA keeps independent of
the core's drain voltages. A copy of that current flows through a
diode-connected PMOS (MD) and an rppd string above it. MD's falling
voltage and the string's rising I·R term add up to a flat VREF at the top
of the string, and the trim switches bypass binary-weighted segments of
the string.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 2.4 to 3.6 V
   * - VSS
     - supply
     - ground, also the substrate guard ring around the block
   * - VREF
     - output
     - 1.000 V after trim, high impedance (see Integration)
   * - TRIM0 to TRIM4
     - input
     - static trim code from the VDD domain, low at VSS and high at VDD;
       each count lowers VREF by one step; 16 (10000) from power-up until
       the trimmed code is loaded

Electrical characteristics
--------------------------

Typical is the tt corner (3.3 V, 27 C). Minimum and maximum are taken
over the four corners of the specification: tt, ss_cold (ss, 2.4 V,
-40 C, wcs passives), ff_hot (ff, 3.6 V, 125 C, bcs passives) and
ss_hot_bcs (ss, 2.4 V, 125 C, bcs passives), and over the temperature and
supply points that each bench adds. The source column says which netlist
gave the figure: *extracted* is the top as Magic extracted it from its
drawn layout with its wiring capacitance, simulated in ngspice; *model*
is the real-number model of model/alcren.sv. The runs are:

* run S: ``signoff run signoff/alcren.toml`` in the working tree on
  2026-12-26, 04:20 to 04:33 UTC (SIGNOFF PASS),
* run N: ``signoff sim signoff/alcren.toml noise`` at the four corners on
  2026-12-26 at 04:34 UTC, after the noise bench's hinting transient was
  mended (run S left it unmeasured at ss_hot_bcs),
* run P: ``make plots`` on 2026-12-26, 05:06 to 05:11 UTC (``signoff sim``
  of the curves, line, psrr and powerup benches, and of the codes bench of
  tables/alcren_plots.toml),
* run D: ``make drift-mismatch`` on 2026-12-26, 04:47 to 04:50 UTC (``signoff
  sim`` of the drift bench at tt and 3.3 V on 30 mismatch samples),
* run T: ``make trim-300`` on 2026-12-26, 04:50 to 05:06 UTC (``signoff
  sim`` of the trim bench at tt, 27 C and 3.3 V on 300 mismatch samples).

.. list-table::
   :header-rows: 1
   :widths: 22 20 9 9 9 13 18

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - VREF, untrimmed
     - code 16, after a 10 us supply ramp
     - 0.9386 V
     - 0.9887 V
     - 1.0464 V
     - 0.85 to 1.15 V (tt: 0.97 to 1.03 V)
     - extracted, run S, function
   * - VREF after trim
     - 27 C, 3.3 V, code from the trim search
     - 0.9974 V
     - 1.0009 V
     - 1.0009 V
     - 0.99 to 1.01 V
     - extracted, run S, trim
   * - VREF after trim, mismatch
     - 30 samples at tt, 27 C, 3.3 V
     - 0.9977 V
     -
     - 1.0028 V
     - 0.99 to 1.01 V
     - extracted, run S, trim
   * - VREF after trim, mismatch
     - 300 samples at tt, 27 C, 3.3 V
     - 0.9969 V
     -
     - 1.0032 V
     - 0.99 to 1.01 V
     - extracted, run T
   * - VREF after trim, mismatch at the extreme corners
     - 30 samples each at ss_hot_bcs and ff_hot, 27 C, 3.3 V
     - 0.9971 V
     -
     - 1.0029 V
     - 0.99 to 1.01 V
     - extracted, run S, trim
   * - Trim code margin
     - the same 60 samples, codes to the nearer of 0 and 31
     - 5
     -
     -
     - at least 2
     - extracted, run S, trim
   * - Untrimmed spread, one sigma
     - 30 samples at tt, code 16 (300 samples: 5.0 mV, run T)
     -
     - 4.5 mV
     -
     - 10 mV (stretch)
     - extracted, run S, trim
   * - Trim step
     - 27 C, 3.3 V, mean over codes 0 to 31
     - 5.84 mV
     - 5.87 mV
     - 5.95 mV
     -
     - extracted, run P, codes
   * - Trim range
     - tt, 27 C, 3.3 V, code 0 and code 31
     - 0.9009 V
     -
     - 1.0829 V
     -
     - extracted, run P, codes
   * - Supply current
     - code 16, after the ramp
     - 8.59 uA
     - 12.09 uA
     - 17.34 uA
     - 16 uA at tt
     - extracted, run S, function
   * - Drift, box method
     - -40 to 125 C, at 2.4, 3.3 and 3.6 V, each corner at its trimmed code
     - 48.4 ppm/C
     - 48.4 ppm/C
     - 204.5 ppm/C
     - 250 ppm/C (tt: 120 ppm/C, stretch)
     - extracted, run S, drift
   * - Drift, mismatch
     - 30 samples at ff_hot and 3.6 V, each trimmed at 27 C
     - 139.6 ppm/C
     -
     - 212.9 ppm/C
     - 250 ppm/C
     - extracted, run S, drift
   * - Drift, mismatch
     - 30 samples at tt and 3.3 V, each trimmed
     - 43.5 ppm/C
     -
     - 64.5 ppm/C
     - 120 ppm/C (stretch)
     - extracted, run D
   * - Line, 2.4 to 3.6 V
     - codes 0, 16 and 31, peak to peak
     - 2.07 mV
     - 2.20 mV
     - 2.94 mV
     - 20 mV
     - extracted, run S, line
   * - PSRR at 10 kHz
     - code 16
     - 40.9 dB
     - 42.9 dB
     - 44.1 dB
     - at least 20 dB (own row: 40 dB)
     - extracted, run S, psrr
   * - Lowest PSRR, 1 Hz to 10 MHz
     - code 16
     - 13.6 dB
     - 14.5 dB
     - 14.5 dB
     - 20 dB (own row, stretch, missed)
     - extracted, run S, psrr
   * - Output noise at 1 kHz
     - code 16, from .noise
     - 0.53 uV/rtHz
     - 0.59 uV/rtHz
     - 0.75 uV/rtHz
     - 1 uV/rtHz (stretch)
     - extracted, run N, noise
   * - Power-up settling to ±1 %
     - from the start of a 10 us ramp, -40 and 125 C, 2.4 and 3.6 V
     - 10.08 us
     - 10.75 to 12.85 us
     - 14.21 us
     - 100 us
     - extracted, run S, powerup
   * - VREF peak at power-up
     - ramps of 1 us, 10 us and 1 ms to 2.4 and 3.6 V, -40 and 125 C
     - 0.942 V
     - 0.980 to 1.064 V
     - 1.129 V
     - 1.1 V (own row, stretch, missed)
     - extracted, run S, ramps
   * - Phase margin of the OTA loop
     - code 16
     - 53.6 deg
     - 55.4 deg
     - 56.5 deg
     - at least 50 deg
     - extracted, run S, stability
   * - Trim switch on-resistance over one string unit
     - -40 and 125 C, each switch at its own tap
     -
     -
     - 0.092
     - at most 0.1
     - extracted, run S, switch
   * - Model against the extracted top
     - codes 16 and 21, -40 to 125 C in 1 C steps
     - 0.126 mV
     - 0.126 mV
     - 0.349 mV
     - 3 mV
     - model, run S, model

Every row of the specification is met at every corner, the stretch rows
too. Stretch rows are printed and gate nothing. The project's own rows
for supply events, supply ripple, the trim load and mismatch, in the
table below, are met except four stretch rows, which print as missed and
gate nothing. Each missed stretch row stands in the open items with its
figure and cause, beside the curvature-corrected precision variant,
which is not built.

.. list-table::
   :header-rows: 1
   :widths: 22 20 9 9 9 13 18

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - VREF drop on a supply fall
     - 3.6 to 2.4 V in 10 us, and 100 us after
     - 11.9 mV
     - 13.4 mV
     - 15.2 mV
     - 20 mV
     - extracted, run S, supply
   * - VREF excursion on a supply rise
     - 2.4 to 3.6 V in 10 us, and 100 us after
     - 12.1 mV
     - 13.5 mV
     - 15.0 mV
     - 20 mV
     - extracted, run S, supply
   * - VREF drop on a fast supply fall
     - 3.6 to 2.4 V in 1 us, and 100 us after
     - 116 mV
     - 130 mV
     - 172 mV
     - 50 mV (stretch, missed)
     - extracted, run S, supply
   * - Lowest supply for VREF within 1 %
     - rising ramp of 1 V/ms, -40 and 125 C
     - 1.58 V
     - 1.69 to 1.71 V
     - 1.84 V
     - 2.2 V
     - extracted, run S, vddmin
   * - Brown-out trip error
     - ideal comparator at 2.3 V, VDD 3.6 to 2.0 V in 10 us
     - 32.6 mV
     - 39.9 mV
     - 43.5 mV
     - 50 mV
     - extracted, run S, brownout
   * - False brown-out
     - the same comparator, VDD 2.4 to 3.6 V in 10 us
     - 0 us
     - 0 us
     - 0 us
     - 0 us
     - extracted, run S, brownout
   * - Shift of VREF's mean under supply ripple
     - 100 mVpp at 1, 5 and 20 MHz, the largest
     - 0.97 mV
     - 1.18 mV
     - 1.39 mV
     - 5 mV (1 mV stretch, missed)
     - extracted, run S, ripple
   * - Settling after a trim-code change
     - 16 to 31, 31 to 0 and 0 to 16, the longest to ±1 %
     - 1.35 us
     - 1.72 us
     - 1.72 us
     - 10 us
     - extracted, run S, codechange

Integration
-----------

Cell and pins
~~~~~~~~~~~~~

The cell is ``alcren``, with the port order of its SPICE subcircuit
(spice/alcren.spice):

.. code-block:: none

   alcren VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

The block is 159.48 by 152.71 um. Every pin is a label on the block's edge
in build/gds/alcren.gds, given below at its centre in um from the block's
lower left corner (read from the GDS with KLayout's Python module):

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Position
   * - VDD
     - Metal2
     - top edge, x 150.94
   * - VSS
     - Metal1
     - bottom edge, x 79.74 (the substrate guard ring)
   * - VREF
     - Metal2
     - left edge, y 27.41
   * - TRIM0 to TRIM4
     - Metal2
     - right edge, y 22.05 to 25.25 in steps of 0.8, TRIM0 lowest

Trim code
~~~~~~~~~

The trim register must reset to 16 (10000) and hold that code from
power-up until the trimmed code is loaded, because code 0 puts VREF about
94 mV above code 16 (1.0828 V at tt) and would move the brown-out
trip point by several percent. Drive TRIM0 to TRIM4 from the VDD domain
with full levels. A set bit bypasses its segment, so a higher code gives a
lower VREF:

.. list-table::
   :header-rows: 1

   * - Bit
     - Segment
     - Weight
   * - TRIM0
     - 1 unit
     - one step
   * - TRIM1
     - 2 units
     - two steps
   * - TRIM2
     - 4 units
     - four steps
   * - TRIM3
     - 8 units
     - eight steps
   * - TRIM4
     - 16 units
     - sixteen steps

One step is one string unit of 3.15 kOhm at the core current of 1.87 uA,
5.74 to 6.38 mV at tt (run P; 5.71 to 6.57 mV over the four corners), and grows with temperature as the PTAT current
does. The trim search picks the code nearest 1.000 V at 27 C and 3.3 V,
so a trimmed part lies within half of the largest step (±3.3 mV, the
6.57 mV from code 15 to 16 at ss_hot_bcs) of 1.000 V at that point. The nominal parts need these codes, and 30
mismatch samples at each of the extreme corners stay at least 5 codes
from either end (run S, trim):

.. list-table::
   :header-rows: 1

   * - Corner
     - VREF at code 16
     - Nominal code
     - Codes of 30 samples
   * - tt
     - 0.9887 V
     - 14
     - 12 to 15 (300 samples: 12 to 16, run T)
   * - ss_cold
     - 1.0323 V at 27 C and 3.3 V
     - 22
     - not sampled
   * - ff_hot
     - 0.9464 V at 27 C and 3.3 V
     - 7
     - 5 to 8
   * - ss_hot_bcs
     - 1.0531 V at 27 C and 3.3 V
     - 25
     - 23 to 26

After a change of the trim code only the string's resistance changes,
and VREF moves to its new value with the time constant of the output
resistance and the 2 pF load. The codechange bench loads the code while
the reference runs, through an sg13_hv inverter from VDD with 2 ns edges
on each pin, from 16 to 31, 31 to 0 and 0 to 16 (run S):

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling to ±1 % (16 to 31, 31 to 0, 0 to 16)
     - Kick against the change, largest
   * - tt
     - 0.68, 1.72, 0.91 us
     - 100.5 mV (31 to 0)
   * - ss_cold
     - 0.69, 1.71, 0.92 us
     - 34.6 mV (31 to 0)
   * - ff_hot
     - 0.66, 1.55, 0.86 us
     - 126.3 mV (31 to 0)
   * - ss_hot_bcs
     - 0.62, 1.35, 0.80 us
     - 32.6 mV (31 to 0)

The settling is at most 1.72 us against the project's 10 us row, and VREF
never overshoots its new value (0.001 mV at most). The switches' gate
charge first pushes VREF the wrong way for a few hundred nanoseconds,
most when many switches open at once (31 to 0). Load the trim register
while the brown-out comparator's output is ignored, or hold its output
for 5 us after the load, so that this kick can't trip it.

VREF window over temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After trim at 27 C and 3.3 V, VREF lies within ±3.3 mV of 1.000 V at that
point and moves over -40 to 125 C by the corner's drift box (drift bench,
run S, at the corner's code and its worst supply):

.. list-table::
   :header-rows: 1

   * - Corner
     - Drift
     - Box over 165 K
     - Window of VREF
   * - tt
     - 49.0 ppm/C (2.4 V)
     - 8.1 mV
     - 0.988 to 1.012 V
   * - ss_cold
     - 204.7 ppm/C (2.4 V)
     - 33.8 mV
     - 0.962 to 1.038 V
   * - ff_hot
     - 170.0 ppm/C (3.6 V)
     - 28.0 mV
     - 0.968 to 1.032 V
   * - ss_hot_bcs
     - 195.3 ppm/C (2.4 V)
     - 32.2 mV
     - 0.964 to 1.036 V

The window is the trim error plus the box on either side, so it bounds
VREF without assuming where the box lies. Mismatch widens it: 30 samples
at ff_hot and 3.6 V drift 139.6 to 212.9 ppm/C (run S), a box of up to
35.1 mV, at ss_cold and 2.4 V 163.8 to 228.1 ppm/C, a box of up to 37.6 mV
(``signoff sim`` of the drift bench on 30 samples, 2026-12-26 05:11 to
05:14 UTC),
and at tt and 3.3 V 43.5 to 64.5 ppm/C (run D).

Load on VREF
~~~~~~~~~~~~

VREF is the top of the string, fed by a current source, so its output
resistance is that of the string and MD, about 180 kOhm at tt and code 16
(45 units of 3.15 kOhm plus MD's 71.6 mV over 1.87 uA, from the model
bench's parameters at tt in run S). Load VREF with MOS gates, such as the
input pair of the comparator and of the ADC's reference buffer, and 2 pF,
the load of every figure here: every bench loads VREF with that input pair
and a 2 pF cap_cmim (benches/vref_load.spice). With less capacitance the
power-up peak and the lowest supply rejection fail the figures given. A DC
load of 1 nA lowers VREF by about 0.18 mV, and any resistive load must go
behind a buffer.

Power-up
~~~~~~~~

The start-up kick drives the core past its balance before the sense
device releases it, so VREF can overshoot while VDD ramps. On ramps of
1 us, 10 us and 1 ms to 2.4 and 3.6 V at -40 and 125 C its peak is 0.942
to 1.129 V (run S, ramps), the largest at ss_hot_bcs, -40 C and 3.6 V; 4
of the 16 corner, temperature and supply points peak above 1.1 V, which
misses the project's stretch row. A brown-out comparator sees the supply as low
for longer during such a peak, which is the safe direction. VREF is within
±1 % of its final value at most 14.21 us after the start of a 10 us ramp
from 0 V at every corner, temperature and supply end of the powerup bench
(run S), and the specification allows 100 us. Hold off the brown-out
comparator and the ADC until then, for example for 100 us after VDD
passes 2.4 V. The power-up plot shows the waveform at tt.

At ss_hot_bcs and 2.4 V the start-up relies on the drawn coupling from D2
to MN2's gates, so the schematic netlist (spice/alcren.spice with the
xschem leaves) does not start there; simulate power-up on the extracted
netlist, as the powerup and ramps benches do.

Supply events and low supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These figures come from the supply, brownout, vddmin and ramps benches in
run S, on the extracted top at code 16 with the bench load. Each run's
settled values are taken before and after the event as the powerup bench
takes its final value, and a run whose guard fails is void.

* A fall of VDD from 3.6 to 2.4 V in 10 us lowers VREF by at most 15.2 mV
  (ss_cold; 11.9 mV at ff_hot), and a rise from 2.4 to 3.6 V in 10 us
  lifts it by at most 15.0 mV. The bench takes VREF's settled value again
  over the last 50 us of the 100 us after each event, flat within 2 mV,
  and every run passed that guard. A fall in 1 us lowers
  it by 116 to 172 mV, which misses the project's 50 mV stretch row; a
  comparator that must not trip on such a fall needs a filter of a few
  microseconds on VDD's divider.
* Supply rejection is 40.9 to 44.1 dB at 10 kHz and falls to 13.6 to
  14.5 dB at its lowest between 1 Hz and 10 MHz, at 0.5 to 0.63 MHz (run
  P), where the loop's rejection has fallen and the supply filter (corner
  near 0.94 MHz) has not yet set in. Above that the filter lifts it again,
  to about 44 dB at 6 MHz.
* An ideal comparator that divides VDD by 2.3 V over the settled VREF
  trips within 32.6 to 43.5 mV of 2.3 V while VDD falls from 3.6 to 2.0 V
  in 10 us, and does not trip while VDD rises from 2.4 to 3.6 V in 10 us.
  With mismatch, 30 samples at ss_cold trip within 42.6 to 44.6 mV
  (``signoff sim`` of the brownout bench from a scratch copy of the
  configuration whose rows carry 30 samples at ss_cold, 2026-12-26, 04:36
  to 04:50 UTC).
* On a rising ramp of 1 V/ms, VREF stays within 1 % of its settled value
  above 1.58 to 1.84 V (ss_hot_bcs at 125 C the highest), below the
  2.4 V of the supply range. Below that VREF is not regulated, and no
  bench prints its value there.
* A fast power-up that stops below 2.4 V can leave VREF cycling at the
  hot corners, below VDD/2.3, so a brown-out comparator reads that supply
  as good. VREF is specified from 2.4 V. No bench here enters this state:
  the vddmin bench rises at 1 V/ms and the brownout bench falls from a
  regulated 3.6 V.

Supply ripple
~~~~~~~~~~~~~

Every block runs from VDDF, the output of an RC low-pass inside the cell
(10 kOhm and 17 pF, a corner near 0.94 MHz), so that a microcontroller's
clock and regulator ripple reaches the loop attenuated. Without it, a
ripple of a few MHz is rectified in the core and lowers VREF's mean by up
to 53 mV (failure notes). The filter drops about 0.12 V of the supply at
tt, which is inside the vddmin row's figures above.

A 100 mVpp sine on VDD (centred at 2.45 V at a 2.4 V corner, at 3.55 V at
a 3.6 V corner, code 16, the bench load) moves the mean of VREF by the
amounts below, taken over at least 20 periods once the shift has settled.
The ripple bench judges 1, 5 and 20 MHz at the four corners (run S):
the shift is at most 1.39 mV (ss_cold, 5 MHz) against the project's 5 mV
row, and its 1 mV stretch row is missed at tt and ss_cold. The other
frequencies come from a hand-written copy of the bench's deck run on the
same extracted netlist outside CI, with the mean taken over the same
window as the bench's measure (2026-12-26, 04:41 to 04:47 UTC). The
largest shift lies near 3 MHz, between the bench's frequencies.

.. list-table::
   :header-rows: 1

   * - Ripple frequency
     - tt, 3.3 V
     - ss_cold, 2.45 V
   * - 0.3 MHz
     - -0.03 mV
     - -0.05 mV
   * - 1 MHz
     - -0.20 mV
     - -0.32 mV
   * - 2 MHz
     - -0.76 mV
     - -1.08 mV
   * - 3 MHz
     - -1.43 mV
     - -1.71 mV
   * - 5 MHz
     - -1.18 mV
     - -1.39 mV
   * - 10 MHz
     - -0.50 mV
     - -0.62 mV
   * - 20 MHz
     - -0.09 mV
     - -0.09 mV
   * - 50 MHz
     - -0.01 mV
     - -0.01 mV

The shift grows about as the square of the ripple's amplitude, so 50 mVpp
moves VREF's mean by about a quarter of these figures. A brown-out
comparator that divides VDD by 2.3 V over VREF trips 2.3 times the shift
late.

Model
-----

model/alcren.sv is a real-number SystemVerilog model of VREF. Its inputs
are ``vdd`` and ``temperature`` (real, V and C) and ``trim`` (5 bits); its
output ``vref`` is real. It computes the core current as the gate-source
difference of the core pair over RS, MD's source-gate voltage at that
current and temperature, the string's resistance for the code with each
bypassed segment in parallel with its switch, and the effect of the
supply on the core current and on MP3. Below 2.4 V it gives 0 V up to
0.8 V, then at most VDD less 0.3 V, up to the regulated value taken at
2.4 V, so a brown-out simulation has a value at every supply. Below the
1.58 to 1.84 V where the vddmin bench finds VREF regulated, it is a bound
for simulation, not a figure of the transistors (see Supply events and
low supply). Below 2.4 V it follows the transistors only on a slow rise,
as in the vddmin bench, or on a fall from a regulated state; after a fast
power-up into such a supply the transistors can cycle, which the model
does not show. An
X or Z on a trim bit, a negative supply, a supply above 3.6 V or a
temperature outside -40 to 125 C gives NaN. tables/alcren_model_corners.sv
holds a fitted parameter set for each corner (alcren_tt and so on),
generated by scripts/model_corners.tcl (``make model-corners``).

Its parameters are fitted at each corner by the model bench
(scripts/model.tcl), from simulations of the extracted leaves on their
own: the core with its OTA and start-up against temperature, the string,
MP3 against MP1, MD at and around the core current, and the five trim
switches over their gate and source voltages. The bench writes them to
parameters.txt in its run folder. The model testbench (model/alcren_tb.sv,
``make model-test``) checks round parameter sets with answers known by
hand. Against the extracted top, the fitted model is within 0.343 mV
(ff_hot; 0.096 mV at tt) at codes 16 and 21 over -40 to 125 C at every
corner (run S).

Plots
-----

.. image:: plots/vref_temperature.png

VREF against temperature at each corner's supply, each trimmed at 27 C
and 3.3 V by the curves bench's own search (the last code at or above
1.000 V), with 30 mismatch samples at tt in grey (extracted, run P,
curves). Read from the run's data files, the samples spread over 991.9
to 999.6 mV at -40 C, 1000.3 to 1005.7 mV at 27 C and 990.3 to
1001.2 mV at 125 C.

.. image:: plots/vref_supply.png

VREF against supply at tt and 27 C at codes 0, 16 and 31 (extracted,
run P, line). The bench reads 2.20, 1.92 and 1.95 mV peak to peak from
2.4 to 3.6 V.

.. image:: plots/psrr.png

Supply rejection against frequency at code 16 at the four corners
(extracted, run P, psrr). It is 40.9 to 44.1 dB at 10 kHz, falls to
13.6 to 14.5 dB at 0.5 to 0.63 MHz, and rises again towards 10 MHz,
where the supply filter attenuates the ripple.

.. image:: plots/powerup_tt.png

VREF while VDD ramps from 0 V in 10 us, code 16, at tt and the four
temperature and supply ends of the powerup bench (extracted, run P,
powerup).

.. image:: plots/vref_codes.png

VREF against trim code at 27 C and 3.3 V at the four corners (extracted,
run P, codes).

.. image:: plots/layout_top.png

The top layout (build/gds/alcren.gds, ``make layout-plot``): the core at
the top left with the start-up to its right and the gate resistor in the
band below them, the OTA and its Miller capacitor below it with the
supply filter's gate capacitor to their right and a second bank of it
right of the core, the output string along the bottom with the trim
switches at its right, all inside the substrate guard ring.
