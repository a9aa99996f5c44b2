Design review
=============

The findings below came from reading the plan and from hand calculation,
before design work.
Each finding below names the failing case, its severity, the fix now in the
design and the run that covers it. A result names the bench and corner
that produced it, on the schematic with estimated wire loads. Findings
DR1 to DR9 come from the first review of the plan, and R2-1 to R2-3 from a
second one.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 18 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - DR1
     - A capacitor at NG alone leaves right-half-plane poles near 4 MHz.
     - High
     - The plan's D2-to-VSS remedy also failed here: 1 to 6 pF at D2 gave
       only 6 to 7 degrees. The stability bench chose the Miller remedy
       with no series resistor (a series rppd only lowered the margin):
       2 pF of cap_cmim from NG to D2. A tail boost device with its gate on
       D2 keeps the OTA from slewing into a relaxation cycle at power-up.
     - stability bench at tt, ss_cold and ff_hot; node table in the error
       budget (nodes bench)
     - 2 pF at NG alone: unstable at every corner (two right-half-plane
       poles). Chosen remedy: 73.3 degrees (tt), 71.8 (ss_cold) and 73.2
       (ff_hot).
   * - DR2
     - The flat point lies below 1.000 V, so the fast corner drifts too
       much.
     - High
     - The kit's NMOS diode gave a flat point of 0.80 to 0.85 V for every
       geometry. MD is a PMOS diode in its own n-well, which puts the flat
       point at 0.997 V at tt.
     - flatpoint bench at tt, ss_cold and ff_hot; drift bench
     - Flat point 0.997 V (tt), 1.053 V (ss_cold), 0.942 V (ff_hot).
       Drift meets 250 ppm/C at every corner and supply.
   * - DR3
     - A dead or stale operating point passes line, PSRR, noise and the
       trim search.
     - High
     - Every DC, AC and noise bench checks IDD (3 to 12 uA, half to twice
       the 6 uA budget) and VREF (0.85 to 1.15 V), and prints its figure
       only when both hold. A log showing a transient operating point voids
       the run. The trim search re-simulates its choice and exits non-zero
       on any failed point.
     - each bench's guard; tests of the trim search on garbled, missing
       and transient-op output
     - In place on every bench.
   * - DR4
     - The swapped-OTA fault can hide behind .op.
     - High
     - The function bench starts from VDD = 0 with a 10 us ramp and reads
       VREF after 200 us. The stability bench prints a failing margin when
       the low-frequency loop gain has the wrong sign.
     - fault swapped_ota_inputs against function_tt; loop-gain tests
     - The fault entry fails function_tt in ``signoff run``: with the
       inputs swapped VREF ends at 3.02 V and IDD at 113 uA at tt.
   * - DR5
     - Crossed trim bits do not show at code 16.
     - Medium
     - The model row is to compare codes 16 and 21.
     - not built yet: the model and the crossed-bit fault are pending
     - Not covered yet.
   * - DR6
     - Switch resistance judged at the easiest resistor corner and the
       wrong tap voltage.
     - Medium
     - Switches are 20/0.45 um (W/L 44). The switch bench closes one switch
       at a time with every other segment in place, on MD and the string at
       the core current.
     - switch bench at every corner and temperature end; the crossings
       run (``make crossings``, outside CI) at ss MOS, bcs rppd, 2.4 V,
       125 C
     - Worst 0.070 of one unit at the corners (ss_cold, 125 C). The
       crossings run gave 0.087 at ss MOS, bcs rppd, 2.4 V, 125 C.
   * - DR7
     - The power-up measure can pass on the overshoot.
     - Medium
     - settle_us is the last exit from the 1 % band around the mean of the
       last 50 us, which must be flat within 2 mV and live (VREF and IDD
       guard).
     - powerup bench; settle measure tests on overshooting, ringing and
       never-starting waveforms
     - 15.9 us at worst (ss_cold, -40 C, 2.4 V) against 100 us.
   * - DR8
     - Core pair mismatch leaves a slope after trim.
     - Low
     - Counted in the drift budget.
     - ``make drift-mismatch``: the drift bench on 30 mismatch samples at
       tt and 3.3 V, each trimmed at 27 C first
     - 30 of 30 samples ran: 48.3 to 76.7 ppm/C, sigma 8.1 ppm/C, against
       50.5 ppm/C without mismatch; the worst is under the 120 ppm/C of
       the typical limit. The datasheet carries the figure.
   * - DR9
     - A transient trim search would overrun CI.
     - Medium
     - The search uses operating points and a binary search of five codes
       plus the next code up, in one ngspice process per sample.
     - time of the trim rows in CI's log
     - 30 samples take about 25 s on six cores.
   * - R2-1
     - The assembled top layout gets no DRC, LVS or extraction, so a wiring
       fault between leaves would pass.
     - High
     - The top layout must get its own configuration of kind analog, with
       DRC and LVS against alcren.spice, and the extracted stability,
       drift, line and PSRR figures must come from it.
     - not built yet: listed in the pending list
     - Not covered yet.
   * - R2-2
     - The power-up bench could pass a reference that never starts.
     - High
     - The settle measure applies the IDD and VREF guard to the end of every
       power-up run, so a run whose final state is not live fails.
     - powerup bench; settle measure tests (never-started and dead-supply
       waveforms)
     - In place. Every power-up run, including ff at -40 C and 2.4 V, ends
       live.
   * - R2-3
     - A trim register that resets to zero moves VREF up before trim is
       loaded and shifts the brown-out trip point.
     - Medium
     - TRIM must be 16 (10000) from power-up until the trimmed code is
       loaded, so the trim register must reset to 16. The port table and
       the datasheet state it. With the 4.6 mV step, code 0 gives 1.07 V at
       tt rather than 1.16 V (trim search log at tt).
     - port table in the README and the datasheet
     - Stated.

