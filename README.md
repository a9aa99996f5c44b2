# Alcren

Alcren is a MOS-only voltage reference for IHP SG13G2. It gives a trimmed
1.000 V at VREF from a 2.4 to 3.6 V supply over -40 to 125 C, for a
microcontroller's brown-out comparator and ADC reference buffer. It uses
only sg13_hv MOS, rppd resistors and cap_cmim capacitors, and draws about
12.1 uA.

A beta-multiplier core sets a PTAT current. A five-transistor OTA holds
the drains of the two core NMOS devices at equal voltage and drives their
gates, so the core current does not depend on channel-length modulation.
A Miller capacitor of only 0.15 pF holds the loop, because a 57 kOhm rppd
in series with the gates of the eight MN2 units slows MN2's direct path
from NG to D2. D2 must follow the supply, so every femtofarad from D2 to
NG moves VREF when VDD falls or rises. A start-up kick lifts NG while the
core is off, and a floor in the start-up keeps PG off the ground rail on a
slow supply ramp.
Every block runs from VDDF, the output of an RC low-pass (a 10 kOhm rppd
and 17 pF of MOS gate capacitance, a corner near 0.94 MHz), because
supply ripple of a few MHz that reaches NG is rectified by MN1 and moves
VREF's mean.
The current is mirrored into a diode-connected PMOS in series with an rppd
string. The diode's falling voltage and the string's rising I·R term add
up to a flat 1.000 V, and five switches that bypass binary-weighted string
segments trim the result in steps of about 6 mV.

Each leaf and the top are drawn in Magic by Tcl scripts under layout/, and
the rows of the specification are simulated on the extracted top
(159.5 by 152.7 um, 24,354 um²).

![Top layout](doc/plots/layout_top.png)

Top layout from build/gds/alcren.gds (`make layout-plot`, drawn by
scripts/layout_plot.tcl): the core at the top left with the start-up to
its right and the gate resistor in the band below them, the OTA and its
Miller capacitor below it with the supply filter's gate capacitor to
their right and a second bank of it right of the core, the output string
along the bottom with the trim switches at its right, all inside the
substrate guard ring tied to VSS.

## Block diagram

