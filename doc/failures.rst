Design failures
===============

Each entry gives what failed, its cause and the fix that is now in the
design.

NMOS diode flat point far below 1.000 V
---------------------------------------

With an NMOS diode for MD, the flat point of the output branch was 0.80 to
0.85 V at tt for every geometry tried (20/2, 10/1, 10/0.5, 4/0.5, 20/0.5 and
40/0.45 um). Shorter channels lowered it instead of raising it, so the
kit's sg13_hv NMOS has no length term that lifts the threshold extrapolated
to 0 K. Trimming 0.84 V up to 1.000 V would leave a slope of about
0.5 mV/K, a box of about 500 ppm/C.

Fix: MD is a PMOS diode, 20/2 um, with its own n-well tied to its source
(S0) so that it has no body effect and no supply dependence. Its flat point
is 0.997 V at tt, 1.053 V at ss_cold and 0.942 V at ff_hot (flatpoint
bench).

Core current falling with temperature
-------------------------------------

With MN1 and MN2 units of 20/2 um at about 2.7 uA, MN1 sat at an inversion
coefficient near 3. The RS drop was almost constant (99 to 105 mV from -40
to 125 C) and the current fell with temperature, so the output had no
PTAT term to cancel MD. VREF was 1.61 V at code 16 and IDD 18 uA.

Fix: units of 40/1 um (40 um2 each) and RS of 38 kOhm bring MN1 to an
inversion coefficient near 0.3 at 1.5 uA. The RS drop now grows from 44 to
75 mV over the range.

Start-up kick never turned off
------------------------------

A single 0.3/50 um NMOS with its gate at VDD was meant as the weak
pull-down of the kick gate (KG). It carried 1.0 to 4.6 uA over the corners,
more than the 1/8 um sense device could source, so KG stayed at 0.8 V,
the kick kept pushing NG up, and D2 sat at the supply.

Fix: the pull-down is a stack of four 0.3/50 um devices (about 0.5 uA at
tt, 1.2 uA at ff and -40 C), and the sense device is 8/8 um, twice MP1, so
it sources 3 uA or more at every corner once the core runs.

Operating point lost at ss_cold and ff_hot
------------------------------------------

At ss_cold and ff_hot the .op failed every gmin and source step, and
ngspice silently used a transient operating point. That point was not a DC
solution: its IDD was 11.7 uA at ff_hot where the converged value is
8.4 uA. Two things caused it: an ideal current source in the tail of the
VREF load, and nodes with no DC path (the kit's rppd carries a thermal
node).

Fix: the load's tail is an NMOS mirror fed from the bench, every simulation
adds ``rshunt=1e12`` (1 TOhm to ground at each node, 4 pA at 3.6 V), and
every DC, AC and noise deck sets node hints on NG, PG and D2. Decks that run
ngspice themselves reject a log that reports a transient operating point.

Trim step too large for the guard window
----------------------------------------

With RS of seven 1/20 um units the step was 8 mV at 27 C and 10.7 mV at
125 C. Code 31 then put VREF at 0.80 V at ff_hot, outside the 0.85 to 1.15 V
window of the operating-point guard, so a healthy part failed the line
bench at code 31.

Fix: RS is twelve 1/12 um units and the string has a fixed part of 45 units
above the 31 units of the segments. The step is 4.6 mV at tt and 27 C, and
VREF stays between 0.85 and 1.10 V at every code and corner.

Capacitance at D2 alone leaves 7 degrees
----------------------------------------

The plan's first remedy, a capacitor from D2 to VSS, gave only 6 to 7
degrees of phase margin for every size from 1 to 6 pF, with a ringing at
about 4 MHz. Tian's loop gain showed a right-half-plane pole pair from the
local loop NG, MN1, PG, MP2, D2 and back to NG through the gate-drain
capacitance of MN2.

Fix: a Miller capacitor from NG to D2. A series rppd only lowered the
margin, so it has none.

Miller compensation slews into a relaxation cycle
-------------------------------------------------

With 1.5 pF of Miller capacitance alone and the OTA tail at half of MP1,
the function bench ended at 0.70 V. After the supply ramp D2 fell slowly
from the rail to 0 V while the OTA, whose tail is biased from PG and so
starved when the core current is low, could not lift NG against the Miller
capacitance. The core then turned on abruptly, D2 jumped to the rail and
the cycle repeated every 17 us.

A tail equal to MP1 cured the cycle but made the operating point fail to
converge in about a third of the DC runs, the trim search included.
Splitting the compensation into Miller capacitance and capacitance at D2
traded phase margin against the cycle: 2 pF and 1.35 pF gave 50.3 degrees
and still cycled at 125 C and 3.6 V.

Fix: a boost device (MPTB, 1/8 um) in parallel with the tail has its gate
on D2. At balance D2 equals PG, so it adds a quarter of MP1's current to
the tail. When D2 falls far below PG it turns on hard and lets the OTA lift
NG, so the cycle cannot start. The OTA now has this sixth device. With the
Miller capacitor of 2 pF alone, the margin is 72 to 73 degrees and every
power-up run settles within 16 us.

