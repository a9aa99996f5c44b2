# Alcren

Alcren is a MOS-only voltage reference for IHP SG13G2. It gives a trimmed
1.000 V at VREF from a 2.4 to 3.6 V supply over -40 to 125 C, for a
microcontroller's brown-out comparator and ADC reference buffer. It uses
only sg13_hv MOS, rppd resistors and cap_cmim capacitors, and draws about
6 uA.

A beta-multiplier core sets a PTAT current. A five-transistor OTA holds
the drains of the two core NMOS devices at equal voltage and drives their
gates, so the core current does not depend on channel-length modulation.
A sixth device beside its tail boosts the OTA while the loop slews at
power-up.
The current is mirrored into a diode-connected PMOS in series with an rppd
string. The diode's falling voltage and the string's rising I·R term add
up to a flat 1.000 V, and five switches that bypass binary-weighted string
segments trim the result in steps of about 4.6 mV.

## Block diagram

```
 VDD ──┬──────────────┬───────────────────┬──────────────────────┐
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
about 70 mV high, which would move the brown-out trip point up by 7 %.

## Results

All figures are on the schematic (leaf netlists from xschem with estimated
wire loads), from `signoff run signoff/alcren.toml`; each names the bench
and the condition of its worst value. Rows on the list of open items are
marked open.

| Row | Limit | Worst figure | Where (bench, corner) | Status |
|---|---|---|---|---|
| VREF at code 16, tt | 0.97 to 1.03 V | 0.9987 V | function, tt | met |
| VREF at code 16, every corner | 0.85 to 1.15 V | 0.9524 V | function, ff_hot | met |
| Supply current | at most 16 uA | 6.13 uA | function, tt | met |
| Power-up settling | at most 100 us | 15.9 us | powerup, ss_cold -40 C 2.4 V | met |
| Phase margin | at least 50 deg | 71.8 deg | stability, ss_cold | met |
| VREF after trim, corners | 0.99 to 1.01 V | 0.9979 V | trim, ff_hot 27 C 3.3 V | met |
| VREF after trim, 30 mismatch samples | 0.99 to 1.01 V | 0.9976 V | trim, tt sample 10 | met |
| Untrimmed sigma (stretch) | at most 10 mV | 6.9 mV | trim, tt, 30 samples | met |
| Switch on-resistance over one unit | at most 0.1 | 0.070 | switch, ss_cold 125 C | met |
| Drift, box method | at most 250 ppm/C | 188 ppm/C | drift, ff_hot 3.6 V | met |
| Drift at tt (stretch) | at most 120 ppm/C | 50 ppm/C | drift, tt 3.3 V | met |
| Drift at tt, 30 mismatch samples (stretch) | at most 120 ppm/C | 76.7 ppm/C | `make drift-mismatch`, tt 3.3 V sample 25 (not a sign-off row) | met |
| Line, 2.4 to 3.6 V | at most 20 mV | 1.08 mV | line, ss_cold | met |
| PSRR at 10 kHz | at least 20 dB | 24.3 dB | psrr, ss_cold | met |
| Output noise at 1 kHz (stretch) | at most 1 uV/rtHz | 0.80 uV/rtHz | noise, ff_hot | met |
| Model against transistors | at most 3 mV | none | no model yet | open |

## Curves

![VREF against temperature](doc/plots/vref_temperature.png)

VREF from -40 to 125 C at the code nearest 1.000 V at 27 C and 3.3 V, at
each corner's supply, on the schematic (curves bench at tt, ss_cold and
ff_hot, from `make plots`).

![Power-up](doc/plots/powerup_tt.png)

VREF while VDD ramps from 0 in 10 us, code 16, at tt and the four
temperature and supply ends of the powerup bench, on the schematic
(powerup bench at tt, from `make plots`).

## Getting started

On a fresh machine, install what is missing and run the reference once at
the typical corner (it prints VREF and IDD):

```
bash scripts/install.sh && make run
```

Run the tests (the Tcl tests, then `signoff run` on every configuration in
signoff/, then the list of open items):

```
make test
```

`make bench-NAME CORNER=ss_cold` runs one bench at one corner.
`make schematics` types the leaf schematics out again from their device
tables in scripts/schematics.tcl. `make crossings` runs each block's shortest bench once at the crossings of
the ranges (slow MOS with fast passives, fast MOS with slow ones, hot and
cold at 2.4 V); its configuration, crossings/alcren_crossings.toml, holds
its own copies of four rows' limits, is not a sign-off and is not part of
CI. The error budget records its figures. `make drift-mismatch` runs the
drift bench on 30 mismatch samples at tt and 3.3 V, each trimmed first; the
datasheet and the error budget record its figures. `make plots` runs the curves and powerup
benches and draws the PNGs in doc/plots/ with gnuplot (Debian package
gnuplot-nox, which the test command does not need); scripts/plots.tcl is
their generator.

## Sign-off

The project needs the `signoff` command, which comes installed on the
machine. It runs the benches at the corners of the locked limits file and
judges every row. Only a last line of `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is on the list of open
items in signoff/pending, which `make test` prints at the end.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols (typed out by scripts/schematics.tcl) |
| spice/ | alcren.spice, the top level |
| benches/ | ngspice testbenches and the VREF load |
| scripts/ | trim search, drift, settling and loop-gain measures, schematic and plot generators, install script |
| tests/ | Tcl tests, their cases and the planted faults |
| signoff/ | sign-off configuration, the copied limits and the open items |
| crossings/ | configuration of the crossings run (not a sign-off) |
| doc/ | error budget, design review, failure notes, datasheet and plots (generated by scripts/plots.tcl) |
