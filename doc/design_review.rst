Design review
=============

The findings below came from reading the plan and from hand calculation,
before design work.
Each finding below names the failing case, its severity, the fix now in the
design and the run that covers it. Findings DR1 to DR9 come from the first
review of the plan, R2-1 to R2-3 from a second one, R3-1 to R3-4 from a
review of the drawing stage, R4-1 to R4-7 from a review of the drawn
reference, R5-1 to R5-5 from a review of the plan for its second stage,
R6-1 to R6-3 from a review of the supply stage on the extracted top
and R7-1 from a review of the documents.
Unless a row names another run, its result comes from ``signoff run
signoff/alcren.toml`` in the working tree on 2026-12-26 (04:20 to 04:33
UTC, SIGNOFF PASS), the run named in the README's results table, which
simulates the top extracted by Magic from its drawn layout. Rows whose
result names an earlier design's figure say so.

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
       2 pF of cap_cmim from NG to D2 at first. For the supply events
       (R4-1) it is now 0.15 pF, held by a 57 kOhm gate RC on the MN2
       units. The OTA has five devices; its tail is three units of MP1
       (12/8 um), which keeps it from slewing into a relaxation cycle at
       power-up (R3-1).
     - stability bench at all four corners, on the extracted top; node
       table in the error budget (``make nodes``, schematic)
     - 2 pF at NG alone: unstable at every corner (two right-half-plane
       poles). The 2 pF Miller remedy, extracted: 75.5 to 78.8 degrees.
       The 0.15 pF design with the supply filter, extracted: 55.4 degrees
       (tt), 53.6 (ss_cold), 56.5 (ff_hot) and 54.5 (ss_hot_bcs).
   * - DR2
     - The flat point lies below 1.000 V, so the fast corner drifts too
       much.
     - High
     - The kit's NMOS diode gave a flat point of 0.80 to 0.85 V for every
       geometry. MD is a PMOS diode in its own n-well, which puts the flat
       point at 1.004 V at tt (MD of 33.6/2.8 um, flatpoint bench).
     - flatpoint bench at tt, ss_cold and ff_hot; drift bench
     - Flat point, extracted (flatpoint bench by ``signoff sim``): see
       the error budget. Drift meets 250 ppm/C at every corner and supply,
       204.7 ppm/C at worst (ss_cold, 2.4 V), and 211 ppm/C for the worst
       of 30 mismatch samples at ff_hot and 3.6 V.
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
       extracted top (R3-2): VREF ends at 0.700 V at tt.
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
     - Clean: the model is within 0.126 to 0.349 mV of the extracted
       top. With the bits crossed, code 21 reads one step low and the
       model row fails at every corner (faults check of the run above).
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
     - ss_hot_bcs is now a corner of the specification. Worst 0.092 of one
       unit (ss_hot_bcs, 125 C), against 0.1; the crossings run on the
       extracted top gave the same 0.092 there.
   * - DR7
     - The power-up measure can pass on the overshoot.
     - Medium
     - settle_us is the last exit from the 1 % band around the mean of the
       last 50 us, which must be flat within 2 mV and live (VREF and IDD
       guard).
     - powerup bench; settle measure tests on overshooting, ringing and
       never-starting waveforms
     - 14.21 us at worst (ff_hot, 125 C, 2.4 V) against 100 us, in all
       16 runs.
   * - DR8
     - Core pair mismatch leaves a slope after trim.
     - Low
     - Counted in the drift budget.
     - ``make drift-mismatch``: the drift bench on 30 mismatch samples at
       tt and 3.3 V, each trimmed at 27 C first
     - On the extracted top (2026-12-26, 04:47 to 04:50 UTC): 30 of 30
       samples ran, 43.5 to 64.5 ppm/C (worst sample 10), sigma 6.4 ppm/C,
       codes 12 to 15, against 48.4 ppm/C without mismatch; the worst is
       under the 120 ppm/C of the typical limit. At the extreme corners
       see R4-3; at ss_cold and 2.4 V 30 samples drift 163.8 to
       228.1 ppm/C (``signoff sim``, 2026-12-26 05:11 to 05:14 UTC, not a
       sign-off row).
   * - DR9
     - A transient trim search would overrun CI.
     - Medium
     - The search uses operating points and a binary search of five codes
       plus the next code up, in one ngspice process per sample.
     - file times of the trim bench's run folders in CI's build
     - The trim bench's 94 searches (four corners and 90 samples) take
       2275 s of run time summed, 654 s of wall time inside the 683 s
       spec check on 8 cores, in CI's run on a clean clone (2026-12-26,
       00:25 to 00:39 UTC; the error budget's CI cost table).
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
     - SIGNOFF PASS for the top: DRC and LVS clean, VREF 0.9386 to
       1.0464 V (``signoff run signoff/alcren_top.toml`` in CI's run on a clean clone,
       2026-12-26, 05:17 to 05:32 UTC), and the
       fault missing_ng_via caught by LVS (the layout's NG split in two
       nets). Every row of the models configuration is an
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
     - Extracted: every function run ends live (0.9386 to 1.0464 V),
       all 16 power-up runs settle within 14.21 us with no cycle, and the
       margin is 53.6 to 56.5 degrees. The crossings run (``make
       crossings``, 2026-12-26 05:06 UTC, SIGNOFF PASS) gave 0.9259 to
       1.0503 V, 12.7 to 14.2 us and 53.7 to 55.1 degrees at its four
       crossings.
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
     - swapped_ota_inputs caught by function_tt (0.700 V at tt) and
       crossed_trim_bits caught by the model row (7.71 to 8.05 mV at the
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
     - Tests pass. The line bench at ss_hot_bcs reads 2.69 mV with every
       point of its three sweeps guarded live.
   * - R3-4
     - Per-leaf configurations fail the lock check (wrong).
     - None
     - Each leaf's configuration, signoff/alcren_LEAF.toml, includes no
       locked limits file and has its own four corners and one row.
     - lock check of each leaf's ``signoff run``
     - Each of the five passes the lock check with the note that its
       limits are its own, and signs off (SIGNOFF PASS).
   * - R4-1
     - A supply fall from 3.6 to 2.4 V in 1 us dropped VREF by 286 to 601 mV,
       and in 10 us by 107 mV at tt, because D2 must follow VDD through the
       2 pF Miller capacitor.
     - High
     - The Miller capacitor is one 10 by 10 um unit (0.15 pF), two rppd
       of 0.5/56 um (57 kOhm) drive the MN2 gates from NG so that a small
       Miller capacitor holds the loop, D2 runs over PG, and the core
       current is a fifth higher (RS of 10 units). Attempts and the
       formula's predictions are in the failure notes.
     - supply and brownout benches at four corners, extracted (rows
       supply_fall, supply_rise, supply_fall_fast, brownout_trip,
       brownout_false)
     - Met: the 10 us fall drops VREF by 11.9 to 15.2 mV and the rise
       lifts it by 12.1 to 15.0 mV (ss_cold the largest), the brown-out
       trip lies within 32.6 to 43.5 mV of 2.3 V (42.6 to 44.6 mV for 30
       mismatch samples at ss_cold, ``signoff sim``, 2026-12-26 04:36 to
       04:50 UTC), and no false trip. The 1 us fall (stretch) still drops
       it by 116 to 172 mV.
   * - R4-2
     - PSRR falls at 20 dB per decade from a few hundred hertz (24.4 dB at
       10 kHz, about 1.5 dB near 300 kHz).
     - Medium
     - Same fix as R4-1.
     - psrr bench, psrr_10k_40 and psrr_band rows, extracted
     - psrr_10k_40 met: 40.9 dB (ss_cold) to 44.1 dB at 10 kHz, and
       40.82 to 41.00 dB on 30 mismatch samples at ss_cold (``signoff
       sim``, 2026-12-26 05:06 to 05:11 UTC).
       The lowest PSRR from 1 Hz to 10 MHz (psrr_band, stretch) is
       13.6 dB, missed.
   * - R4-3
     - Drift with mismatch at ff_hot and 3.6 V: 2 of 12 samples over
       250 ppm/C.
     - High
     - A core pair of 40/1.5 um units (60 um2, 1.5 times the area), MD
       at 33.6/2.8 um, and a flat point nearer 1.000 V at ff_hot (0.949 V
       against 0.938 V, flatpoint bench).
     - drift_mismatch row, 30 samples at ff_hot and 3.6 V, each trimmed
       at 27 C first, extracted
     - Met: 139.6 to 212.9 ppm/C against 250.
   * - R4-4
     - The trim reach is nearly used up at ss_hot_bcs (nominal code 29).
     - High
     - A step of about 6 mV (RS of 10 units, string units equal to RS
       units, 30 fixed units), which centres the corners' codes: nominal
       14 (tt), 22 (ss_cold), 7 (ff_hot) and 25 (ss_hot_bcs).
     - accuracy_corners and code_margin rows, 30 samples at ss_hot_bcs
       and ff_hot, 27 C and 3.3 V, extracted
     - Met: codes 23 to 26 (ss_hot_bcs) and 5 to 8 (ff_hot), at least 5
       codes from either end, trimmed to 0.9971 to 1.0029 V.
   * - R4-5
     - Below 2.3 V the hot corners run away on a slow ramp.
     - Medium
     - A floor in the start-up keeps PG off the rail, so the OTA stays
       inside its input range and the core cannot latch with PG at 0 V
       (failure notes).
     - vddmin bench (vdd_min row) at -40 and 125 C and ramps bench
       (ramp_peak, stretch), extracted
     - vdd_min met: VREF holds its 1 % band above 1.58 to 1.84 V against
       2.2 V. ramp_peak (stretch) missed: 1.129 V at worst (ss_hot_bcs,
       -40 C, 3.6 V) against 1.1 V.
   * - R4-6
     - make run fails at any corner but tt, PDK_ROOT is not named, the
       datasheet lacks integration data, the model gives NaN below 2.4 V.
     - Low
     - ``make run`` simulates from tables/alcren_run.toml, which judges
       only the every-corner VREF window. The Makefile defaults PDK_ROOT
       to /opt/pdk and stops with a message when the kit is missing. The
       datasheet's integration section gives the cell, pins, trim code,
       supply events, VREF window and settling. The model gives VREF from
       0 V and keeps a fitted set a corner
       (tables/alcren_model_corners.sv, from scripts/model_corners.tcl).
     - ``make run CORNER=...`` at the four corners, ``make model-test``
     - ``make run`` printed VREF and IDD and exited 0 at all four corners
       on the final design (2026-12-26, 05:13 to 05:14 UTC): 0.98875 V and
       12.1 uA (tt), 1.0330 V and 8.6 uA (ss_cold), 0.93857 V and 17.3 uA
       (ff_hot), and 1.0464 V and 17.3 uA (ss_hot_bcs). The model testbench passes.
   * - R4-7
     - The trim search gave up on a power-up transient that stopped with
       "timestep too small".
     - Medium
     - The search retries the power-up with finer steps (0.05 and 0.02 us)
       before it fails.
     - tests session-1.31 and session-1.32 of tests/trim_search.test;
       ``make trim-300`` (300 samples at tt, 27 C, 3.3 V)
     - ``make trim-300`` (2026-12-26, 04:50 to 05:06 UTC): 300 of 300
       samples trimmed to 0.9969 to 1.0032 V with codes 12 to 16, and an
       untrimmed sigma of 5.0 mV.
   * - R5-1
     - None of the first remedies could meet the supply rows.
     - High
     - The formula and its levers are in the failure notes and the error
       budget with each attempt's prediction and result. The core current
       was raised by a fifth once the PG floor had removed the latch that
       kept it out.
     - supply_fall, supply_rise, psrr_10k_40 and the stretch rows at four
       corners
     - See R4-1 and R4-2.
   * - R5-2
     - The brown-out bench as first written could never read zero.
     - Medium
     - The comparator divides VDD by 2.3 V over the settled VREF of each
       run. The trip error is taken on a fall to 2.0 V and false trips on a
       rise inside the range.
     - brownout bench, tests of scripts/events.tcl
     - brownout_false met at four corners (0 us); brownout_trip met
       (43.5 mV at worst, ss_cold).
   * - R5-3
     - The transient rows would pass a dead part.
     - High
     - scripts/events.tcl takes each settled value as the powerup bench
       does and voids a run whose guard fails.
     - tests/events.test (dead, stuck, sagging and ringing waveforms, a
       missing and a garbled log)
     - The tests pass (``tclsh tests/all.tcl``).
   * - R5-4
     - Two PTAT trims are one knob; the base cell's step must be at least
       5.1 mV.
     - Medium
     - The base cell's step is 5.74 to 6.38 mV at tt (trim bench, codes
       14 to 16). The precision variant is not built and stays on the
       open items.
     - code_margin row; signoff/pending
     - code_margin met (5 codes at worst); the precision variant open.
   * - R5-5
     - The new rows would take CI to about 30 minutes.
     - Low
     - Only drift_mismatch and the two trim rows are sampled, at the
       corners they name.
     - CI's log and its run folders
     - CI on a clean clone took 14 min 36 s on 8 cores (2026-12-26,
       05:17 to 05:32 UTC), against an aim of 15 minutes and the
       specification's 30; the README gives its parts and the error
       budget each bench's cost.
   * - R6-1
     - A 100 mVpp supply sine above 1 MHz is rectified in the loop: the
       mean of VREF fell by 40.0 mV at 5 MHz at tt and 52.9 mV at
       ss_cold, because NG carries nearly the whole ripple into MN1.
     - High
     - An RC from VDD to the blocks' own supply (alcren_filter, 10 kOhm
       and 17 pF of MOS gate capacitance) and a gate RC of 53 kOhm. The
       failure notes give the node ripple and every candidate.
     - ripple_shift and ripple_shift_stretch at four corners
     - ripple_shift met, 0.97 to 1.39 mV (ss_cold, 5 MHz) against 5 mV;
       the stretch row (1 mV) is missed at tt and ss_cold and listed in
       signoff/pending. The phase margin fell to 53.6 degrees at
       ss_cold.
   * - R6-2
     - The missed stretch rows were not on the open items.
     - Medium
     - Each missed stretch row stands in signoff/pending under a key
       with no colon, with its best figure, corner and cause.
     - signoff/pending as CI prints it
     - supply_fall_fast, psrr_band, ramp_peak and ripple_shift_stretch
       stand in signoff/pending with their figures, corners and causes.
   * - R6-3
     - The settling after a change of the trim code was a hand estimate.
     - Low
     - The codechange bench changes the code from 16 to 31, 31 to 0 and
       0 to 16 through inverters from VDD, and prints the settling to
       1 % and the excursions.
     - trim_settle at four corners
     - trim_settle met, 1.35 to 1.72 us against 10 us. The switches' gate
       charge kicks VREF against the change by up to 126 mV (ff_hot, 31
       to 0), which the datasheet's trim section tells the integrator to
       blank.
   * - R7-1
     - Documents claimed cycling only at 2.0 to 2.1 V, any load to 2 pF,
       a schematic netlist starting everywhere, 240 kOhm.
     - Medium
     - Narrowed: specified from 2.4 V, 2 pF load, extracted power-up,
       180 kOhm.
     - documents only
     - not simulated