Temperature sweep stuck at its first point
------------------------------------------

A DC sweep of temperature that starts at -40 C stopped at its first point
in an unstable balance of the loop: at tt and code 16, VREF 0.80 to 0.90 V
and IDD 2.1 uA, where a lone operating point gives 0.991 V and 5.1 uA and a
transient from the stuck state reaches 0.991 V within 10 us. The flatpoint
bench takes its slope from the sweep's end points, so one run printed a
flat point of 0.884 V at tt against 0.997 V from another.

Fix: the flatpoint and curves benches sweep from 27 C out to each end, so
every point starts from the live one beside it, and guard every point
(IDD from 3 to 12 uA, VREF from 0.85 to 1.15 V) so that a stuck point fails
the run. The flat points printed after the fix are 0.997 V (tt), 1.053 V
(ss_cold) and 0.942 V (ff_hot), as in the error budget.

Switch bench void at the hardest crossing
-----------------------------------------

At ss MOS with bcs rppd, 2.4 V and 125 C the switch bench voided itself:
with PG and D2 hinted 1.15 V below VDD the operating point failed gmin and
source stepping at every code and fell back to a transient one, which the
bench's 20 mV supply step exposed. PG sits 1.27 V below VDD there. Once it
solved, code 1 gave VREF 1.151 V, outside the guard's 0.85 to 1.15 V.

Fix: the hint is 1.25 V below VDD, which solves at every corner and at the
four crossings of the crossings run, and switches 0 to 3 are measured with
switch 4 closed as well (codes 17, 18, 20 and 24). A switch's taps depend
only on MD and the segments below it, so each still sits at its own tap
voltage, and VREF stays inside the guard. The crossings run gives 0.087 of
one unit there; the corners' worst is 0.070 (ss_cold, 125 C).


Trim operating point short of the DC solution
---------------------------------------------

In a drift run of 30 mismatch samples at tt and 3.3 V (``make
drift-mismatch``), sample 19 failed the bench's own check that the 27 C
operating point lies on the temperature sweep: the point gave VREF
0.999171 V where two sweeps that agree within 1 uV gave 0.998899 V. With the
default reltol the operating point stops while the self-biased core still
drifts slowly, as the sweeps did before their options were tightened.

Fix: the trim search tries ``reltol=1e-4 gmin=1e-14`` first, with and
without ``noopiter``, before the looser sets. After the fix all 30 samples
pass, with drift from 48.3 to 76.7 ppm/C.

No operating point for one mismatch sample at ff_hot
----------------------------------------------------

Sample 20 of the trim bench at ff_hot failed every option set at its first
code: gmin and source stepping failed, and ngspice fell back to a transient
operating point that gave IDD -2.4 uA, not a DC solution. A DC sweep of the
supply from 0 V reaches the live point (VREF 0.9522 V, IDD 6.77 uA at code
16) in 10 mV steps with plain Newton steps at every point; in 100 mV steps
one swept point needed a transient operating point again.

Fix: when no option set gives an operating point, the trim search ramps the
supply from 0 V in steps of at most 10 mV and reads the last point of the
ramp, after the same log checks, and checks that the ramp starts at 0 V and
ends on the supply. The trim bench at ff_hot then trims all 30 samples,
sample 20 to code 6 at 0.9992 V.

A sixth device in the five-transistor OTA
-----------------------------------------

The boost device MPTB cured the relaxation cycle above, but it made the OTA
a six-transistor amplifier. Without it, the tail alone must let the OTA
lift NG while the Miller capacitor draws the difference of MN2 and MP2 out
of it. The power-up bench (``signoff sim signoff/alcren.toml powerup
--corner NAME``, four runs a corner at -40 and 125 C, 2.4 and 3.6 V) gave,
by tail size:

.. list-table::
   :header-rows: 1

   * - Tail
     - Result
   * - 2/8 um, half of MP1
     - cycles at -40 C at all four corners, IDD 2.0 to 2.8 uA
   * - 3/8 um
     - cycles at -40 C and 2.4 V at all four corners (period about 17 us)
   * - 4/8 um, equal to MP1
     - settles at all four corners within 14.4 us, one step from cycling
   * - 12/8 um, three MP1 units
     - settles at all four corners within 12.9 us

Fix: MPTB is gone, and the tail is three MP1 units (12/8 um). It costs
about 3 uA at tt (IDD 9.2 uA against 16 uA), and the phase margin rose to
80 to 84 degrees. At 2.4 V the tail has only 0.5 to 0.7 V across it, so it
sources 1.6 to 2.2 times MP1's current rather than three times (OTA leaf
bench), which still clears the cycle.

DC benches that depended on one corner's hints
----------------------------------------------

