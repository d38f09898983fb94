# Crossings

The sign-off corners pair slow devices with the low supply and the cold end, and fast devices with the
high supply and the hot end. The specification's ranges also allow the other pairings, so each block's
shortest bench is run once at six crossings outside sign-off. Every figure on this page is from ngspice on
the schematic, with the kit's corner sections loaded by the project's own helper and no mismatch.

| Crossing | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_cold | ff | 1.98 V | -20 C | low |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low |
| ss_high_supply | ss | 1.98 V | -20 C | high |
| ff_passives_high | ff | 1.98 V | 85 C | high |
| ss_passives_low | ss | 1.62 V | -20 C | low |

## Results

The table below was made on this version by

    build/venv/bin/python -m zapthermo.crossings --jobs 1 --bench comparator --bench ramp --bench convert_fast

which is `make crossings` narrowed to three benches. Every run completed and printed all its figures.
The comparator and the fast conversion are judged against the rows of the sign-off configuration, and
the ramp against its budgets (pedestal at most 5 mV, fast-mode Dn under 341 counts, Dp - D0 in fast mode
at least 100 counts).

| Crossing | Offset difference (mV) | Nonlinear part (mV) | Pair margin (mV) | Release margin (mV) |
|---|---|---|---|---|
| ss_hot | 0.050 | -0.022 | 296 | 40.5 |
| ff_cold | 0.005 | 0.003 | 356 | 35.0 |
| ff_hot_low_supply | 0.324 | -0.085 | 123 | 40.8 |
| ss_high_supply | 0.007 | 0.001 | 529 | 34.1 |
| ff_passives_high | 0.349 | -0.088 | 121 | 40.8 |
| ss_passives_low | 0.062 | 0.015 | 532 | 34.1 |
| Limit | 0.5 max | printed | 50 min | 5 min |

| Crossing | Pedestal (mV) | Fast counts for 0.7 V | Fine counts for 0.7 V | Deviation at 0.75 V (mV) |
|---|---|---|---|---|
| ss_hot | 2.57 | 318 | 2574 | -1.53 |
| ff_cold | 2.60 | 271 | 2183 | -1.46 |
| ff_hot_low_supply | 3.22 | 235 | 1909 | -1.57 |
| ss_high_supply | 2.04 | 363 | 2938 | -1.30 |
| ff_passives_high | 2.55 | 297 | 2413 | -1.17 |
| ss_passives_low | 2.58 | 287 | 2324 | -1.86 |

| Crossing | D0 | Dn | Dp | Theta error (%) | Time (us) |
|---|---|---|---|---|---|
| ss_hot | 43 | 212 | 227 | 0.081 | 34.1 |
| ff_cold | 36 | 195 | 146 | 0.159 | 28.8 |
| ff_hot_low_supply | 37 | 150 | 174 | 0.006 | 28.0 |
| ss_high_supply | 41 | 272 | 187 | 0.058 | 35.0 |
| ff_passives_high | 41 | 184 | 216 | 0.851 | 32.0 |
| ss_passives_low | 37 | 219 | 152 | 0.004 | 30.4 |

Every row holds at every crossing. The smallest Dp - D0 in fast mode is 110 counts (ff_cold), and the
largest offset difference is 0.35 mV with fast devices at 85 C, the same as at the ff corner. The theta
error of 0.85 % with fast devices and high passives is the largest and is well inside the 3 % row.

## Fine conversion at the slowest ramp

The ramp is slowest at ss_high_supply, where the MIM capacitance is high, and the cold end gives the largest
Vn1. A full fine conversion was run there with

    make convert MODE=fine CORNER=ss_high_supply

and read D0 144, Dn 2016 and Dp 1328 (theta 1.58108 against Vn1/Vp3 of 1.58161, 0.033 %), with no
overflow, in 184.4 us from start to done. That is over the 170 us budget of a fine conversion. The ss
corner itself gave the same codes, and the fine leg was made an eighth stronger (design notes). After
that change `make convert MODE=fine CORNER=ss` reads D0 133, Dn 1813 and Dp 1196 in 167.1 us. The
crossing was not run again after the change, and the other figures on this page are from before it.

## Core

The core's shortest benches, start-up and supply sensitivity, were run at the same crossings with

    build/venv/bin/python -m zapthermo.crossings --jobs 1 --bench startup --bench supply

on this version (schematic core, with the ramp, mux and comparator as loads). Both rows hold at every
crossing. The supply bench sweeps 1.62 V to 1.98 V itself, so only the device corner and the temperature
of a crossing matter to it, and the core has no resistor or capacitor of the kit.

| Crossing | Start-up error 20 us after the ramp (%) | Reference current (uA) | Supply shift (C) | Current change over supply (%) |
|---|---|---|---|---|
| ss_hot | 0.0002 | 0.907 | 0.178 | 0.104 |
| ff_cold | 0 | 0.839 | 0.136 | 0.197 |
| ff_hot_low_supply | 0 | 0.969 | 0.147 | 0.106 |
| ss_high_supply | 0 | 0.793 | 0.145 | 0.200 |
| ff_passives_high | 0 | 0.970 | 0.147 | 0.106 |
| ss_passives_low | 0 | 0.792 | 0.145 | 0.200 |
| Limit | 2 max | | 0.5 max | |

The mux has no bench of its own and is exercised by the fast conversion.