What the run folders of the extracted sign-off hold
---------------------------------------------------

The run folders of ``signoff run signoff/alcren.toml`` in the working tree
on 2026-12-26 (04:20 to 04:33 UTC) were read as follows; this is the run
that the results above name, not a run of ``.ci/run``.

* A script compared the 224 cells.spice files with their first comment
  line left out. 220 are one netlist, the top as Magic extracted it (its
  first line after the bench's reads "alcren, extracted by Magic"). The
  other four, those of the model bench, hold the five leaves that its
  block decks use, each extracted on its own, and then the same top. The
  supply filter is not among those leaves, because no block deck uses it.
* In it the top holds 230 sg13_hv_nmos and 22 sg13_hv_pmos (the fingers
  of the leaves' devices, dummies and the filter's eleven gate-capacitor
  fingers included), 78 rppd (the filter's RF among them), the one
  cap_cmim unit of the Miller capacitor from ng to d2, 816 wire
  capacitors, and 78 resistors of 1e15 Ohm that signoff puts on nets
  joined to no device. Wire capacitance sums to 95.4 fF on pg (18
  capacitors), 62.7 fF on ng (17), 80.7 fF on d2 (9) and 564.6 fF on
  vddf (39); a leaf's inner nets carry its instance's name (xcore_ngf,
  xota_cs, xstartup_pd2).
* The function deck at tt (run.sp) instantiates that netlist through
  ``.include cells.spice``; the deck's own include of spice/alcren.spice
  is gone. The stability command's deck includes the probed copy that
  scripts/probe_top.tcl wrote from the same netlist, and its log names
  the cut: the pmos X239 and X252 (tail xota_cs), the nmos X25 (mirror
  xota_xa) and the capacitor X216 on NGO. The start-up's floor device on
  NG is not among them.
* The model bench's log at tt names its block decks (core.spice,
  rs.spice, string.spice, mirror.spice, diode.spice, switches.spice, in
  which the leaves are instantiated by name), the top's search deck
  (search.spice), the fits' largest residuals and the Icarus sweep
  (sweep.sv), and reads 0.126 mV.
* The logs were searched, not read in full, for transient operating
  points: none was found.