The DC, AC and noise benches hinted NG, PG and D2 at fixed values (0.6 V,
and 1.15 V or 1.25 V below VDD). At ss MOS with bcs passives, 2.4 V and
125 C, PG sits 1.27 V below the supply, and the line sweep that started at
2.4 V fell back to a transient operating point, so its two supply sweeps
disagreed by 3.7 mV and 4 uA at an end. A supply ramp from 0 V was tried as
the source of the hints: its first point and a point near 0.28 V or 1.67 V
needed a transient operating point at tt. Hints taken from a 100 us
power-up transient converged at tt only with the VREF load's bias nodes
hinted too, and at ss_cold, ff_hot and -40 C only with the start-up's kick
gate, the OTA's tail and mirror nodes and the core's source node hinted as
well.

Fix: each bench first powers the part up from 0 V by a transient at its
own corner, code and supply, sets every hint from the transient's end, and
solves the operating point from there. The VREF load has a 10 MOhm bleed on
its bias diode, so that its gate is never floating. The trim search does
the same before every operating point and every temperature sweep.

On the extracted top, the switch bench at tt and -40 C still fell back to a
transient operating point at codes 18 and 20, and read IDD of -13 uA there.
The hinting transient ran with the trapezoidal rule, and the internal
nodes of the kit's MOS models alternated from step to step (the supply
current between 4.7 and 10.3 uA, the OTA's mirror node by 0.6 mV), so the
hints were the last point of a numerical ringing. With Gear integration
the same deck gave IDD 7.50 uA at every code and no transient operating
point. Every hinting bench and the trim search now run their transients
with ``method=gear``.

The drift bench on the extracted top at ss_cold and 3.6 V then failed its
sweep from -40 C: no option set reached an operating point. The trim
search had left the hints of its 27 C points in place, and with non-zero
node sets ngspice seeds the first time point of a ``uic`` transient from
them, so the hinting transient at -40 C did not start from rest. It began
with 1.1 mA of supply current and the kick's gate above the supply, and
fell into a relaxation cycle that was still running at 300 us (the kick
gate swinging between 0.9 and 3.5 V, VREF 0.81 to 0.84 V, D2 3.2 to
3.65 V), so the hints were a point of that cycle. The same transient
started from rest settles at 1.0033 V within 5 us.

Fix: every hinting transient starts from rest. The trim search zeroes all
hints before the reset of each power-up, and the line, switch and curves
benches do the same inside their loops. The drift bench at ss_cold then
met at all three supplies (164.8 to 167.0 ppm/C), with no transient
operating point in its logs.

The cycle itself is a second state of the loop at ss MOS and -40 C, which
a start from rest does not reach. Supply dips on the extracted top at
ss_cold, -40 C, 3.6 V and code 25 (hand-written decks outside CI, from
the drift run's netlist) all came back to 1.0033 V: to 1.0, 1.5, 2.0 and
2.4 V for 2 us and for 20 us, and to 0 V for 2 us. A dip to 0 V for 20 us
was not judged: ngspice stopped with a time step too small at the core's
source node while the supply was off.

Fixed VREF window of the guard
------------------------------

The guard passed a point with IDD from half to twice its budget and VREF
from 0.85 to 1.15 V. A live part at code 0 at ss MOS, bcs passives and
125 C gives about 1.155 V, and code 31 at ff_hot about 0.852 V, so the
window rejected a live part at one end and nearly at the other, while the
stuck state of the cycle (VREF 0.80 to 0.90 V) could pass it.

Fix: every DC, AC and noise bench prints one guard line for each point
that it reads (code, supply, IDD, VREF, PG and D2), and the post script
fails the run unless each point has D2 within 10 mV of PG, IDD from half to
twice the 9.4 uA budget, and VREF inside 0.85 to 1.15 V moved by 5 mV for
each count below 16. The tests cover a dead, a stuck, an unbalanced and two
live logs.

Mirror devices with different fingers
-------------------------------------

The core's layout draws MP1 and MP2 each as two 2/8 um halves (ng=2),
placed ABBA, while MP3 stayed one 4/8 um finger. The narrow fingers carry
a different current at the same gate voltage, so the output branch's
current no longer equalled the core's. The flat point at tt fell from
0.994 V to 0.984 V and the drift at ff_hot and 3.6 V rose to 250.7 ppm/C
(drift bench), over the limit.

Fix: MP3 is drawn as two 2/8 um fingers too. The flat point is 0.994 V at
tt again (flatpoint bench), and the drift at ff_hot is 211 ppm/C. The
remaining 3.6 mV below the unfolded core comes from the core units' eight
5 um fingers.

Layout slips met while drawing the leaves
-----------------------------------------

Each of these failed DRC or LVS of a leaf's own configuration and is mended
in its layout script.

* Magic wrote the rppd bodies without EXTBlock (111/0), so LVS did not see
  the resistors. Each script that draws rppd adds EXTBlock after ``gds
  write`` with a short KLayout step, only where none is.
* Metal2 pads of 0.3 by 0.3 um under stacked vias were below the Metal2
  area rule (M2.d). They are 0.5 by 0.3 um now.
* A 0.30 um tap diffusion gave ThickGateOx 0.84 um wide where it did not
  merge with a device (TGO.f). Tap diffusions are 0.40 um wide.
* With one gate contact, the MOS generator shifts the channel 0.095 um off
  the cell origin. The OTA script places each device from its measured
  gate box.
* Magic's via types need the metal around them drawn, and TopMetal1 must
  extend 0.32 um past a TopVia1 (TV1.d). Each via gets its pads first, and
  the Miller capacitor's strap is 2.8 um wide.
* An HV n-tap needs 0.62 um of n-well around it (NW.e1). The taps are
  inset 0.7 um.
* The trim leaf's bench first held the switch's source at 0.95 V, above the
  real S4 (at most 0.873 V), and read 341 Ohm at ss MOS, bcs passives and
  125 C. The bench now rebuilds the string below S5, so S4 sits at its real
  voltage.

Model block sweep started cold
------------------------------

The model bench first swept the core, OTA and start-up block from -40 to
125 C in one DC analysis with no node sets. At tt the first point at
-40 C failed gmin and source stepping and fell back to a transient
operating point, which the bench rejects.

Fix: the block is powered up from rest in a transient at 25 C, the end of
that transient sets its nodes, and the sweep runs out from 25 C to each
end. Every point of the core table then passes the block's own guard (a
pair difference of 5 to 300 mV, D2 within 10 mV of PG, 1 to 40 uA).