What the run folders of one CI run hold
---------------------------------------

The run folders of ``.ci/run`` on a clean clone of the commit that adds
the supply ramp to the trim search (2026-12-25, SIGNOFF OPEN with only the
model row open) were read as follows. A script listed, for each of the 75
run folders of ``signoff run signoff/alcren.toml``, the corner libraries,
the ``.temp`` line and the ``vdd`` parameter of its deck (run.sp, or
header.spice for the trim and drift commands); the file of the function
bench at tt (run.sp and run.log) was read in full.

* Every folder names its corner's own libraries: mos_tt, res_typ and
  cap_typ at tt, mos_ss, res_wcs and cap_wcs at ss_cold, mos_ff, res_bcs and
  cap_bcs at ff_hot, and the mismatch libraries for the 30 trim samples at
  tt. The function, line, noise, PSRR and stability decks run tt at 27 C
  and 3.3 V, ss_cold at -40 C and 2.4 V, and ff_hot at 125 C and 3.6 V; the
  powerup, switch and drift folders run the temperatures and supplies their
  names give.
* The 75 cells.spice files are the same apart from their first comment
  line. In them the five leaves hold 21 sg13_hv_nmos, 10 sg13_hv_pmos, 88
  rppd, one cap_cmim and five cparasitic devices and nothing else; the top
  level in run.sp adds only four cparasitic wire loads. The VREF load adds
  four sg13_hv_nmos and one cap_cmim.
* The function bench at tt printed VREF 0.998727 V and IDD 6.129 uA at
  200 us, with no warning in its log.
* The logs were searched, not read in full, for errors, failed stepping,
  transient operating points, singular matrices and too small time steps.
  Gmin stepping failed and source stepping then solved in some line,
  noise, PSRR, stability and switch runs; in the drift run at ff_hot and
  2.4 V some option sets of the trim search fell back to a transient
  operating point and a later set converged. No other hit was found.
