Alcren datasheet
================

Alcren is a trimmed 1.000 V voltage reference for IHP SG13G2, built from
sg13_hv MOS devices, rppd resistors and cap_cmim capacitors only. It is
meant for a microcontroller's brown-out comparator and the reference
buffer of its ADC. It runs from 2.4 to 3.6 V over -40 to 125 C, draws
about 9.3 uA and needs no external parts. A 5-bit trim code moves VREF in
steps of about 4.7 mV, so that a trim at 27 C and 3.3 V brings every part
to within ±2.5 mV of 1.000 V. The block measures 159.5 by 150.3 um
(23,971 um²).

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
  2026-12-25, 15:50 to 15:59 UTC (SIGNOFF PASS),
* run P: ``make plots`` on 2026-12-25, 15:34 to 15:49 UTC (``signoff sim``
  of the curves, line, psrr and powerup benches, and of the codes bench of
  tables/alcren_plots.toml),
* run D: ``make drift-mismatch`` on 2026-12-25 (``signoff sim`` of the
  drift bench at tt and 3.3 V on 30 mismatch samples).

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
     - 0.9516 V
     - 0.9973 V
     - 1.0561 V
     - 0.85 to 1.15 V (tt: 0.97 to 1.03 V)
     - extracted, run S, function
   * - VREF after trim
     - 27 C, 3.3 V, code from the trim search
     - 0.9985 V
     - 1.0024 V
     - 1.0024 V
     - 0.99 to 1.01 V
     - extracted, run S, trim
   * - VREF after trim, mismatch
     - 30 samples at tt, 27 C, 3.3 V
     - 0.9978 V
     -
     - 1.0023 V
     - 0.99 to 1.01 V
     - extracted, run S, trim
   * - Untrimmed spread, one sigma
     - 30 samples at tt, code 16
     -
     - 6.5 mV
     -
     - 10 mV (stretch)
     - extracted, run S, trim
   * - Trim step
     - 27 C, 3.3 V, mean over codes 0 to 31
     - 4.65 mV
     - 4.67 mV
     - 4.69 mV
     -
     - extracted, run P, codes
   * - Trim range
     - tt, 27 C, 3.3 V, code 0 and code 31
     - 0.9275 V
     -
     - 1.0722 V
     -
     - extracted, run P, codes
   * - Supply current
     - code 16, after the ramp
     - 6.51 uA
     - 9.30 uA
     - 13.33 uA
     - 16 uA at tt
     - extracted, run S, function
   * - Drift, box method
     - -40 to 125 C, at 2.4, 3.3 and 3.6 V, each corner at its trimmed code
     - 62 ppm/C
     - 64 ppm/C
     - 211 ppm/C
     - 250 ppm/C (tt: 120 ppm/C, stretch)
     - extracted, run S, drift
   * - Drift, mismatch
     - 30 samples at tt and 3.3 V, each trimmed
     - 48.8 ppm/C
     -
     - 95.1 ppm/C
     - 120 ppm/C (stretch)
     - extracted, run D
   * - Line, 2.4 to 3.6 V
     - codes 0, 16 and 31, peak to peak
     - 0.79 mV
     - 0.86 mV
     - 1.39 mV
     - 20 mV
     - extracted, run S, line
   * - PSRR at 10 kHz
     - code 16
     - 24.4 dB
     - 26.0 dB
     - 27.5 dB
     - at least 20 dB
     - extracted, run S, psrr
   * - Output noise at 1 kHz
     - code 16, from .noise
     - 0.61 uV/rtHz
     - 0.69 uV/rtHz
     - 0.85 uV/rtHz
     - 1 uV/rtHz (stretch)
     - extracted, run S, noise
   * - Power-up settling to ±1 %
     - from the start of a 10 us ramp, -40 and 125 C, 2.4 and 3.6 V
     - 11.60 us
     - 12.0 to 12.4 us
     - 12.99 us
     - 100 us
     - extracted, run S, powerup
   * - VREF peak at power-up
     - as above
     - 1.09 V
     - 1.15 to 1.64 V
     - 1.83 V
     -
     - extracted, run S, powerup
   * - Phase margin of the OTA loop
     - code 16
     - 75.5 deg
     - 78.1 deg
     - 78.8 deg
     - at least 50 deg
     - extracted, run S, stability
   * - Trim switch on-resistance over one string unit
     - -40 and 125 C, each switch at its own tap
     -
     -
     - 0.087
     - at most 0.1
     - extracted, run S, switch
   * - Model against the extracted top
     - codes 16 and 21, -40 to 125 C in 1 C steps
     - 0.12 mV
     - 0.12 mV
     - 0.45 mV
     - 3 mV
     - model, run S, model

Every row of the specification is met at every corner, the stretch rows
too. Stretch rows are printed and gate nothing. No row is open.