Bench slips met while drawing the plots
---------------------------------------

* The first codes deck set its own temperature, and signoff voided its
  runs at ss_cold, ff_hot and ss_hot_bcs. The deck now takes 27 C and
  3.3 V from the run (``--at temp=27 --at vdd=3.3``), which scripts/plots.tcl
  passes.
* The curves deck searched its code at 3.3 V with the load's supply (VBUF)
  left at the corner's supply, 2.4 V at ss_cold and ss_hot_bcs. It now
  moves VBUF with VDD. The codes it picked did not change.

Supply falls pull VREF through the Miller capacitor
---------------------------------------------------

D2 sits at PG's level, so it must follow VDD. Every capacitance from D2 to
a node that does not follow VDD draws C·dVDD/dt, and only the core's
imbalance can supply it. The drop is about

    dVREF = 0.354 V · C · (dVDD/dt) / (I1 · (1 - gm2,eff/gm1))

which is 0.047 mV per fF for a fall from 3.6 to 2.4 V in 10 us. With the
2 pF Miller capacitor, MN2's overlap and the wiring (about 2.2 pF in all)
it predicts 101 mV, and the supply bench on the extracted top read
106.8 mV at tt (``signoff sim signoff/alcren.toml supply --corner tt``).
The same bench read 90.3 mV for the rise and 399 mV for the 1 us fall,
the psrr bench 26.0 dB at 10 kHz, and the brownout bench a trip 300 mV low.

The candidates below were run on the leaf netlists with hand-written decks
outside the project (the stability bench's probe and the supply bench's
events, on the schematic without wiring capacitance, 2026-12-25 between
19:00 and 20:40 UTC). A bound of 20 mV asks for about 0.4 pF in all.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Predicted fall
     - Result
   * - 1. Miller capacitor of 0.25 pF with 2 pF from D2 to VDD, which draws
       nothing while D2 follows VDD
     - 16 mV (0.33 pF)
     - 17.2 mV at tt, but 11 degrees of phase margin. Capacitance from D2
       to either rail lowers the loop's gain and the Miller path's share
       alike, so it does not help the margin.
   * - 2. Miller capacitor of 0.5 pF with the OTA tail cut to one MP1
       unit (1/2 um), to lower the OTA's gain and PG's capacitance
     - 27 mV (0.58 pF)
     - 28.7 mV and 57.5 degrees at tt, and power-up to 2.4 V stuck at
       0.73 V with IDD 17 uA.
   * - 3. Miller capacitor of 0.25 pF with an rppd of 50 kOhm in series
       with the gates of the eight MN2 units
     - 16 mV (0.33 pF)
     - 17.4 to 19.7 mV and 61 to 71 degrees, but power-up at ff_hot and
       ss_hot_bcs at 2.4 V and at ss_cold at 3.6 V ends in a relaxation
       cycle (VREF 0.49 to 0.86 V, swinging 45 to 390 mV).

Nulling resistors of 20 to 150 kOhm in series with a 0.35 pF Miller
capacitor lowered the margin (36 to 1 degrees), and shunt capacitance at NG
to VSS gave right-half-plane poles in every combination tried.

