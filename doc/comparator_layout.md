# Comparator layout

The comparator is drawn by `python/zapthermo/layout_comparator.py` with gdstk,
in the same way as the core. The script reads every instance of
`zapthermo_comparator` from its netlist and places it in a fixed floorplan,
using the device, tap, kit-cell and wiring functions of
`python/zapthermo/layout_parts.py`. A device that is added to the netlist, or
one that is missing, stops the script, and so does a matched group whose
devices differ in W, L or threshold type, or a device whose body is not on the
well or substrate it is drawn in.

Every transistor is one finger of exactly the schematic's W and L, turned so
that its gate runs across the band, with the source at the bottom and the
drain at the top. Keeping the schematic's W keeps the extracted devices in the
same model bins. The two power-down switches on first and second keep their
L of 0.15 um, which is narrower than one poly contact, so the script draws a
poly pad around the contact on their gate heads. The two kit cells (sky130_fd_sc_hd__buf_1 for cmp and
sky130_fd_sc_hd__inv_1 for pd_n) are placed from the kit's GDS in one row
between two kit tap cells.

`make layout` draws the block and checks and extracts it with the other blocks, and
`make layout-png` redraws the picture below.

![zapthermo_comparator layout](zapthermo_comparator_layout.png)

## Floorplan

The devices sit in seven horizontal bands. Each band has a channel of metal-2
tracks below it (sources) and one above it (drains and gates), one lane per
net. From bottom to top:

| Band | Contents | Height, um |
|---|---|---|
| Kit cells | buf_1 and inv_1 between two tap cells | 8.3 |
| Bias | xbias_1, xbias_2, xpbias_sink, xsecond_sink_1, xsecond_sink_2 (W 6 L 16), then xcascode_diode, xpd_bias and xpd_second | 21.9 |
| Cascodes | dummy, xcascode_vin, xcascode_ramp, dummy (W 4 L 1) | 6.9 |
| Folding sinks | dummy, xsink_vin_1, xsink_ramp_1, xsink_ramp_2, xsink_vin_2, dummy (W 6 L 16) | 20.7 |
| Input pair, n-well on tail | dummy, nine units (W 2 L 8), dummy | 13.3 |
| PMOS bias, n-well on vdd | xpbias_diode, xcascode_source, xtail_1, xtail_2 (W 4 L 4), xpd_first | 9.9 |
| Mirror, n-well on vdd | dummy, xmirror_diode, xmirror_out, dummy (W 2 L 16), then xsecond_1 and xsecond_2 | 20.7 |

The kit cells are at the opposite end of the block from the input pair, with
the bias, cascode and sink bands between them. The tails sit in the band
right above the pair, so tail stays short.

Sixteen metal-3 spines over the left end of the bands join the tracks of each
net: vss, vdd, ibias, pbias, cascode_gate, tail, fold_vin, fold_ramp, mirror,
first, second, vin, ramp, pd, pd_n and cmp. The ports are labelled on their
spines. The kit cells' pins are on li, so each one climbs on a short metal-3
line from a via pad to its track in the channel below the row. The inverter's
input and output pads are only 0.4 um apart, too close for two metal-3 lines,
so the output moves 0.55 um right on metal 1, over the end tap cell, before it
climbs.

## Matching

**Input pair.** The five ramp units and the four vin units alternate in one
row, ramp first and last:

    dummy  R1  V1  R2  V2  R3  V3  R4  V4  R5  dummy