```
        ┌──────────────────────────────────┐
 VDD ───┤ filter: RF 10 kOhm, CF 17 pF to VSS├──┐
        └──────────────────────────────────┘  │
 VDDF ─┬──────────────┬───────────────────┬───┴──────────────────┐
       │              │                   │                      │
 ┌─────┴──────┐ ┌─────┴──────┐      ┌─────┴──────┐         ┌─────┴──────┐
 │ start-up   │ │ core       │      │ OTA        │         │ output     │
 │ kick MK    │ │ MP1  MP2   │ PG ─▶│ INP   BIAS │  PG ──▶ │ MP3        │
 │ sense MS   │─┤ MN1  MN2x8 │ D2 ─▶│ INN        │         │   │        ├── VREF
 │ pull-down  │ │ RS (12 u.) │◀─ NG─┤ OUT  Cc    │         │ string     │
 └─────┬──────┘ └─────┬──────┘      └─────┬──────┘         │ S5 ... S0  │
       │              │                   │                │ MD (PMOS)  │
       │              │                   │                └─────┬──────┘
       │              │                   │            S0..S5 ───┤
       │              │                   │                ┌─────┴──────┐
       │              │                   │  TRIM[4:0] ──▶ │ trim       │
       │              │                   │                │ 5 switches │
 VSS ──┴──────────────┴───────────────────┴────────────────┴────────────┘
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 2.4 to 3.6 V |
| VSS | supply | ground |
| VREF | output | 1.000 V after trim, for a load of a MOS input pair and 2 pF |
| TRIM0 to TRIM4 | input | trim code, static levels from the VDD domain (low at VSS, high at VDD); a set bit bypasses its segment and lowers VREF by about one step per count |

TRIM must be 16 (10000) from power-up until the trimmed code is loaded,
so the trim register that drives it must reset to 16. At code 0 VREF is
about 75 mV high, which would move the brown-out trip point up by 7 %.
VREF is high impedance (about 180 kOhm at tt, from the model bench's
parameters in the run that Results names): load it with MOS gates and
2 pF, the load of every figure here; with less capacitance the power-up
peak and the lowest supply rejection fail the figures given. The
datasheet (doc/datasheet.rst) gives the integration notes.

## Results

The figures come from `signoff run signoff/alcren.toml` in the working
tree on 2026-12-26 (04:20 to 04:33 UTC, SIGNOFF PASS), which simulates
the top as Magic extracted it from build/gds/alcren.gds, with the wiring
capacitance between and inside the leaves. The noise row was measured
again by `signoff sim` of the noise bench at 04:34 UTC, after its
hinting transient was mended (failure notes), because that run left it
unmeasured at ss_hot_bcs. The column Netlist says which netlist gave each
figure, and each names the bench and the condition of its worst value.
The rows below the specification's are the project's own, for the supply
events and supply ripple that the brown-out comparator meets, the
settling after a trim load and the margins under mismatch at the extreme
corners.

| Row | Limit | Worst figure | Where (bench, corner) | Netlist | Status |
|---|---|---|---|---|---|
| VREF at code 16, tt | 0.97 to 1.03 V | 0.9887 V | function, tt | extracted | met |
| VREF at code 16, every corner | 0.85 to 1.15 V | 1.0464 V | function, ss_hot_bcs (least 0.9386 V, ff_hot) | extracted | met |
| Supply current | at most 16 uA | 12.09 uA | function, tt | extracted | met |
| Power-up settling | at most 100 us | 14.21 us | powerup, ff_hot 125 C 2.4 V | extracted | met |
| Phase margin | at least 50 deg | 53.6 deg | stability, ss_cold | extracted | met |
| VREF after trim, corners | 0.99 to 1.01 V | 0.9974 V | trim, ss_cold 27 C 3.3 V | extracted | met |
| VREF after trim, 30 mismatch samples | 0.99 to 1.01 V | 0.9977 V | trim, tt sample 15 | extracted | met |
| Untrimmed sigma (stretch) | at most 10 mV | 4.5 mV | trim, tt, 30 samples | extracted | met |
| Switch on-resistance over one unit | at most 0.1 | 0.092 | switch, ss_hot_bcs 125 C | extracted | met |
| Drift, box method | at most 250 ppm/C | 204.5 ppm/C | drift, ss_cold 2.4 V | extracted | met |
| Drift at tt (stretch) | at most 120 ppm/C | 48 ppm/C | drift, tt 3.3 V | extracted | met |
| Line, 2.4 to 3.6 V | at most 20 mV | 2.94 mV | line, ss_hot_bcs | extracted | met |
| PSRR at 10 kHz | at least 20 dB | 40.9 dB | psrr, ss_cold | extracted | met |
| Output noise at 1 kHz (stretch) | at most 1 uV/rtHz | 0.75 uV/rtHz | noise, ss_hot_bcs (`signoff sim`) | extracted | met |
| Model against transistors | at most 3 mV | 0.35 mV | model, ff_hot (least 0.13 mV, tt) | model against extracted | met |
| Supply fall 3.6 to 2.4 V in 10 us | at most 20 mV | 15.2 mV | supply, ss_cold | extracted | met |
| Supply rise 2.4 to 3.6 V in 10 us | at most 20 mV | 15.0 mV | supply, ss_cold | extracted | met |
| Supply fall in 1 us (stretch) | at most 50 mV | 172 mV | supply, ss_cold | extracted | missed |
| PSRR at 10 kHz, own row | at least 40 dB | 40.9 dB | psrr, ss_cold | extracted | met |
| Lowest PSRR, 1 Hz to 10 MHz (stretch) | at least 20 dB | 13.6 dB | psrr, ss_hot_bcs | extracted | missed |
| Lowest supply on a 1 V/ms ramp | at most 2.2 V | 1.84 V | vddmin, ss_hot_bcs 125 C | extracted | met |
| Brown-out trip error at 2.3 V | at most 50 mV | 43.5 mV | brownout, ss_cold | extracted | met |
| False brown-out on a rise | 0 us | 0 us | brownout, every corner | extracted | met |
| Power-up peak of VREF (stretch) | at most 1.1 V | 1.129 V | ramps, ss_hot_bcs -40 C 3.6 V | extracted | missed |
| Ripple shift, 100 mVpp at 1, 5 and 20 MHz | at most 5 mV | 1.39 mV | ripple, ss_cold 5 MHz | extracted | met |
| Ripple shift (stretch) | at most 1 mV | 1.39 mV | ripple, ss_cold 5 MHz | extracted | missed |
| Settling after a trim-code change | at most 10 us | 1.72 us | codechange, tt 31 to 0 | extracted | met |
| Drift of 30 samples at ff_hot, 3.6 V | at most 250 ppm/C | 212.9 ppm/C | drift, ff_hot sample 19 | extracted | met |
| VREF after trim, 30 samples at ss_hot_bcs and ff_hot | 0.99 to 1.01 V | 0.9971 V | trim, ff_hot sample 22 | extracted | met |
| Trim code margin, same samples | at least 2 codes | 5 codes | trim, ff_hot sample 18 | extracted | met |
| VREF after trim, 300 mismatch samples | 0.99 to 1.01 V | 0.9969 V | `make trim-300`, tt (not a sign-off row) | extracted | met |
| Drift at tt, 30 mismatch samples (stretch) | at most 120 ppm/C | 64.5 ppm/C | `make drift-mismatch`, tt 3.3 V sample 10 (not a sign-off row) | extracted | met |
| Drift of 30 samples at ss_cold, 2.4 V | at most 250 ppm/C | 228.1 ppm/C | `signoff sim` drift, ss_cold 2.4 V sample 9 (not a sign-off row) | extracted | met |
| Phase margin, 30 mismatch samples at ss_cold | at least 50 deg | 52.9 deg | `signoff sim` stability, ss_cold sample 30 (not a sign-off row) | extracted | met |
| PSRR at 10 kHz, 30 mismatch samples at ss_cold | at least 40 dB | 40.8 dB | `signoff sim` psrr, ss_cold sample 19 (not a sign-off row) | extracted | met |
| Brown-out trip error, 30 mismatch samples at ss_cold | at most 50 mV | 44.6 mV | `signoff sim` brownout, ss_cold sample 19 (not a sign-off row) | extracted | met |
| Ripple shift, 30 mismatch samples at ss_cold | at most 5 mV | 1.46 mV | `signoff sim` ripple, ss_cold sample 25 (not a sign-off row) | extracted | met |

The rows marked as not sign-off rows come from runs of the same tree on
2026-12-26: `make trim-300` from 04:50 to 05:06 UTC, `make
drift-mismatch` from 04:47 to 04:50 UTC, the drift bench on 30 samples at
ss_cold and 2.4 V from 05:11 to 05:14 UTC, and the stability, psrr,
brownout and ripple benches on 30 samples at ss_cold, run by `signoff
sim` from a scratch copy of signoff/alcren.toml whose rows carry samples
(brownout and ripple from 04:36 to 04:50 UTC, stability and psrr from
05:06 to 05:11 UTC, after the hinting benches were mended).
The thinnest margins are the phase margin at ss_cold (53.6 deg against
50 deg), PSRR at 10 kHz at ss_cold (40.9 dB against 40 dB), the switch
on-resistance at ss_hot_bcs (0.092 against 0.1, no mismatch run), the
brown-out trip at ss_cold (43.5 mV against 50 mV) and, in the layout, the
farthest N+ point of the filter's gate capacitor, 18.37 um from its
substrate tie against the 20 um of LU.b.
The four stretch rows missed (the 1 us fall, the lowest PSRR, the
power-up peak and the ripple stretch row) print as missed in every
sign-off run and gate nothing. Each stands in the open items
(signoff/pending) under a key of the project's own, with its figure,
corner and cause, beside the curvature-corrected precision variant,
which is not built.

Each leaf has its own configuration, signoff/alcren_LEAF.toml, with DRC,
LVS against its xschem netlist and one row simulated on that leaf alone,
and signoff/alcren_top.toml runs DRC and LVS of the top against
spice/alcren.spice with the leaf netlists, and VREF at code 16 after a
supply ramp at the four corners. The supply filter's own row is its loss
at 5 MHz, 13.9 to 15.5 dB at the four corners against 12 dB, in the CI
run named below. `make rules` measures LU.b and the wide-metal spacing
rules on the top with the project's own Magic scripts
(layout/rule_latchup.tcl, layout/rule_wide_metal.tcl): zero violations
in the same CI run, with the farthest N+ point 18.37 um from its nearest
substrate tie, against 20 um.
In CI's run on a clean clone with an empty HOME (2026-12-26, 05:17 to
05:32 UTC, at commit 7985fa0) the six leaf configurations and the top's
each gave SIGNOFF PASS, with the top's planted layout fault caught, and
`signoff run signoff/alcren.toml` gave SIGNOFF PASS with both circuit
faults caught and the figures of the results table; only the line row's
last digits differ, from the hinting benches' tighter tolerance, and the
noise row there is measured at every corner.

## Curves

![VREF against temperature](doc/plots/vref_temperature.png)

VREF from -40 to 125 C at each corner's supply, each corner trimmed at
27 C and 3.3 V by the curves bench's own search (the last code at or
above 1.000 V), with 30 mismatch samples at tt in grey, on the extracted
top (`make plots`, run on 2026-12-26 from 05:06 to 05:11 UTC).

![Power-up](doc/plots/powerup_tt.png)

VREF while VDD ramps from 0 in 10 us, code 16, at tt and the four
temperature and supply ends of the powerup bench, on the extracted top
(same `make plots` run). The datasheet holds the other plots: VREF against
supply and against trim code, and PSRR against frequency.

## Getting started

PDK_ROOT is the folder that holds the IHP SG13G2 kit (ihp-sg13g2), and
the Makefile and scripts/install.sh take /opt/pdk when it is not set. On a
fresh machine, install what is missing and run the reference once at the
typical corner (it prints VREF and IDD):

```
bash scripts/install.sh && make run
```

`make run CORNER=ss_cold` runs it at another of the four corners (tt,
ss_cold, ff_hot, ss_hot_bcs). The target simulates the function bench from
its own configuration, tables/alcren_run.toml, which judges only the
every-corner window of VREF at code 16, so the target fails on a failed
simulation or a dead reference but not on the sign-off's rows for tt alone.

Run the tests (the Tcl tests, then `signoff run` on every configuration in
signoff/, then the list of open items):

```
make test
```

`.ci/run` installs what the tests need and runs `make test`. On a clean
clone with an empty HOME (2026-12-26, 05:17 to 05:32 UTC) it passed in
14 min 36 s on this machine's 8 cores (100 min of processor time), against
an aim of 15 minutes and the specification's 30: 43 s to install, build
and run the Tcl tests, the model testbench and `make rules`, 13 min 4 s
for `signoff run signoff/alcren.toml` (728 s of benches on the extracted
top and 54 s of planted faults) and 49 s for the six leaves and the drawn
top. The error budget gives each bench's cost.

`make bench-NAME CORNER=ss_cold` runs one bench at one corner.
`make model-test` runs the real-number model's testbench in Icarus, and
`make rules` measures LU.b and the wide-metal spacing on the top's layout
in Magic; `make test` runs both. `make model-corners` fits the model at
the four corners into tables/alcren_model_corners.sv, one module a corner
(alcren_tt and so on), and scripts/model_corners.tcl is its generator. The
model's own defaults are the fit at tt. It gives VREF at any supply from
0 V: 0 V until the core conducts at 0.8 V, then at most VDD less 0.3 V,
up to the regulated value taken at 2.4 V. `make schematics` types the output
branch's schematic out again from its device table in
scripts/schematics.tcl; the other four leaf schematics are hand-written.
`make crossings` runs each block's shortest bench once at the crossings of
the ranges (slow MOS with fast passives, fast MOS with slow ones, hot and
cold at 2.4 V); its configuration, crossings/alcren_crossings.toml, holds
its own copies of four rows' limits, is not a sign-off and is not part of
CI. The error budget records its figures. `make drift-mismatch` runs the
drift bench on 30 mismatch samples at tt and 3.3 V, each trimmed first; the
datasheet and the error budget record its figures. `make plots` runs the
curves, line, psrr, powerup and codes benches and draws the PNGs in doc/plots/ with gnuplot (Debian package
gnuplot-nox, which the test command does not need); scripts/plots.tcl is
their generator. `make layout-plot` draws doc/plots/layout_top.png from the
top's GDS with KLayout's Python module (scripts/layout_plot.tcl). `make
nodes` prints the loop's node table on the leaf schematics at the four
corners. GDS, extracted netlists and waveforms are built under build/ and
never committed.

## Sign-off

The project needs the `signoff` command, which comes installed on the
machine. It runs the benches at the corners of the locked limits file and
judges every row; it also runs DRC (the kit's KLayout deck), LVS (Magic
and netgen) and the extraction of the drawn cells, and the planted faults
under tests/faults/. Only a last line of `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is on the list of open
items in signoff/pending, which `make test` prints at the end.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols (the output branch typed out by scripts/schematics.tcl, the others hand-written) |
| spice/ | alcren.spice, the top level |
| model/ | alcren.sv, the real-number model, and its Icarus testbench |
| layout/ | Magic Tcl scripts that draw each leaf and the top into build/gds/, and the LU.b and wide-metal rule scripts |
| benches/ | ngspice testbenches, the VREF load and the operating-point hint files they include |
| scripts/ | trim search, drift, settling and loop-gain measures, the model bench and its fits, schematic and plot generators, install script |
| tests/ | Tcl tests, their cases and the planted faults |
| signoff/ | sign-off configurations (the extracted top against the copied limits, the drawn top, each drawn leaf), the copied limits and the open items |
| crossings/ | configuration of the crossings run (not a sign-off) |
| tables/ | configurations of the node table on the leaf schematics (`make nodes`), of the plot-only codes bench (`make plots`) and of `make run`, none a sign-off, and the model's parameter sets for the four corners (generated by scripts/model_corners.tcl) |
| doc/ | error budget, design review, failure notes, datasheet and plots (generated by scripts/plots.tcl) |