Above the PG pole (about 1.1 MHz) the mirror path through PG fades, and
MN2's direct path from NG into D2, which is positive feedback, is left. The
Miller capacitor only masks it while its current exceeds MN2's, that is
above gm2/Cc, so 2 pF was needed (14 uS over 7e6 rad/s). The gate RC of
attempt 3 puts a pole on MN2's direct path near the PG pole instead, so a
small Miller capacitor holds the loop.

The cycle of attempt 3 starts while the kick is on. NG rising pushes D2
above PG through the Miller capacitor and MN2's overlap, the OTA then pulls
NG down, and MN2, behind its gate RC, never sinks long enough to bring D2
back below PG. The sense device, twice MP1, released the kick too early.

Fix: the Miller capacitor is one 0.25 pF unit (12.9 um), an rppd of
50 kOhm (0.5/98 um) drives the MN2 gates from NG, and the sense device is
one MP1 unit (4/8 um), so the kick holds NG up until D2 has fallen below
PG. On the same decks every power-up at the four corners and both supply
ends settled, the margin was 71 to 73 degrees, the 10 us fall dropped
VREF by 17.4 to 22.3 mV (ss_cold the largest) and the rise lifted it by
16.9 to 21.3 mV. On the extracted top this still missed 20 mV at ss_cold,
so the Miller capacitor went to 0.15 pF with a 75 kOhm gate RC and D2 was
run over PG (19.6 mV at ss_cold), and then, with the higher core current
of the next note, to 0.18 pF with a 57 kOhm gate RC (16.9 mV), and last
to 0.15 pF for the brown-out trip with mismatch (15.5 mV, see the
brown-out note below). The error budget's table lists each step's
extracted figures.

Trim reach and drift used up at the extreme corners
---------------------------------------------------

With a step of 4.7 mV and 45 fixed units, the nominal parts needed codes 6
(ff_hot) to 29 (ss_hot_bcs), and mismatch samples at ss_hot_bcs needed 26
to 31, so a part 21 mV high could not reach 1.010 V. At ff_hot and 3.6 V
the flat point sat at 0.94 V, and 2 of 12 samples, each trimmed at 27 C,
drifted 262 ppm/C against 250. The candidates below ran with ``signoff
sim --schematic`` (trim and drift benches, 30 samples at ff_hot and at
ss_hot_bcs) on the leaf schematics.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Prediction
     - Result
   * - Core pair of 60/1.5 um units, RS of 10 units (step 5.7 mV, 20 %
       more current), 30 fixed units
     - codes 6 to 25, drift sigma near 15 ppm/C
     - codes 6, 14, 22 and 25 at the four corners, drift 161.7 to
       230.1 ppm/C, but the function bench latched at ss_hot_bcs (VREF
       1.962 V, IDD 77.6 uA) with PG at 0 V and NG at 1.27 V
   * - MD of 40/2, 10/2, 20/4 and 40/4 um (flatpoint bench)
     - weaker inversion raises the flat point
     - every corner moved together, so the 110 mV between ss and ff
       stayed
   * - RS back to 12 units, string unit of 1/14.4 um (1.2 RS units, a step
       of 5.6 mV), 33 fixed units, MD at 28/2.8 um, with the 60/1.5 um
       pair
     - flat points balanced between ss and ff
     - codes 5 to 9 at ff_hot and 24 to 27 at ss_hot_bcs, 0.9972 to
       1.0028 V after trim, drift 137.7 to 216.6 ppm/C
   * - The same string and MD with the 40/1 um pair kept
     - pair offset adds about 5 ppm/C of sigma
     - codes 4 to 8 from each end, 0.99763 to 1.0027 V, drift 149.5 to
       236.3 ppm/C

The larger pair added 40 fF of overlap from D2 to the MN2 gates and
2.25 times the gate area on NG, which cost 3.5 mV on a supply fall and 10
degrees of phase margin with the 0.25 pF Miller capacitor.

First fix: the string unit is 1/14.4 um with 33 fixed units, and MD is
28/2.8 um in two fingers. The core pair stays at 40/1 um units. The 20 %
higher core current is left out, because it widened the latched state of
PG at 0 V (see the slow-ramp note).