Both sides have their centroid at the middle unit, so a linear gradient along
the row moves them alike. All units have one orientation. The dummies have the
unit's size and sit in the pair's own n-well, with gate, source and drain on
tail, and LVS drops them. The well is tied to tail by its own tap ring, because
the pair's bodies are on its common source, and it is 2.1 um from the vdd well
(the kit's n-well spacing for two nets is 1.27 um).

**Folding sinks.** The four sinks are in ABBA order, vin, ramp, ramp, vin,
with a tied dummy of the same size at each end. Each side's centroid is the
middle of the row.

**Cascodes and mirror load.** Each matched pair is a row of two devices
between two tied dummies of its size. With one unit on each side, the row
cannot be symmetric, and the dummies give both devices the same
surroundings. The second stage sits in the mirror's band, 2.4 um right of the
mirror's right dummy. It needs no matching.

## Taps and wells

A ptap ladder surrounds the kit-cell and NMOS bands, with a rung between every
two bands, and is tied to vss. The pair's well and the vdd well each have an
ntap ladder of the same form, tied to tail and to vdd. The middle of the 17 um
devices of the bias, sink and mirror bands lies 9.6 um from the nearest rung,
inside the 15 um of the latch-up rule.

## Results

DRC, LVS and extraction are from `signoff run -j 1
signoff/zapthermo_comparator.toml --only drc,lvs,pex` on this version
(extracted layout):

| Figure | Value |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS | 38 devices (the kit cells' six included) and 7 ports match |
| Area (zapthermo_comparator.area_um2) | 5,725 um2 (53.1 um x 107.9 um) |
| Wiring capacitance (zapthermo_comparator.wiring_fF) | 551 fF |

The schematic used to carry 5 fF of estimated wire load on tail, first and
second. The extraction gives these totals per net (every coupling counted on
both of its nets):

| Net | fF |
|---|---|
| tail | 127 |
| ibias | 70 |
| second | 34 |
| first | 34 |
| cascode_gate | 29 |
| fold_ramp | 27 |
| pbias | 26 |
| mirror | 25 |
| ramp | 23 |
| fold_vin | 23 |
| vin | 20 |

The block's own row, comparator_block_offset_difference (at most 0.5 mV),
comes from `signoff sim signoff/zapthermo_comparator.toml comparator_block
--corner CORNER -j 1`, with an ideal 0.92 uA into ibias (the core's current at
tt), ideal ramp and vin sources, the ramp at 5 mV/us and a kit inverter on cmp.
The schematic column is the same bench with `--schematic`.

| Corner | Offset at 0 V, mV | Offset at 0.5 V, mV | Difference, extracted, mV | Difference, schematic, mV | Bench time, s |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 39.74 | 39.72 | 0.020 | 0.020 | 7.0 |
| ss, 1.62 V, -20 C | 36.13 | 36.14 | 0.008 | 0.002 | 6.9 |
| ff, 1.98 V, 85 C | 43.02 | 42.68 | 0.338 | 0.324 | 7.0 |

The extracted offsets are about 2 mV higher than the schematic's at every
corner (37.73 mV, 33.99 mV and 41.12 mV at 0 V), because the wiring on first
and second slows the decision. The delay is the same in every reading and
cancels with D0.

The channel benches were run at tt only, with `signoff sim
signoff/zapthermo.toml BENCH --corner tt -j 1` (core extracted), once with the
comparator's layout key and once from a scratch copy of the configuration
without it. The ss and ff corners of these benches were not run with the
extracted comparator.

| Figure | Schematic comparator | Extracted comparator |
|---|---|---|
| comparator: pair margin at 0 V input (mV) | 338.24 | 338.24 |
| comparator: offset at 0 V input (mV) | 37.58 | 39.65 |
| comparator: offset difference (mV) | 0.0057 | 0.0023 |
| comparator: least trip offset over ten samples (mV) | 32.78 | 38.35 |
| comparator: trip offset at 0 V input, sigma over ten samples (mV) | 2.74 | 1.97 |
| comparator: bench time, eleven runs (s) | 211 | 181 |
| convert_fast: D0, Dn, Dp | 38, 195, 172 | 41, 198, 175 |
| convert_fast: theta_error_pct | 0.552 % | 0.539 % |
| convert_fast: bench time (s) | 80 | 86 |
| noise_fine: temperature_rms_c (estimate from .noise) | 0.0577 C | 0.0527 C |
| noise_fine: comparator_c | 0.0117 C | 0.0044 C |
| noise_fine: core_c | 0.0313 C | 0.0233 C |
| noise_fine: quiet_temperature_rms_c | 0.0226 C | 0.0219 C |
| noise_fine: bench time (s) | 177 | 171 |

The extra delay of the extracted comparator adds three counts to every code in
fast mode, so Dn - D0 and Dp - D0 stay the same. The noise estimate integrates the
noise at second, and we expect that the 34 fF of extracted wiring there,
against the 5 fF estimate before, narrows the band that the comparator and
core noise pass. This was not checked further. The mismatch samples of the
two runs are not the same parts: the extracted netlist holds other instances
in another order, and its samples moved by more than the 2.07 mV of the
nominal run. We did not check whether its lower sigma is more than the spread
of ten samples.
