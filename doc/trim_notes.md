# Trim notes

The trim row is judged by the first part of the behavioural model. For every
corner and mismatch sample, the trim bench sweeps the core with its next stages
from -20 C to 85 C in 1 C steps, and the model turns each point into the codes
that the sequencer would store. It then takes the two trim points from those
codes, solves a and b, reads the temperature back at every point and reports the
largest error. The same code runs outside sign-off as `make trim`.

## Sweep

The core is loaded as in the other benches: the ramp cell on vbp and vbpc, the
mux on vn1 and vp3, and the comparator, whose bias diode takes ibias. We hold the
ramp node at 0.35 V with a voltage source and release the reset, so the leg that
is steered onto the ramp shows up as the current in that source. The sweep runs
once in fine mode, then the mode pins are swapped and it runs again for the fast
leg. An AC run at 100 kHz on the same source gives the ramp node's capacitance
(MIM, switch junctions and the comparator's input).

A DC solution of the self-biased reference can land on its zero-current state.
As in `make sweep`, a transient from a 10 us supply ramp first settles the
reference at -20 C, and its inner node voltages go to the sweep as a `.nodeset`.
The sweep deck uses reltol 1e-6 (see the design notes).

| Recorded | Source |
|---|---|
| Vn1, Vp3 | v(vn1), v(vp3) |
| Reference current | the ibias output into the comparator |
| Fine and fast leg current | the hold source on the ramp node, one sweep each |
| Ramp capacitance | AC current of the hold source, at -20 C |

A run fails if ngspice reports an error, if the reference does not start, if any
point has less than 0.3 uA of reference current, if a leg gives no current, or if
Vn1 or Vp3 differ by more than 0.1 mV between the fine and fast sweeps (the core
does not see the mode, so a difference means that one sweep left the working
state). A figure that is not printed fails the row in signoff.

## Conversion

Each reading is a ramp that starts at a clock edge and a comparator edge that
the sequencer counts through its two-flop synchronizer:

    slope   = I_leg / C_ramp
    t       = (V_in + V_os) / slope + t_d + phase / f_clk
    D       = min(floor(t f_clk) + 2, limit)
    Theta   = (Dn - D0) / (Dp - D0)
    Theta x = a + b x,  x = T / 300 K,  solved at the two trim points
    T_read  = 300 K a / (Theta - b)

V_in is 0 V, Vn1 and Vp3 for D0, Dn and Dp. The 2 in the code is one cycle in
the synchronizer and one in the compare, and cancels in D - D0. The trim points
are converted exactly like the sweep, from Vn1, Vp3 and the leg current
interpolated at the trim temperatures.

| Constant | Fine | Fast |
|---|---|---|
| Clock f_clk | 20 MHz | 20 MHz |
| Comparator offset V_os | 20 mV | 20 mV |
| Comparator delay t_d | 3 us | 1.2 us |
| Code limit | 4095 | 511 |
| Trim points | -5 C and 70 C | -5 C and 70 C |

The comparator's offset and delay are the constant that D0 removes. On silicon
that constant is known only to within a clock period, and it decides where every
crossing falls on the clock grid. The model therefore repeats the whole trim with
16 phases spread evenly over one period, added to the delay, and reports the worst.

For example, at tt without mismatch and at the worst grid phase, the fine codes
at 25 C are D0 130, Dn 1482 and Dp 1273, so Theta is 1.18285, which reads back 0.097 C high after the trim.

## Figures

| Figure | Meaning |
|---|---|
| error_c | The row's figure. Largest fine-mode error over -20 C to 85 C and the 16 grid phases, in C |
| curvature_c | Largest error from Vn1/Vp3 before quantization, same trim points |
| error_fast_c | As error_c, in fast mode |
| dp_span_min | Smallest fine-mode Dp - D0 over the range and the phases |
| dp_span_fast_min | Smallest fast-mode Dp - D0 |
| vp3_27c_mv | Vp3 at 27 C, which shows that the mismatch samples differ |
| ramp_capacitance_pf | Ramp node capacitance |

## Results

The figures below are from the trim bench with ten mismatch samples at each
corner, on the extracted core with the ramp, mux and comparator as schematics.
The error_c column is from the last full `signoff run signoff/zapthermo.toml`,
and the other columns at tt and ss from `signoff sim ... trim` runs made before
the fine leg went from W 4 to W 4.5 (that change moves only the codes, so
curvature_c is unchanged and dp_span_min falls by about an eighth). The ff
columns are from `signoff sim ... trim --corner ff` after the change. The row
allows 2.0 C and the stretch row 1.0 C, so both are met at every corner.

| Corner | error_c, worst (sample) | curvature_c, worst | dp_span_min, least |
|---|---|---|---|
| tt | 0.764 C (8) | 0.56 C | 960 before the fine-leg change |
| ss | 0.749 C (8) | 0.61 C | 1106 before the fine-leg change |
| ff | 0.673 C (8) | 0.46 C | 752 |

`make trim` without mismatch has not been run on this core.

Mismatch adds most of the curvature. Vp3 at 27 C spreads from 310 mV to 355 mV
over the ten samples at each corner in the same runs, so the seed sets the draw.

The fast-mode error is four to eight times the fine one, because Dp - D0 is only
about 95 to 160 counts there. No row judges it.

## What the model leaves out

The leg current is taken at one ramp voltage. In a run at ff without mismatch,
each leg's current moved by under 0.04 % between the ramp held at 0.05 V and at
0.6 V, so the ramp's own nonlinearity is small here. The ramp node
capacitance moved by 0.2 % between the same two voltages. The model also leaves
out noise and any comparator offset that changes with the input level. The
second part of the model, which takes one trip point per reading from the
comparator's own runs, is not built yet.

## Planted fault

`tests/faults/pair_unit_lvt.patch` makes the corner unit xpair_8 of the
ratio-8 pair an nfet_01v8_lvt. It also lets the layout script draw each pair
unit with the threshold type of its netlist line, so the drawing follows and
LVS still matches. With the netlist line alone the drawing keeps an nfet_01v8
there, LVS fails (15 nfet_01v8_lvt in the layout against 16 in the
schematic), and the extracted core is unchanged.

The lvt unit's threshold lies 107 mV below the others' at -20 C and 83 mV
below at 85 C, so it takes 83 % of the ratio side's current at -20 C and 54 %
at 85 C. V4 then stays near 0.10 V over the range, where the clean core's V4
rises from 54 mV to 77 mV. The reference current falls from 2.90 uA at -20 C to
1.65 uA at 85 C (0.82 uA to 0.94 uA without the fault), and Vp3 stays near
0.54 V. These figures are from the schematic at tt without mismatch. On a
patched copy, `signoff sim -j 1 signoff/zapthermo.toml trim` on the extracted
core gave the figures below over ten samples. A clean copy gives 0.29 C to
0.76 C for error_c at tt with the same command.

| Corner | error_c | curvature_c |
|---|---|---|
| tt | 7.50 C to 8.73 C | 7.10 C to 7.96 C |
| ss | 5.55 C to 7.63 C | 5.24 C to 6.81 C |
| ff | 8.01 C to 9.93 C | 7.67 C to 8.41 C |

Other slips were tried first, each as a change to the schematic core swept by
the trim code without mismatch at tt (the same sweep and model as `make trim`).
Unchanged, that run gives 0.22 C before quantization and 0.45 C after.

| Change | curvature_c | error_c |
|---|---|---|
| Gate device as one W 0.93 L 20 unit, the W/L of three in series | 0.09 C | 0.36 C |
| Triode device at W 1.4 L 10, same W/L and bin | 0.44 C | 0.60 C |
| Triode device at W 0.7 L 5, same W/L | 0.84 C | 1.00 C |
| Triode device at W 0.42 L 3, same W/L | 1.64 C | 1.68 C |
| Triode device as two W 5.6 L 20 units in series, same W/L | 0.44 C | 0.66 C |
| Top divider unit at W 0.42 L 3 | 0.43 C | 0.63 C |
| All eleven gate, triode and divider units at W 0.42 L 3 | 0.23 C | 0.38 C |
| Top divider unit as nfet_01v8 | 1.08 C | 1.24 C |
| Ratio-8 pair units at W 8 L 2 | 0.48 C | 0.72 C |
| Ratio-8 pair units at W 2 L 2 | 2.19 C | 2.60 C |
| Triode device at W 4.2 L 20 | 1.50 C | 2.09 C |
| xpair_8 as nfet_01v8_lvt | 7.52 C | 7.92 C |

One unit in another bin at the same W/L moves the curvature by a few tenths
of a degree, except for the small triode devices. The smallest of them also
lowers the reference current to 0.35 uA at -20 C, and at ss its sweep stopped
at the start-up check. Moving every unit to one other size leaves the
curvature as it was, which is what building them from one unit is for. Pair
units small enough to leave weak inversion (W 2 L 2) and a wider triode device
also miss the row, but only just, and they move the whole operating point (Vp3
of 0.47 V and 0.57 V at 27 C against 0.34 V). The threshold-type slip misses
the row by a wide margin at every corner, so it is the one planted.

## Running it

`make trim CORNER=ss` runs one corner without mismatch, and `SEED=N` adds mismatch
sample N. It prints a table every 5 C at the worst grid phase (temperature, Vn1,
Vp3, reference current, the three codes, Theta, the quantized error and the error
before quantization), then the figures. Decks and logs go to `build/trim/`.
In sign-off the bench writes the same table at every degree to trim_table.txt
in its run folder, and the datasheet plots the error of each sample from it.
