# Core layout

The core is drawn by `python/zapthermo/layout_core.py` with gdstk. The script
reads every instance of `zapthermo_core` from its netlist, with its W, L and the
nets on its drain, gate and source, and places each one by hand in a fixed
floorplan. The drawing functions (nfet, pfet, the tap ladder, contacts on
diffusion and on poly, kit cells, and the metal-2 and metal-3 wiring) live in
`python/zapthermo/layout_parts.py`, which the layout scripts of the ramp, the
mux and the comparator share. There is no router. A device whose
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

| Band | Contents | Height, um |
|---|---|---|
| Bottom | the four start-up nfets at the left end, xbias_sink (eight fingers of W 10 L 2, a two-finger dummy at each end) under the pair's middle column, then the four pd nfets, xinput_cascode and xbias_cascode | 17.9 |
| Ratio-8 pair | 3 x 3 array of units with a ring of dummies (below), and xvn1, four fingers of W 8 L 4, beside the top unit row | 44.7 |
| Strong-inversion row | gate, triode and divider units, W 5.6 L 40 each as one island with two L 20 gates, turned so their gates run across the row | 46.4 |
| PMOS cascodes and bias devices | one finger of W 8 L 2 per unit, then xbias_diode, xstart_pull, xstart_enable and the three pd pfets | 18.3 |
| PMOS mirrors | one finger of W 16 L 8 per unit | 19.7 |

The strong-inversion row sets the width (102.0 um) together with the Vn1
diode, which ends at the same x beside the pair. The start-up devices sit in
the opposite corner from the Vn1 diode, about 70 um away, with the pair
between them.

Every pin drops a metal-1 stub onto a metal-2 track of its net. A channel is
made of lanes, and one lane can hold the tracks of several nets end to end, as
long as 0.3 um of space is left between their metal-2 ends. The script draws
the core twice to find them. The first drawing gives every net its own lane,
and the x extent of each track is read from it. The placement in x does not
depend on the lanes, so the second drawing packs those same extents greedily
by their start, which takes as few lanes as the largest overlap of a channel.
For example, the chain of divider nodes below the strong-inversion row shares
one lane with vp3, because each node's track ends where the next one begins.

| Channel | Nets | Lanes |
|---|---|---|
| Bottom band, below and above | 11 | 10 |
| Strong-inversion row, below and above | 20 | 6 |
| PMOS cascodes, below and above | 21 | 14 |
| PMOS mirrors, below and above | 8 | 3 |

Metal-3 lines join the tracks of a net. No device uses metal 3, so these lines
run over the devices. Ten spines over the left end of the bands carry vss,
vbp, vdd, vbpc, ibias, vp3, pair_gate, gate_line, input_low and replica_gate,
with vbp between the two supplies. The other nets climb on short jumpers
beside the devices they serve:

- each divider node, gate_2, gate_3 and triode over the strong-inversion unit
  whose drain it is, 1.8 um from the unit's left edge (the triode line runs on
  down through the pair's rows to their triode straps);
- each mirror midpoint 0.6 um right of its mirror's drain;
- vn1 over the last finger of the diode;
- kick, pd_b and pd over the right side of strong-inversion columns 8, 9 and
  10 (counted from the left dummy as 0), above the pd switches.

bias_low and sense_low stay inside the bottom band and need no metal 3. The
node between the two gates of a strong-inversion unit has no contact. The ports
are labelled on their metal-3 lines.

## Matching

**Ratio-8 pair.** Each of the nine units (W 80 L 2) is eight fingers of W 10
on its own diffusion island, 20.5 um wide and 10 um high. The unit device
xpair_unit is in the middle of the array and the eight ratio-8 units around
it, so both sides share one centroid. All gates run vertically. Every unit row
has a two-finger dummy at each end, and a row of dummies (W 2, on the same
finger positions) lies above and below the array. Dummies have gate, source
and drain on vss, and LVS drops them. Straps of metal 2 run across each row
over the diffusion, spread evenly over the finger height (vss, input_low and
triode, and pair_gate as well in the middle row). The gate heads of a row meet
on a pair_gate track above it. The bias sink, a copy of the unit, has the same
fingers and sits under the middle column of the array. Its sources and drains
go down to the bottom band's tracks and its gate heads up to the pair_gate
track between the sink and the pair.

**Vn1 diode.** xvn1 sits next to the pair, beside the top unit row and right of
its dummy column, between the same tap rungs. Its sources are on the row's vss
strap, which simply runs on to it, and its drains and gates are on a short vn1
track halfway between the vss and input_low straps. That track does not reach
the pair units, so vn1 sees none of their straps.

**Strong-inversion row.** The eleven units, each two nfet_01v8_lvt W 5.6 L 20 in
series on one diffusion, have one orientation, with the source at the bottom.
From left to right:

    dummy  div_top  div_1  gate_1  div_2  triode  div_3  gate_2  div_4  gate_3  div_5  div_6  dummy

The divider is in series order. Its centroid is the middle of the row, the gate
device's is a third of a unit to the right of it, and the triode device is one
unit to the left.

**PMOS mirrors and cascodes.** Each branch's mirror and cascode unit is one
finger (W 16 for the mirror, W 8 for the cascode) on its own diffusion island,
exactly the schematic's device, so the extracted core uses the same model bin
of pfet_01v8_lvt as the schematic. Both rows have the same order, with the
mirror input in the middle:

    dummy  replica  gate  input  unit  vn1  ibias  dummy