That fix left thin margins: drift with mismatch reached 236.3 ppm/C
against 250 on the schematic, and with the 0.15 pF compensation the
extracted supply fall at ss_cold read 19.6 mV against 20 mV. The PG floor
removed the latch that had kept the higher core current out, so the second
step raised the current after all, which helps the fall (the formula's I1)
and allows a longer pair.
These ran on the leaf schematics with the stability and supply benches
and the trim search at the four corners (2026-12-25, 20:20 to 21:00 UTC):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Prediction
     - Result
   * - RS of 10 units with the 60/1.5 um pair, 0.15 pF Miller capacitor
       and 75 kOhm gate RC
     - 20 % more current, fall down by a sixth
     - 42 to 44 degrees of phase margin: the larger pair's gate area on
       NG and behind the gate RC moved the MN2 path's pole down
   * - RS of 10 units with a 40/2.25 um pair
     - less gate area than 60/1.5
     - 46 to 47 degrees
   * - RS of 10 units with a 40/1.5 um pair, a 57 kOhm gate RC (two
       0.5/56 um rppd) and a Miller capacitor of 11 by 11 um (0.18 pF)
     - gate-RC pole near 5 MHz, above the PG pole
     - 57 to 60 degrees on the extracted top, codes 5 to 9 (ff_hot) and
       24 to 26 (ss_hot_bcs) for 30 samples, falls of 13.0 to 16.9 mV

Fix: the core pair is 40/1.5 um units (60 um2 each, 1.5 times the
40/1 um area, for the drift with mismatch), RS is 10 units of 1/12 um and
each string unit equals one RS unit, with 30 fixed units, so the step is
about 6 mV and the core current about 1.9 uA. MD is 33.6/2.8 um in two
fingers to put the flat points on either side of 1.000 V, the gate RC is
two 0.5/56 um rppd (57 kOhm) and the Miller capacitor one 11 by 11 um
unit, 10 by 10 um since the brown-out note below. The extracted figures are in the README's results table and the
error budget.

Latched PG on a slow supply ramp
--------------------------------

On a rising ramp of 1 V/ms the vddmin bench read 2.345 V at ss_hot_bcs and
125 C, against 2.2 V. Below about 1.6 V there is no working operating
point, so the OTA's output runs high, MN1 pulls PG to 0 V and the core
latches with every PMOS fully on: VREF followed VDD less about 0.35 V and
IDD was five times its value. With PG at 0 V the OTA's inputs lie below
its common-mode range (both pair devices in triode), so it holds NG high
and the latch lasted up to 2.33 V. Ramps down from a settled 2.4 V held the
live state to about 1.6 V, so the upper end was hysteresis, not a lack of
headroom.

These were run on the leaf netlists with hand-written decks outside the
project (1 V/ms ramps at the four corners, -40 and 125 C):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result (vdd_min at 125 C)
   * - An inverter on PG driving an NMOS on NG
     - latch gone, but the detector and the kick took turns: 2.04 to
       2.25 V
   * - A PMOS clamp from NG to VSS with its gate on PG, 1/1 to 10/1 um
     - 1.99 to 2.25 V, the largest falling into a cycle with the kick
   * - A floor on PG with a current ratio of 4, 16 or 24
     - 2.10 to 2.28 V, too weak at 4 and oscillating at 16 and 24
   * - OTA tails of 4/8 and 8/8 um
     - the latch ended at 1.7 and 2.1 V, then the core fell into a
       low-current state that had not settled by the end of the run

Fix: a floor on PG in the start-up. MDP (0.5/4 um) mirrors about a quarter
of MP1's current into FLOOR against MDN (1/1 um, gate on PG), which takes
all of it while PG is above about one NMOS threshold. When PG falls below
that, the excess flows into the diode MRD (1/2 um), and MR (8/2 um, eight
times MRD) pulls NG down in proportion, so PG never reaches the rail and
the OTA stays inside its input range. The ratio must lie between about 6
and 12. In the live state FLOOR sits at 2 to 12 mV and the floor costs
about 0.4 uA. The vddmin bench on the extracted top then read 1.472 and
1.791 V at ss_hot_bcs (``signoff sim signoff/alcren.toml vddmin --corner
ss_hot_bcs``, 20:38 UTC). The datasheet's Supply events and low supply
gives what a fast power-up that stops below the supply range still does.

The stability command's probe took the floor's MR for a second output
device of the OTA, because it also pulls NG to VSS. It now keeps only the
NMOS whose gate an input device joins to the OTA's tail.

Brown-out trip at ss_cold with mismatch
---------------------------------------

The brownout bench read 48.60 mV at ss_cold against 50 mV, with the
0.18 pF Miller capacitor (11 by 11 um). The row judges the nominal part
only; the same bench on 30 mismatch samples at ss_cold (``signoff sim
signoff/alcren.toml brownout --corner ss_cold --samples 30``, 2026-12-25
22:45 to 22:48 UTC) read 47.24 to 50.005 mV, sigma 0.70 mV, so one
sample missed the limit. PSRR at 10 kHz, the other thin row at ss_cold,
read 40.17 to 40.38 dB on 30 samples and held.

The trip error is about 2.3 times VREF's drop while VDD falls, and the
drop follows the capacitance at D2 (see the error budget's formula). The
candidates below ran on the extracted top at ss_cold (stability,
brownout and supply benches by ``signoff sim``, in scratch copies of the
tree, 22:45 to 22:52 UTC):

.. list-table::
   :header-rows: 1

   * - Miller capacitor
     - Predicted trip error
     - Brown-out trip
     - Phase margin
     - Supply fall
   * - 11 by 11 um, 0.18 pF
     - 48.6 mV (as read)
     - 48.60 mV
     - 57.35 deg
     - 16.89 mV
   * - 10.5 by 10.5 um, 16 fF less
     - 46.4 mV (4.5 % of 0.35 pF less)
     - 46.49 mV
     - 56.41 deg
     - 16.19 mV
   * - 10 by 10 um, 0.15 pF, 32 fF less
     - 44.2 mV (9 % less)
     - 44.49 mV
     - 55.43 deg
     - 15.53 mV

Fix: the Miller capacitor is 10 by 10 um (0.15 pF), which splits the
margins between the brown-out trip (about 5.5 mV, eight of the mismatch
sigma) and the phase margin (about 5.4 degrees) at ss_cold. On the final
design the same 30 samples at ss_cold read 43.24 to 45.76 mV, sigma
0.64 mV (``signoff sim``, 2026-12-25 23:38 to 23:44 UTC), and PSRR at
10 kHz read 40.78 to 40.99 dB on 30 samples there (``signoff sim``,
2026-12-26 00:18 to 00:19 UTC). The extracted
figures at every corner are in the README's results table.

Curves bench stalled at power-up
--------------------------------

With the 0.15 pF Miller capacitor, ``make plots`` (2026-12-25, 23:52 to
23:56 UTC) stopped at the curves bench: at tt its power-up transient
ended with "timestep too small" at 0.57 us on the core's SR node. That
bench still stepped VDD from 0 V to its value at the first time point,
where every other power-up bench ramps it, and the step drives the
start-up's and the core's nodes harder than any supply the part meets.
The row benches, which ramp, were not affected, and the curves bench
gates no row.

Fix: the curves bench ramps VDD and the buffer supply from 0 V in 10 us,
as the function bench does, with one parameter for the ramp's end and
the DC value. The four corners then ran in ``signoff sim`` (23:59 UTC)
and picked codes 14, 21, 6 and 24, the last three as in the stalled run.
The bench now also hints every trial code of its search from one
power-up at code 16, as the codes bench does, rather than powering up
at each trial code. The four corners' data files came out identical to
those of the ramped bench before this change, and the plot redrawn with
the 30 samples was byte for byte the same (``signoff sim`` and ``make
plots`` on 2026-12-26, 01:02 and 01:02 to 01:07 UTC).

Supply ripple rectified at NG
-----------------------------

A 100 mVpp sine on a 3.3 V supply (code 16, the bench load) moved the
mean of VREF by -0.6 mV at 1 MHz, -40.0 mV at 5 MHz and -30.5 mV at
20 MHz at tt, and by -52.9 mV at 5 MHz at ss_cold (2.45 V), while the
ripple left on VREF at 20 MHz was only 0.5 mVpp. The ripple deck
(benches/ripple.sp) gave the nodes below on the extracted top of the
design before the fix (``signoff sim signoff/alcren.toml ripple --corner
tt``, 2026-12-26, 03:18 UTC, and the same deck at ss_cold from a
scratch copy of its run folder, 03:23 UTC). Each entry is the shift of
the node's mean against the settled value before the ripple and the
node's peak-to-peak ripple, both in mV.

.. list-table::
   :header-rows: 1

   * - Node
     - tt, 5 MHz
     - tt, 20 MHz
     - ss_cold, 5 MHz
     - ss_cold, 20 MHz
   * - VREF
     - -39.95 / 10.3
     - -30.46 / 0.5
     - -52.87 / 6.8
     - -30.16 / 0.5
   * - PG
     - +33.76 / 89.5
     - +24.42 / 112.0
     - +43.57 / 99.6
     - +23.55 / 108.4
   * - D2
     - +32.21 / 44.7
     - +23.68 / 42.5
     - +41.46 / 52.2
     - +22.77 / 37.7
   * - NG
     - -14.13 / 84.8
     - -10.43 / 71.4
     - -18.71 / 84.8
     - -10.26 / 62.9
   * - NGF (MN2 gates)
     - -14.11 / 46.8
     - -10.43 / 13.0
     - -18.70 / 45.5
     - -10.26 / 10.9
   * - SR (MN2 sources)
     - -6.92 / 23.1
     - -5.29 / 6.0
     - -9.14 / 22.0
     - -5.25 / 5.1

PG follows VDD through MP1, but D2 keeps only about half of the ripple,
so the OTA sees the difference and drives NG with nearly the whole
ripple. Above a few MHz the passive coupling from NG to nodes that
follow VDD adds to it. MN1 sits in weak inversion with its gate on NG and
no degeneration, so its mean current rises with the square of NG's
ripple, while MN2 sees its gate through the gate RC and its source
through RS. The loop restores the balance of the mean currents by
lowering NG (14 mV at tt, 5 MHz), the core current falls (IDD 12.1 to
10.8 uA) and VREF with it. The worst band is near 5 MHz, just below the
loop's crossover (6.6 MHz at ss_cold).

The candidates below were added by a script to the extracted netlist of
the landed top and run outside the project: the ripple deck and the
stability command on that netlist (``SIGNOFF_NETLIST`` set by hand), and
the power-up, function, supply, brown-out, vddmin, ramps, line and PSRR
benches by ``signoff sim --schematic`` on a scratch configuration that
simulates the same netlist (2026-12-26, 03:20 to 03:58 UTC). The
prediction of a filter is the shift times the square of its attenuation.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Prediction
     - Result (ss_cold unless named)
   * - cap_cmim of 0.94 pF from NG to VSS
     - NG's ripple falls three times, the shift ten times
     - the loop oscillates under a 5 MHz ripple at tt (VREF swings
       233 mVpp), as DR1 found for shunt capacitance at NG
   * - cap_cmim of 0.94 pF from D2 to VDD
     - D2 follows VDD as PG does, so the OTA sees less ripple
     - -4.0 mV at 5 MHz but -15.7 mV at 20 MHz, and the phase margin
       falls to 31 degrees
   * - rppd from NG to MN1's gate, 228 and 456 kOhm, or MN1 on NGF
     - MN1 sees the ripple that MN2 sees
     - the lead path through MN1 is lost: -8 and -84 degrees
   * - An RC from VDD to the blocks' own supply, 20 kOhm and 6.3 pF of
       cap_cmim
     - 3.2 mV at 5 MHz
     - -1.80 mV at 5 MHz and -0.12 mV at 20 MHz, but 48.4 degrees;
       with 11.5 pF, -0.62 mV and 50.9 degrees
   * - The same with the OTA tail alone on the raw supply
     - the margin returns
     - 56.5 degrees, but -10.5 mV at 5 MHz through the tail
   * - 20 kOhm, 11.4 pF of sg13_hv_nmos gate capacitance, and a lag
       network at NG (100 kOhm and 1 pF to VSS)
     - the lag network gives the margin back
     - 56.2 degrees and at most -0.64 mV at every corner, but the
       power-up at ss_hot_bcs, 2.4 V and 125 C ends in the relaxation
       cycle (IDD 2.8 uA); so does the lag network alone, and the 0.3 V
       drop of 20 kOhm raised vdd_min at 125 C to 2.0 V
   * - 10 kOhm and 17 pF of gate capacitance (39 sg13_hv_nmos of
       10/10 um)
     - 1.8 mV at 5 MHz
     - -1.40 mV at 5 MHz, -0.32 mV at 1 MHz, -0.09 mV at 20 MHz,
       52.1 degrees, every power-up live
   * - The same with the gate RC shortened from two 56 um to two 44, 48
       and 52 um rppd
     - the MN2 path's pole moves up and the margin with it
     - 56.4, 55.0 and 53.6 degrees. At ss_hot_bcs, 2.4 V and 125 C the
       44 um RC cycles at power-up and the 48 um one settles only after
       18.5 us, against 12.9 us with 52 um

The margin falls with a filter because the OTA's tail sits on the
filtered rail, whose impedance at the crossover (about 1 kOhm with
17 pF) carries the tail's signal current. A larger capacitor gives it
back only slowly (54.6 degrees with 100 pF).

Fix: a new leaf, alcren_filter, feeds every block from VDDF through an
rppd of 10 kOhm (0.5/19.7 um), with 17 pF of sg13_hv_nmos gate
capacitance (three times as dense as cap_cmim) from VDDF to VSS, a corner
near 0.94 MHz. Its drop is about 0.12 V at tt and 0.17 V at ss_hot_bcs and
125 C. The gate RC is two 0.5/52 um rppd (53 kOhm). The extracted figures
at every corner are in the README's results table.

Hinting transients stalled with the supply filter
-------------------------------------------------

With the supply filter, ``signoff run signoff/alcren.toml`` (2026-12-26,
04:20 to 04:33 UTC) left the noise stretch row unmeasured at ss_hot_bcs:
the bench's hinting transient stopped with "timestep too small" at
4.5 us on the core's SR node. The same stop met one of 30 mismatch
samples at ss_cold in each of the psrr and stability benches (a scratch
configuration with sampled rows, 04:36 to 04:50 UTC) and 2 of 30 samples
of the curves bench at tt (``make plots``, 04:41 to 04:47 UTC). These
benches power the part up only to hint an operating point, with Gear
integration at ngspice's default tolerance, and the noise bench still
stepped its supplies from rest, while every row bench that is a
transient ramps them and runs at reltol=1e-4.

Fix: every hinting bench ramps its supplies from 0 V in 10 us and keeps
their DC value for the operating point and the small-signal analyses,
and runs at reltol=1e-4. A copy of the failed curves sample passed with
either change alone. At the four corners the psrr, stability, line and
switch benches then printed the same figures as the sign-off run to the
last digit, and the noise bench the same as with the ramp alone, 0.595,
0.531, 0.698 and 0.745 uV/rtHz at tt, ss_cold, ff_hot and ss_hot_bcs
(``signoff sim``, 04:52 to 04:58 UTC). The flatpoint bench ran at the
four corners too, with no earlier figure of this design to compare.
