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
| Bias sink and Vn1 diode | xbias_sink, eight fingers of W 10 L 2 with a two-finger dummy at each end, under the middle of the pair; xvn1, four fingers of W 8 L 4, to its right |
| Ratio-8 pair | 3 x 3 array of units with a ring of dummies (below) |
| Strong-inversion row | gate, triode and divider units, W 5.6 L 40 each as one island with two L 20 gates, turned so their gates run across the row |
| Start-up, pd and NMOS cascodes | the four start-up nfets, the four pd nfets, xinput_cascode and xbias_cascode |
| PMOS cascodes and bias devices | one finger of W 8 L 2 per unit, then xbias_diode, xstart_pull, xstart_enable and the three pd pfets |
| PMOS mirrors | one finger of W 16 L 8 per unit |

The start-up devices sit two bands away from the Vn1 diode, on the far side of
the strong-inversion row. The Vn1 diode shares the sink's vss strap, and its
drain and gates share one track between the sink's two straps.

Every pin drops a metal-1 stub onto a metal-2 track of its net. Metal-3 lines
join the tracks of a net: the spines on the left carry the nets that leave a
band (the eight ports and pd_b, kick, pair_gate, gate_line, triode, input_low,
bias_low, replica_gate), and short jumpers on the right join the nets that
stay local (the divider's inner nodes, gate_2, gate_3 and the six mirror
midpoints). The node between the two gates of a strong-inversion unit has no
contact. The ports are labelled on their metal-3 spines.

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
fingers and sits under the middle column of the array.

**Strong-inversion row.** The eleven units, each two nfet_01v8_lvt W 5.6 L 20 in
series on one diffusion, have one orientation, with the source at the bottom.
From left to right:

    dummy  div_top  div_1  gate_1  div_2  triode  div_3  gate_2  div_4  gate_3  div_5  div_6  dummy

The divider is in series order. Its centroid is the middle of the row, the gate
device's is a third of a unit to the right of it, and the triode device is one
unit to the left.

**PMOS mirrors and cascodes.** Each branch's mirror and cascode unit is one
finger of W 8 on its own diffusion island, exactly the schematic's device, so
the extracted core uses the same model bin of pfet_01v8_lvt as the schematic. Both rows have the same order, with the mirror input in the
middle:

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
units. The rungs between the pair rows were needed for
the 20 um fingers of the first drawing, and they stay so that every pair unit
sees a tap above and below. The PMOS bands sit in one n-well with an ntap
ladder of the same form. Each ladder is tied to its supply where a vss or vdd
track crosses its left side.

## Results

DRC, LVS and extraction are from `signoff run -j 1
signoff/zapthermo_core.toml --only drc,lvs,pex` on this version (extracted
layout), and the planted fault from `--only faults`:

| Figure | Value |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS | 61 devices and 8 ports match |
| Area (zapthermo_core.area_um2) | 22,541 um2 (122.6 um x 183.9 um) |
| Wiring capacitance (zapthermo_core.wiring_fF) | 1,640 fF, 650 fF of it between vdd and vss |

The drawing before the noise cut was 15,498 um2 (93.7 um x 165.4 um). The
strong-inversion units have four times their area and now set the width, with
thirteen columns of 7.6 um, and the W 16 mirrors make their row 8 um taller.
Two bands of that drawing were mostly empty, the Vn1 diode's and the one of the
bias diode and pull-up. Both are gone, with the diode beside the bias sink and
the bias devices beside the PMOS cascodes, so the core grew by 7,043 um2 while
the gate area of the strong-inversion units alone grew by 1,848 um2.

| Net | Extracted wiring capacitance, fF |
|---|---|
| vbp | 78 |
| vbpc | 58 |
| pair_gate | 244 |
| triode | 129 |
| input_low | 122 |
| gate_line | 123 |
| replica_gate | 132 |
| vn1 | 41 |
| vp3 | 18 |
| pd | 31 |

The start-up row (core_startup, limit 2 %) is from `signoff sim -j 1
signoff/zapthermo_core.toml startup --corner CORNER` on the extracted core,
with the ramp, mux and comparator as schematics. The schematic was not run on
this version at ss and ff.

| Corner | -20 C | 85 C | Bench time, s |
|---|---|---|---|
| tt, 1.8 V | 0.047 % | 0.012 % | 34 |
| ss, 1.62 V | 0.045 % | 0.039 % | 62 |
| ff, 1.98 V | 0.052 % | 0.008 % | 27 |

The reference is slower to settle than with the former units, because the
gate line and vbp carry four times the gate capacitance (core notes), but the
row keeps a margin of about 40 times. The supply, noise, trim and conversion
benches ran at tt on this drawing, and their figures are in the core notes.
Supply was not run at ss and ff.

## Planted fault

`tests/faults/pair_unit_source_on_vss.patch` puts the source columns of the
corner unit xpair_8 on the vss strap instead of the triode strap. LVS must fail
on it. The run above caught it in LVS on this version (eleven nfet_01v8 in the
layout against ten in the schematic, parallel ones taken as one).

`tests/faults/pair_unit_lvt.patch` makes xpair_8 an nfet_01v8_lvt in the netlist
and in the drawing, so LVS still matches and the trim row must catch it. On a
patched copy of this version, LVS matched and `signoff sim -j 1
signoff/zapthermo.toml trim --corner tt` gave trim_error of 7.8 C to 9.2 C
over the ten samples, against 2 C. The other corners were not run.
