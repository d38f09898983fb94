# Ramp layout

The ramp is drawn by `python/zapthermo/layout_ramp.py` with gdstk, from the
sizes and nets of `zapthermo_ramp` in its netlist, with the device, tap, kit
row and wiring functions that it shares with the core's script
(`python/zapthermo/layout_parts.py`). Every instance has a fixed place, and the
script stops on a device that it does not place or that is missing. `make
layout` draws it together with the other blocks, and `make layout-png`
redraws the picture below, with the capm of the MIM units and the metal-4
stripes over them.

![zapthermo_ramp layout](zapthermo_ramp_layout.png)

## Floorplan

The transistors and the drivers sit in two bands under the MIM array, which
sets the width of the block. From bottom to top:

| Part | Contents | Height, um |
|---|---|---|
| PMOS band | the fine mirror (xfine_mirror_1 and xfine_mirror_2, W 9 L 16 each, in series on one island), xfine_cascode (W 9 L 16), xfast_mirror (W 16 L 8) and xfast_cascode (W 8 L 2), one finger each; the driver row beside it, right of the n-well | 22.6 |
| Switch band | xreset, xfast_steer, xfine_steer, xfast_sink and xfine_sink, one finger each, over the cascodes | 9.8 |
| MIM array | ten units of 30 um x 30 um in five columns and two rows, with a dummy strip on every side, and the ramp's landing under it | 73.4 |

Each leg's devices keep the schematic's W on a single finger, so the extracted
legs use the same pfet_01v8_lvt bins as the schematic. The two fine mirror
devices share one diffusion, with no contact on the node between their gates.
Both legs are in one row with their cascodes, the fine leg at the left and the
fast leg at the right, so the two cascode drains lie under the switches that
steer them. The kit's buf_1 and inv_1 drivers (xfast_on, xfast_off, xfine_on,
xfine_off and xreset_drive) form one abutted row between two kit tap cells,
right of the PMOS band and outside its n-well.

Every device pin drops a metal-1 stub onto a metal-2 track of its net, and
metal-3 lines join the tracks of a net, as in the core. The ports are labelled
on metal 3: vbp and vbpc on short lines at the left end of the PMOS band, vdd
and vss on their lines between the legs and the drivers, fast, fine and reset
on the drivers' input lines, and ramp on its riser.

The kit pin pads of kit_row are only 0.23 um wide, too narrow for a via. Each
pad therefore gets a metal-1 tab to a via of its own, at 0.9 um above VGND for
the inputs and 2.0 um for the outputs. The inputs drop on metal 3 to tracks
under the row, the outputs climb on metal 3 to the gate tracks over the
switches. On inv_1 the pin pads of A and Y are only 0.4 um apart, and the two
via heights keep their metal-2 and metal-3 apart.

## The ramp node

The ramp node meets the switches on the top lane of the channel under the
switch band. xreset is the first switch, next to the ramp riser, and the
steering switches follow it. The reset and steering switches are drawn with
the ramp on their left column, so none of them needs a second ramp track. The
riser climbs on metal 3 left of every gate track, so it crosses no driver net
on its way up, and it lands 0.6 um under the MIM plate. A metal-4 strap comes
down from the bar that joins the top plates through a gap in the bottom dummy strip to that
landing, with four via3. The ramp's metal 3 and metal 4 stay more than 20 um
from the driver row and its metal-3 lines. The nearest driver net is the
reset_gate track on metal 2, which starts 1.7 um right of the riser, over the
switch row.

## MIM array

The units are sky130_fd_pr__cap_mim_m3_1 with the top plate (capm, via3 and
metal 4) on ramp and the bottom plate (metal 3) on vss. All units and dummies
sit on one metal-3 plate, which a riser at the left end of the vss track feeds
from below. Each column of two units has one metal-4 stripe, 2 um wide, down
its middle over two columns of via3, like the kit's own MIM cell with a low
contact cover. A metal-4 bar in the gap under the bottom row joins the five
stripes, and the ramp strap joins the bar. We first drew one metal-4 sheet over
all ten units. Magic then counted the sheet's overlap with the metal-3 plate
as 0.84 pF of wiring from ramp to vss, although the capm under the sheet
shields it, and the fast conversion read 4.5 % more counts. With the stripes
that wiring is 0.14 pF. The rules that the array is drawn to:

| Rule | Value in this layout |
|---|---|
| capm width, at least 1.0 um (capm.1) | 2.0 um for the dummies |
| capm spacing, at least 0.84 um (capm.2a) | 1.2 um, as the kit's own MIM cell uses in an array |
| metal 3 around capm, at least 0.14 um (capm.3) | 1.2 um around the dummies |
| capm around via3, at least 0.14 um (capm.4) | 0.3 um |
| unrelated metal 3 from capm, at least 1.34 um in Magic's rules (capm.11) | 1.8 um for the ramp landing |
| via3 per unit | two columns of 37 at 0.8 um pitch |
| metal 4 around via3, at least 0.065 um | 0.2 um |

The dummy strips are 2 um wide and lie 1.2 um outside the outer units, so each
outer unit sees capm at the same distance as an inner one. Their metal 4 runs
past their outer edge and is tied down to the vss plate by a row of via3, so
both plates of every dummy are on vss. LVS drops them as shorted devices.
Narrow strips are enough here, because the ten units form one capacitor and
no ratio depends on them. The only gap in the ring is the ramp strap's, in the
bottom strip.

## Results

DRC, LVS and area are from `signoff run -j 1 signoff/zapthermo_ramp.toml
--only drc,lvs,pex` on the extracted layout of commit 20e4563, whose drawing
later commits did not change. The simulations below were run on the same
drawing.

| Figure | Value |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS | netgen matches both netlists uniquely: the 25 instances, the kit cells as their transistors and the ten units as one parallel device |
| Area (zapthermo_ramp.area_um2) | 17,812 um2 (164.8 um x 108.1 um) |
| Wiring capacitance (zapthermo_ramp.wiring_fF) | 439 fF, 138 fF of it between ramp and vss |

The metal-3 plate of the MIM array takes 11,452 um2 of this. The ramp's own row,
ramp_nonlinearity, is the largest departure of the fine ramp from its best
straight line between 0.05 V and 0.65 V, on the extracted ramp alone, with its
bias from ideal currents into a mirror unit and a cascode diode of the core's
sizes, and the comparator's five ramp-side input devices as its load. From
`signoff sim signoff/zapthermo_ramp.toml ramp_linearity --corner CORNER -j 1`:

| Corner | Departure, mV (limit 0.08) | Fine ramp, counts for 0.7 V | Run time, s |
|---|---|---|---|
| tt, 1.8 V, 27 C | 0.0023 | 2167 | 2.1 |
| ss, 1.62 V, -20 C | 0.0032 | 2425 | 2.4 |
| ff, 1.98 V, 85 C | 0.0114 | 1933 | 2.4 |

The limit comes from the trim budget's 0.1 C for ramp nonlinearity, which is
0.06 % of theta. Two readings that leave the line in opposite directions by d,
at the least Vn1 (0.30 V) and Vp3 (0.25 V), move theta by d (1 / 0.30 V +
1 / 0.25 V), so d may be 0.08 mV. The window holds every trip point, from the
ground reading near 0.09 V to Vn1 at up to 0.64 V.

The drawn ramp is simulated in every bench of the models configuration. The
fast conversion bench, `signoff sim signoff/zapthermo.toml convert_fast
--corner tt -j 1`, was run once with the ramp's layout key and once from a copy
of the configuration without it, one after the other (extracted core in both,
mux and comparator as schematics):

| Ramp | D0 | Dn | Dp | theta | theta_error_pct (limit 3) | Run time, s |
|---|---|---|---|---|---|---|
| schematic, without wire loads | 38 | 195 | 172 | 1.1716 | 0.552 | 77.4 |
| extracted layout | 38 | 196 | 173 | 1.1704 | 0.660 | 76.7 |

Dn - D0 and Dp - D0 are each one count longer with the extracted ramp (158
and 135 against 157 and 134). The other benches of the models configuration
were not run on the drawn ramp.

## Planted fault

`tests/faults/ramp_mim_plates_swapped.patch` puts the ramp riser on the metal-3
plate and the vss riser on the metal-4 strap, so the bottom plates sit on the
ramp node. LVS sees it, because the plates of sky130_fd_pr__cap_mim_m3_1 are
not interchangeable in the kit's netgen setup. On a patched copy,
`signoff extract signoff/zapthermo_ramp.toml zapthermo_ramp` failed with "port
vss lacks 1 cap_mim_m3_1 bottom plate and also has 1 cap_mim_m3_1 top plate".
`signoff run -j 1 signoff/zapthermo_ramp.toml --only faults` applies the
patch to a copy, runs `make gds` and reports the fault as caught by LVS.