Integration
-----------

Trim code
~~~~~~~~~

The trim register must reset to 16 (10000) and hold that code from
power-up until the trimmed code is loaded, because code 0 puts VREF about
75 mV high (1.0722 V at tt) and would move the brown-out trip point by
7 %. Drive TRIM0 to TRIM4 from the VDD domain with full levels. A set bit
bypasses its segment, so a higher code gives a lower VREF, one step per
count (4.55 to 5.18 mV at tt, run P). The trim search picks the code
nearest 1.000 V at 27 C and 3.3 V. At code 16 the reach is about -70 to
+75 mV, against an untrimmed spread of ±55 mV from process and about
±20 mV (3 sigma) from mismatch.

Load on VREF
~~~~~~~~~~~~

VREF is the top of the string, fed by a current source, so its output
resistance is that of the string and MD, about 240 kOhm at tt and code 16
(60 units of 3.15 kOhm plus MD's 70 mV over 1.49 uA, from the model
bench's parameters at tt in run S). Connect VREF only to MOS gates, such as
the input pair of the comparator and of the ADC's reference buffer, and up
to 2 pF. The load of every bench is that input pair and a 2 pF cap_cmim
(benches/vref_load.spice). A DC load of 1 nA lowers VREF by about 0.24 mV,
and any resistive load must go behind a buffer.

Power-up
~~~~~~~~

The start-up kick drives the core past its balance before the sense
device releases it, so VREF overshoots while VDD ramps: up to 1.83 V at
ss_hot_bcs, 125 C and 3.6 V in run S (1.15 to 1.64 V at tt), against 1.7 V
in the first cut's power-up runs. The peak comes 7 to 10 us after the
ramp starts, while VREF is still below VDD. A brown-out comparator sees
the supply as low for longer, which is the safe direction. VREF is within ±1 % of its final value at most 12.99 us after the
start of a 10 us ramp from 0 V at every corner, temperature and supply
end of the powerup bench, and the specification allows 100 us. Hold off
the brown-out comparator and the ADC until then, for example for 100 us
after VDD passes 2.4 V. The power-up plot shows the waveform at tt.

Model
-----

model/alcren.sv is a real-number SystemVerilog model of VREF. Its inputs
are ``vdd`` and ``temperature`` (real, V and C) and ``trim`` (5 bits); its
output ``vref`` is real. It computes the core current as the gate-source
difference of the core pair over RS, MD's source-gate voltage at that
current and temperature, the string's resistance for the code with each
bypassed segment in parallel with its switch, and the effect of the
supply on the core current and on MP3. An X or Z on a trim bit, a supply
outside 2.4 to 3.6 V or a temperature outside -40 to 125 C gives NaN.

Its parameters are fitted at each corner by the model bench
(scripts/model.tcl), from simulations of the extracted leaves on their
own: the core with its OTA and start-up against temperature, the string,
MP3 against MP1, MD at and around the core current, and the five trim
switches over their gate and source voltages. The bench writes them to
parameters.txt in its run folder. The model testbench (model/alcren_tb.sv,
``make model-test``) checks round parameter sets with answers known by
hand. Against the extracted top, the fitted model is within 0.45 mV
at codes 16 and 21 over -40 to 125 C at every corner (run S).

Plots
-----

.. image:: plots/vref_temperature.png

VREF against temperature at each corner's supply, each trimmed at 27 C
and 3.3 V by the curves bench's own search (the last code at or above
1.000 V), with 30 mismatch samples at tt in grey (extracted, run P,
curves). Read from the run's data files, the samples spread over 988.0
to 995.9 mV at -40 C, 1000.0 to 1005.0 mV at 27 C and 993.4 to 1005.9 mV
at 125 C.

.. image:: plots/vref_supply.png

VREF against supply at tt and 27 C at codes 0, 16 and 31 (extracted,
run P, line). The bench reads 0.59, 0.62 and 0.86 mV peak to peak from
2.4 to 3.6 V.

.. image:: plots/psrr.png

Supply rejection against frequency at code 16 at the four corners
(extracted, run P, psrr). It is 24.4 to 27.5 dB at 10 kHz and falls to
about 1.5 dB near 300 kHz.

.. image:: plots/powerup_tt.png

VREF while VDD ramps from 0 V in 10 us, code 16, at tt and the four
temperature and supply ends of the powerup bench (extracted, run P,
powerup).

.. image:: plots/vref_codes.png

VREF against trim code at 27 C and 3.3 V at the four corners (extracted,
run P, codes).

.. image:: plots/layout_top.png

The top layout (build/gds/alcren.gds, ``make layout-plot``): the core at
the top left with the start-up to its right, the OTA and its four Miller
capacitor units below it, the output string along the bottom with the trim
switches at its right, all inside the substrate guard ring.
