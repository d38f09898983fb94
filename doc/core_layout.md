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
| Bias sink | xbias_sink, eight fingers of W 10 L 2, with a two-finger dummy at each end |
| Ratio-8 pair | 3 x 3 array of units with a ring of dummies (below) |
| Vn1 diode | xvn1, four fingers of W 8 L 4, next to the pair |
| Strong-inversion row | gate, triode and divider units, W 2.8 L 20 each, turned so their gates run across the row |
| Start-up and NMOS cascodes | the four start-up nfets and xinput_cascode, xbias_cascode |
| PMOS cascodes | one finger of W 8 L 2 per unit |
| PMOS mirrors | one finger of W 8 L 4 per unit |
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

**Strong-inversion row.** The eleven units from one nfet_01v8_lvt W 2.8 L 20 unit
have one orientation, with the source at the bottom. From left to right:

    dummy  div_top  div_1  gate_1  div_2  triode  div_3  gate_2  div_4  gate_3  div_5  div_6  dummy

The divider is in series order. Its centroid is the middle of the row, the gate
device's is a third of a unit to the right of it, and the triode device is one
unit to the left.

**PMOS mirrors and cascodes.** Each branch's mirror and cascode unit is one
finger of W 8 on its own diffusion island, exactly the schematic's device, so
the extracted core uses the same model bin of pfet_01v8_lvt as the schematic and
the ramp's legs. Both rows have the same order, with the mirror input in the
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
break that without the strips. The rungs between the pair rows were needed for
the 20 um fingers of the first drawing, and they stay so that every pair unit
sees a tap above and below. The PMOS bands sit in one n-well with an ntap
ladder of the same form. Each ladder is tied to its supply where a vss or vdd
track crosses its left side.

## Results

DRC, LVS and extraction are from `signoff run -j 1
signoff/zapthermo_core.toml --only drc,lvs,pex,faults` on this version
(extracted layout):

| Figure | Value |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS | 42 devices and 7 ports match |
| Area (zapthermo_core.area_um2) | 15,498 um2 (93.7 um x 165.4 um) |
| Wiring capacitance (zapthermo_core.wiring_fF) | 1,141 fF, 429 fF of it between vdd and vss |

The area is about half of the first drawing's 29,551 um2, because the pair units
and the bias sink went from W 160 L 4 to W 80 L 2. The single W 8 fingers make
the two PMOS rows 8 um taller and much shorter than the W 4 halves before them,
so the core is 8 um taller and 4.3 um narrower, and 73 um2 larger.

| Net | Extracted wiring capacitance, fF |
|---|---|
| vbp | 47 |
| vbpc | 42 |
| pair_gate | 236 |
| triode | 125 |
| input_low | 117 |
| gate_line | 73 |
| replica_gate | 72 |
| vn1 | 32 |
| vp3 | 14 |

The schematic no longer carries estimated wire loads on vbp and vbpc, since
the extraction gives them.

The start-up row (core_startup, limit 2 %) is from `signoff sim -j 1
signoff/zapthermo_core.toml startup --corner CORNER`, on the extracted core,
and the schematic column from the same command with `--schematic`. The
ramp, mux and comparator are schematics in both.

| Corner | Extracted, -20 C | Extracted, 85 C | Schematic, -20 C | Schematic, 85 C |
|---|---|---|---|---|
| tt, 1.8 V | 0 % | 0 % | 0 % | 0 % |
| ss, 1.62 V | 0 % | 0 % | 0 % | 0 % |
| ff, 1.98 V | 0 % | 0 % | 0 % | 0 % |

The reference has settled long before the 30 us sample. At that point the
current agrees with its final value to five digits at every corner, for
example 0.81577 uA at tt and -20 C.

The supply row (supply_sensitivity, limit 0.5 C) is from `signoff sim -j 1
signoff/zapthermo.toml supply --corner CORNER`, with the core extracted and
the other blocks as schematics, and the schematic column again with
`--schematic`:

| Corner | Extracted | Schematic |
|---|---|---|
| tt, 1.8 V, 27 C | 0.117 C | 0.116 C |
| ss, 1.62 V, -20 C | 0.146 C | 0.145 C |
| ff, 1.98 V, 85 C | 0.148 C | 0.147 C |

The extracted core agrees with the schematic within 0.001 C at every corner. At
ff, Vp3 moves by 0.36 mV over the supply range and Vn1 by 0.05 mV. The
schematic columns of both tables are from earlier runs of the same commands,
and the schematic has not changed since. The trim, fine-mode noise and
conversion benches have not been run on this drawing.

## Planted fault

`tests/faults/pair_unit_source_on_vss.patch` puts the source columns of the
corner unit xpair_8 on the vss strap instead of the triode strap. LVS must fail
on it. The run above caught it in LVS on this version (seven nfet_01v8 in the layout
against six in the schematic).
