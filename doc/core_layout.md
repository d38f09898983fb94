# Core layout

The core is drawn by `python/zapthermo/layout.py` with gdstk. The script reads
every instance of `zapthermo_core` from its netlist, with its W, L and the nets
on its drain, gate and source, and places each one by hand in a fixed floorplan.
It has one drawing function per device kind (nfet, pfet, the tap ladder,
contacts on diffusion and on poly, and wires), and no router. A device whose
size or nets change in the netlist is redrawn that way on the next `make
layout`, and a device that is added to or removed from the netlist stops the
script until the floorplan places it.

`make layout` writes `build/gds/zapthermo_core.gds`, then runs `signoff extract`,
in which Magic extracts the layout (capacitance only) and netgen compares it
with the schematic. `make layout-png` redraws the picture below. It needs the
Python that has the klayout module (`$PYTHON_EXE`).

![zapthermo_core layout](zapthermo_core_layout.png)

## Floorplan

The devices sit in horizontal bands, each with a channel of metal-2 tracks
below and above it. From bottom to top:

| Band | Contents |
|---|---|
| Bias sink | xbias_sink, eight fingers of W 20 L 4, with a two-finger dummy at each end |
| Ratio-8 pair | 3 x 3 array of units with a ring of dummies (below) |
| Vn1 diode | xvn1, four fingers of W 8 L 4, next to the pair |
| Strong-inversion row | gate, triode and divider units, W 2.8 L 20 each, turned so their gates run across the row |
| Start-up and NMOS cascodes | the four start-up nfets and xinput_cascode, xbias_cascode |
| PMOS cascodes | one finger of W 4 L 2 per half unit |
| PMOS mirrors | two fingers of W 4 L 4 per island, sharing a vdd column |
| Bias diode and pull-up | xbias_diode and xstart_pull |

The start-up devices sit two bands away from the Vn1 diode, on the far side of
the strong-inversion row.

Every pin drops a metal-1 stub onto a metal-2 track of its net. Metal-3 lines
join the tracks of a net: the spines on the left carry the nets that leave a
band (the seven ports and kick, pair_gate, gate_line, triode, input_low,
bias_low, replica_gate), and short jumpers on the right join the nets that
stay local (the divider's inner nodes, gate_2, gate_3 and the six mirror
midpoints). The ports are labelled on their metal-3 spines.

## Matching

**Ratio-8 pair.** Each of the nine units (W 160 L 4) is eight fingers of W 20
on its own diffusion island. The unit device xpair_unit is in the middle of the
array and the eight ratio-8 units around it, so both sides share one centroid.
All gates run vertically. Every unit row has a two-finger dummy at each end, and
a row of dummies (W 2, on the same finger positions) lies above and below the
array. Dummies have gate, source and drain on vss, and LVS drops them. Straps
of metal 2 run across each row over the diffusion (vss, triode and input_low,
and pair_gate in the middle row).

**Strong-inversion row.** The eleven units from one nfet_01v8_lvt W 2.8 L 20 unit
have one orientation, with the source at the bottom. From left to right:

    dummy  div_top  div_1  gate_1  div_2  triode  div_3  gate_2  div_4  gate_3  div_5  div_6  dummy

The divider is in series order. Its centroid is the middle of the row, the gate
device's is a third of a unit to the right of it, and the triode device is one
unit to the left.

**PMOS mirrors and cascodes.** Each branch's mirror and cascode unit (W 8) is
split into two halves, placed in mirrored order about the middle of its row:

    ibias replica vn1 gate unit input | input unit gate vn1 replica ibias

Every output therefore has the same centroid as the mirror input. The mirror
halves share a vdd column two by two, and the cascode halves have islands of
their own because their sources differ. Each row ends in a dummy on vdd.

## Taps

A ptap ladder surrounds the NMOS bands, with a rung between every two bands and
between every two rows of the pair array, and an upright strip between every
two strong-inversion units. Magic's full rules ask that no N-diffusion lies
farther than 15 um from a P-tap (LU.2), which the 20 um pair fingers and the
21 um strong-inversion units would break without those rungs and strips. The
PMOS bands sit in one n-well with an ntap ladder of the same form. Each ladder
is tied to its supply where a vss or vdd track crosses its left side.

## Results

From `signoff run signoff/zapthermo_core.toml` on this version, on the extracted
core:

| Figure | Value |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS | 42 devices and 7 ports match |
| Area (zapthermo_core.area_um2) | 29,551 um2 (149.7 um x 197.4 um) |
| Wiring capacitance (zapthermo_core.wiring_fF) | 1,641 fF, 595 fF of it between vdd and vss |

| Net | Extracted wiring capacitance, fF |
|---|---|
| vbp | 60 |
| vbpc | 52 |
| pair_gate | 467 |
| triode | 209 |
| input_low | 194 |
| gate_line | 78 |
| replica_gate | 80 |
| vn1 | 39 |
| vp3 | 14 |

The schematic carried 30 fF on vbp and on vbpc as estimated wire loads. They
are gone from the schematic now, since the extraction gives them.

Start-up row (core_startup, limit 2 %), extracted core, with the schematic
beside it from `signoff sim signoff/zapthermo_core.toml startup --corner CORNER
--schematic` (the schematic without its former wire loads):

| Corner | Extracted, -20 C | Extracted, 85 C | Schematic, -20 C | Schematic, 85 C |
|---|---|---|---|---|
| tt, 1.8 V | 0.18 % | 0.16 % | 0.10 % | 0.13 % |
| ss, 1.62 V | 0.18 % | 0.44 % | 0.50 % | 0.37 % |
| ff, 1.98 V | 0.12 % | 0.07 % | 0.09 % | 0.08 % |

The layout moves the error by 0.32 percentage points at most (ss, -20 C), in either
direction. `signoff sim
signoff/zapthermo.toml startup --corner tt` gave the same 0.18 % through the
channel configuration, which now simulates the extracted core in every bench.
The other benches of that configuration have not been run on the extracted
core yet.

## Planted fault

`tests/faults/pair_unit_source_on_vss.patch` puts the source columns of the
corner unit xpair_8 on the vss strap instead of the triode strap. LVS must fail
on it, and the faults check of the run above confirmed that it does.
