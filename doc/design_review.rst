Design review
=============

The findings below came from reading the plan and from hand calculation,
before design work.
Each finding below names the failing case, its severity, the fix now in the
design and the run that covers it. Findings DR1 to DR9 come from the first
review of the plan, R2-1 to R2-3 from a second one, and R3-1 to R3-4 from a
review of the drawing stage. Unless a result says otherwise, it comes from
``signoff run signoff/alcren.toml`` in the working tree on 2026-12-25
(15:50 to 15:59 UTC, SIGNOFF PASS), which simulates the top extracted by
Magic from its drawn layout.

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
       2 pF of cap_cmim from NG to D2, drawn as four 18.25 um units. The
       OTA has five devices; its tail is three units of MP1 (12/8 um),
       which keeps it from slewing into a relaxation cycle at power-up
       (R3-1).
     - stability bench at all four corners, on the extracted top; node
       table in the error budget (``make nodes``, schematic)
     - 2 pF at NG alone: unstable at every corner (two right-half-plane
       poles). Chosen remedy, extracted: 78.1 degrees (tt), 76.5
       (ss_cold), 78.8 (ff_hot) and 75.5 (ss_hot_bcs).
   * - DR2
     - The flat point lies below 1.000 V, so the fast corner drifts too
       much.
     - High
     - The kit's NMOS diode gave a flat point of 0.80 to 0.85 V for every
       geometry. MD is a PMOS diode in its own n-well, which puts the flat
       point at 0.997 V at tt.
     - flatpoint bench at tt, ss_cold and ff_hot; drift bench
     - Flat point, extracted (flatpoint bench by ``signoff sim``): see
       the error budget. Drift meets 250 ppm/C at every corner and supply,
       211 ppm/C at worst (ff_hot, 3.6 V).
   * - DR3
     - A dead or stale operating point passes line, PSRR, noise and the
       trim search.
     - High
     - Every DC, AC and noise bench prints a guard line for each point it
       reads, and its post script fails the run unless D2 is within 10 mV
       of PG, IDD is half to twice the 9.4 uA budget and VREF is inside
       0.85 to 1.15 V moved by 5 mV for each count below 16 (R3-3). A log
       showing a transient operating point voids the run. The trim search
       re-simulates its choice and exits non-zero on any failed point.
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
     - The fault entry, one patch of spice/alcren.spice and the top's
       layout script, is caught by function_tt in ``signoff run`` on the
       extracted top (R3-2). In a patched copy, the top's LVS still
       matched and VREF ended at 3.02 V at tt.
   * - DR5
     - Crossed trim bits do not show at code 16.
     - Medium
     - The model bench compares the model with the extracted top at codes
       16 and 21 over -40 to 125 C. The model's code-to-VREF mapping comes
       from the output leaf (MD, the string) and the trim leaf, each
       simulated on its own, never from the top. The planted fault
       crosses TRIM0 and TRIM1 in spice/alcren.spice and in the top's
       layout script alike.
     - model bench at the four corners; faults check (crossed_trim_bits,
       fails the model row)
     - Clean: the model is within 0.12 to 0.45 mV of the extracted top.
       With the bits crossed, code 21 reads one step low and the model
       row fails at every corner, 5.99 to 6.44 mV, against the 3.7 to
       6.2 mV of the hand estimate.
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
     - ss_hot_bcs is now a corner of the specification. Worst 0.087 of one
       unit (ss_hot_bcs, 125 C); the crossings run on the extracted top
       gave the same 0.087 there.
   * - DR7
     - The power-up measure can pass on the overshoot.
     - Medium
     - settle_us is the last exit from the 1 % band around the mean of the
       last 50 us, which must be flat within 2 mV and live (VREF and IDD
       guard).
     - powerup bench; settle measure tests on overshooting, ringing and
       never-starting waveforms
     - 12.99 us at worst (ss_cold, 125 C, 2.4 V) against 100 us, in all
       16 runs.
   * - DR8
     - Core pair mismatch leaves a slope after trim.
     - Low
     - Counted in the drift budget.
     - ``make drift-mismatch``: the drift bench on 30 mismatch samples at
       tt and 3.3 V, each trimmed at 27 C first
     - On the extracted top (2026-12-25): 30 of 30 samples ran, 48.8 to
       95.1 ppm/C (worst sample 11, code 12), sigma 13.4 ppm/C, against
       64.3 ppm/C without mismatch; the worst is under the 120 ppm/C of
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
     - The top layout has its own configuration of kind analog,
       signoff/alcren_top.toml, with DRC and LVS against spice/alcren.spice
       and the leaf netlists, a VREF row at four corners, and a planted
       layout fault (a via2 left out of the start-up's NG wire). The
       models configuration simulates the extracted top, so every row of
       it, stability, drift, line and PSRR among them, includes the wiring
       between the leaves.
     - ``signoff run signoff/alcren_top.toml``; the rows of
       ``signoff run signoff/alcren.toml``; the run folders read below
     - SIGNOFF PASS for the top: DRC and LVS clean, VREF 0.9516 to
       1.0561 V, and the fault missing_ng_via caught by LVS (the layout's
       NG split in two nets). Every row of the models configuration is an
       extracted figure.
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
   * - R3-1
     - A tail equal to MP1 may not replace the boost device at the new
       corner (ss MOS, bcs passives, 2.4 V, 125 C).
     - High
     - The boost device is gone. Tails of 2/8, 3/8, 4/8 and 12/8 um were
       run at the four corners (failure notes): 2/8 and 3/8 cycle at
       -40 C, 4/8 settles one step from cycling, and 12/8 (three MP1 units)
       settles. The tail is 12/8 um.
     - function, powerup and stability at all four corners; ``make
       crossings``
     - Extracted: every function run ends live (0.9516 to 1.0561 V),
       all 16 power-up runs settle within 12.99 us with no cycle, and the
       margin is 75.5 to 78.8 degrees. The crossings run (``make
       crossings``, 2026-12-25, SIGNOFF PASS) gave 0.9304 to 1.0561 V,
       11.6 to 12.5 us and 75.5 to 78.5 degrees at its four crossings.
       A relaxation cycle is still a second state at ss MOS and -40 C,
       reached only from a seeded, non-physical start (failure notes).
   * - R3-2
     - Circuit faults stop reaching the simulation once the top is drawn.
     - High
     - The swapped-OTA fault is one patch of spice/alcren.spice and
       layout/alcren.tcl, and its build remakes the layout and the
       netlists, so LVS matches and the extracted simulation fails
       function_tt. The crossed-trim fault is built the same way: one
       patch crosses TRIM0 and TRIM1 at xtrim in spice/alcren.spice and
       swaps the TRIM0 and TRIM1 port labels on the top's Metal2 lines,
       so LVS matches and the extracted top reads code 21 one step low.
     - faults check of ``signoff run signoff/alcren.toml``
     - swapped_ota_inputs caught by function_tt (3.02 V at tt) and
       crossed_trim_bits caught by the model row (5.99 to 6.44 mV at the
       four corners), both on the extracted top.
   * - R3-3
     - The guard's fixed VREF window rejects live parts at the new corner.
     - High
     - The guard passes a point only with D2 within 10 mV of PG, IDD from
       half to twice the 9.4 uA budget, and VREF inside 0.85 to 1.15 V
       moved by 5 mV for each count below 16. Every bench's hints come
       from a power-up transient from rest at its own corner, code and
       supply, so no bench depends on one corner's hints.
     - op_check tests guard-1.1 to guard-1.12 (dead, stuck, unbalanced,
       garbled and live logs); settle test settle-3.6 (a cycling power-up
       run); the line bench at ss_hot_bcs
     - Tests pass. The line bench at ss_hot_bcs reads 1.39 mV with every
       point of its three sweeps guarded live.
   * - R3-4
     - Per-leaf configurations fail the lock check (wrong).
     - None
     - Each leaf's configuration, signoff/alcren_LEAF.toml, includes no
       locked limits file and has its own four corners and one row.
     - lock check of each leaf's ``signoff run``
     - Each of the five passes the lock check with the note that its
       limits are its own, and signs off (SIGNOFF PASS).

What the run folders of the extracted sign-off hold
---------------------------------------------------

The run folders of ``signoff run signoff/alcren.toml`` in the working tree
on 2026-12-25 (15:50 to 15:59 UTC) were read as follows; this is the run
that the results above name, not a run of ``.ci/run``.

* A script compared the 94 cells.spice files with their first comment
  line left out. 90 are one netlist, the top as Magic extracted it (its
  first line after the bench's reads "alcren, extracted by Magic"). The
  other four, those of the model bench, hold the five leaves, each
  extracted on its own, and then the same top, whose subcircuit text is
  identical to that of the 90.
* In it the top holds 216 sg13_hv_nmos and 20 sg13_hv_pmos (the fingers
  of the leaves' devices, dummies included), 92 rppd, the four cap_cmim
  units of the Miller capacitor from ng to d2, 957 wire capacitors, and
  92 resistors of 1e15 Ohm that signoff puts on nets joined to no device.
  Wire capacitance sums to 93.6 fF on pg (19 capacitors), 147.1 fF on ng
  (17) and 103.3 fF on d2 (17); a leaf's inner nets carry its instance's
  name (xcore_sr, xota_cs, xstartup_kg).
* The function deck at tt (run.sp) instantiates that netlist through
  ``.include cells.spice``; the deck's own include of spice/alcren.spice
  is gone. The stability command's deck (stability.sp) includes the probed
  copy that scripts/probe_top.tcl wrote from the same netlist, and its
  log names the cut: the pmos X128 and X240, the nmos X327 and the four
  capacitors on NGO.
* The model bench's log at tt names its five block decks (core.spice,
  string.spice, mirror.spice, diode.spice, switches.spice, in which the
  leaves are instantiated by name), the top's search deck (search.spice), the
  fits' largest residuals and the Icarus sweep (sweep.sv), and reads
  0.121 mV at code 21 and 125 C.
* The logs were searched, not read in full, for transient operating
  points: none was found.

The earlier reading of a CI run on the schematic (the commit that added
the supply ramp to the trim search) no longer describes what CI
simulates and was taken out.