The two loop outputs (gate and unit) sit next to the input, one on each side,
and the replica and Vn1 branches one place further out, so that a linear
gradient moves each of these pairs by equal and opposite amounts. With six
single-finger units the row cannot be symmetric, and ibias, which only feeds
the comparator's bias, takes the odd place at the end. Every source is on the
left of its finger, so all units have one orientation. Each row ends in a
dummy of the same size with gate, source and drain on vdd.

## Taps

A ptap ladder surrounds the NMOS bands, with a rung between every two bands and
between every two rows of the pair array, and an upright strip between every
two strong-inversion units. Magic's full rules ask that no N-diffusion lies
farther than 15 um from a P-tap (LU.2). The 21 um strong-inversion units would
break that without the strips, and so would the 41.5 um islands of the
strong-inversion units now. The strips sit in gaps of 1.4 um between the
units. The rungs between the pair rows were needed for the 20 um fingers of
the first drawing, and they stay so that every pair unit and the Vn1 diode
see a tap above and below. The PMOS bands sit in one n-well with an ntap
ladder of the same form, whose lowest rung lies 1.0 um above the top ptap
rung. Each ladder is tied to its supply where a vss or vdd track crosses its
left side.

## Results

DRC, LVS and extraction are from `signoff run -j 1
signoff/zapthermo_core.toml --only drc,lvs,pex` on this version (extracted
layout):

| Figure | Value |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS | 61 devices and 8 ports match |
| Area (zapthermo_core.area_um2) | 15,319 um2 (102.0 um x 150.2 um) |
| Wiring capacitance (zapthermo_core.wiring_fF) | 1,322 fF, 469 fF of it between vdd and vss |

The previous drawing of the same netlist measured 22,541 um2 (122.6 um x
183.9 um), and the one before the noise cut 15,498 um2. Most of the gain came
from four changes. The spines left their own 14 um column and now run over the
bands. The channels went from one lane per net to packed lanes, which removed
most of the tracks of the strong-inversion row and of the mirror midpoints,
together with their jumper columns on the right. The start-up and cascode row
and the bias sink's band became one bottom band. The Vn1 diode moved into the
empty place beside the pair. Channel margins of 0.3 um (0.6 um before) and a
1.0 um gap between the ptap and ntap ladders (3.0 um before) gave the rest.

Wiring capacitance per net, from the same extraction of each drawing:

| Net | Previous drawing, fF | This version, fF |
|---|---|---|
| vbp | 78 | 95 |
| vbpc | 58 | 69 |
| pair_gate | 244 | 243 |
| triode | 129 | 114 |
| input_low | 121 | 111 |
| gate_line | 123 | 149 |
| replica_gate | 132 | 144 |
| vn1 | 41 | 28 |
| vp3 | 18 | 13 |
| pd | 31 | 27 |
| kick | 27 | 33 |

vbp, vbpc, gate_line and replica_gate gained 11 fF to 26 fF each, against vss
and a spread of other nets, because their spines and tracks now run over the
devices and over other tracks instead of beside them. Each of these
nets carries several pF of gate, so the change is well under 1 %. With the
vbp spine between vss and vdd, vbp sees 13 fF of vbpc (25 fF with the two
spines side by side).

The start-up row (core_startup, limit 2 %) is from `signoff sim -j 1
signoff/zapthermo_core.toml startup --corner CORNER` on the extracted core,
with the ramp, mux and comparator as schematics. These runs and the noise runs
below were made on commit c6385f6, whose drawing later commits did not change.
The previous drawing was run the same way on the same day, from a copy of its
commit (a3b47a1).

| Corner | Previous drawing, -20 C / 85 C | This version, -20 C / 85 C | Bench time, s |
|---|---|---|---|
| tt, 1.8 V | 0.103 % / 0.063 % | 0.113 % / 0.092 % | 38 |
| ss, 1.62 V | 0.100 % / 0.041 % | 0.115 % / 0.085 % | 35 |
| ff, 1.98 V | 0.112 % / 0.083 % | 0.121 % / 0.106 % | 38 |

The compacted core is 0.01 to 0.04 points further from its final current at
30 us, and the row keeps a margin of about 16 times.

The noise bench, `signoff sim -j 1 signoff/zapthermo.toml noise_fine --corner
tt` (extracted core, the other blocks as schematics, estimate from .noise),
gives the same figures to four digits on both drawings:

| Figure | Limit | Previous drawing | This version |
|---|---|---|---|
| temperature_rms_c | 0.1 C (stretch 0.05 C) | 0.0576 C | 0.0576 C |
| core_c | | 0.0312 C | 0.0312 C |
| quiet_temperature_rms_c | 0.05 C (stretch 0.03 C) | 0.0226 C | 0.0226 C |
| quiet_core_c | | 0.0176 C | 0.0176 C |
| Bench time | | 161 s | 191 s |

The noise bench was not run at ss and ff on this version, nor were the supply,
trim and conversion benches, and the schematic was not run.

## Planted fault

`tests/faults/pair_unit_source_on_vss.patch` puts the source columns of the
corner unit xpair_8 on the vss strap instead of the triode strap. LVS must fail
on it. On a patched copy of this version, `signoff extract
signoff/zapthermo_core.toml zapthermo_core` failed LVS (eleven nfet_01v8 in the
layout against ten in the schematic, parallel ones taken as one). The fault
run of the configuration (`--only faults`) was not made.

`tests/faults/pair_unit_lvt.patch` makes xpair_8 an nfet_01v8_lvt in the netlist
and in the drawing, so LVS still matches and the trim row must catch it. It
applies to this version with its layout hunk 71 lines further down, and LVS
matched on a patched copy. The trim run was not repeated on this version. On
the previous drawing, `signoff sim -j 1 signoff/zapthermo.toml trim --corner
tt` gave trim_error of 7.8 C to 9.2 C over the ten samples, against 2 C.
