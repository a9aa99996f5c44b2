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
