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
| Leg output resistance | the hold source at 0.1 V and 0.6 V, each leg, at -20 C |
| Ramp capacitance | AC current of the hold source, at -20 C |

A run fails if ngspice reports an error, if the reference does not start, if any
point has less than 0.3 uA of reference current, if a leg gives no current, or if
Vn1 or Vp3 differ by more than 0.1 mV between the fine and fast sweeps (the core
does not see the mode, so a difference means that one sweep left the working
state). A figure that is not printed fails the row in signoff.

## Conversion

Each reading is a ramp that starts at a clock edge and a comparator edge that
the sequencer counts through its two-flop synchronizer. The trim bench uses the
model's own conversion functions (model notes) in fine mode, with the leg
current of the sweep at each temperature, the leg's output resistance and the
ramp capacitance, and with one trip level in every reading made of the
comparator's designed offset and its delay at the ramp's slope:

    slope   = I_leg / C_ramp, at V_hold = 0.35 V
    V_trip  = V_in + V_os + slope t_d
    t       = R_out C_ramp ln(V_end / (V_end - V_trip)) + phase / f_clk,  V_end = V_hold + I_leg R_out
    D       = min(floor(t f_clk) + 2, limit)
    Theta   = (Dn - D0) / (Dp - D0)
    Theta x = a + b x,  x = T / 300 K,  solved at the two trim points
    T_read  = 300 K a / (Theta - b)

V_in is 0 V, Vn1 and Vp3 for D0, Dn and Dp. With R_out infinite, t is
(V_in + V_os) / slope + t_d, the straight ramp of the first version. The 2 in
the code is one cycle in the synchronizer and one in the compare, and cancels
in D - D0. The trim points are converted exactly like the sweep, from Vn1, Vp3
and the leg current interpolated at the trim temperatures.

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
| quiet_error_c | The quiet row's figure. As error_c for the quiet reading: sums of 16 fine conversions with the dither and each reading's noise, the fixed curvature term in the host's equation |
| quiet_error_undithered_c | The same without the half-period dither |
| quiet_error_plain_c | The same with the plain two-point equation |
| quiet4_error_c, quiet64_error_c | quiet_error_c for sums of 4 and 64 conversions |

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

These ten-sample figures are from before the trim bench took each leg's output
resistance into the ramp. With it, `signoff sim -j 1 signoff/zapthermo.toml
trim --corner CORNER` on the extracted core gives a worst error_c over the ten
samples of 0.764 C at tt, 0.773 C at ss and 0.673 C at ff, each in sample 8,
and without mismatch (`--samples 0`) 0.483 C at tt, with curvature_c 0.220 C
and dp_span_min 926.

Mismatch adds most of the curvature. Vp3 at 27 C spreads from 310 mV to 355 mV
over the ten samples at each corner in the same runs, so the seed sets the draw.

The fast-mode error is four to eight times the fine one, because Dp - D0 is only
about 95 to 160 counts there. No row judges it.

With `-j 1` on this machine the bench took 448, 390 and 354 processor-seconds
for its ten samples at tt, ss and ff, about 39 s a sample at ss with the
extraction, so the thirty samples of CI take about 1,200 processor-seconds.
Each sample is a settling transient (KLU) and a sweep deck whose every DC
point needs gmin stepping, as in the noise bench (design notes). The quiet
figures add well under a second a sample.

## Quiet mode

The quiet reading is the sum of 16 fine conversions back to back, with the
ramp released half a clock period late in odd conversions (model notes). For
every sample and grid phase the bench forms the sums S0, Sn and Sp at each
degree and at the two trim points, as the sequencer adds the codes, with each
code dithered by its reading's own noise from a generator with the fixed
seed 1. It trims a and b on the sums at -5 C and 70 C and reads the
temperature back with one fixed curvature term:

    T = T_2p + c (T_2p + 5 C) (T_2p - 70 C),   c = 1.2699e-4 per degree C

c is the same for every part and is never trimmed. It is the least-squares
fit to the nominal sweeps of tt, ss and ff before quantization (`make trim`,
schematic core, no mismatch, which prints it as quiet_curvature_fit), and it
leaves at most 0.242 C on those three sweeps (at ff, whose nominal bow is the
shallowest). The specification's trim rows keep the plain two-point equation
and their figures.

Sixteen conversions do little against noise here. Their job is the
staircase: one conversion quantizes Dn and Dp to a count, about 0.14 C and
0.24 C at tt, and the sums with the dither and the noise of each reading
resolve the crossing to a few hundredths of a count, so the quiet error is
mostly the bow that is left after c. Without the dither the 0.25 to 0.41 count
of noise on Dn and Dp (noise bench on the extracted cells, model notes) still
smooths most of it, and D0, with under 0.1 count, stays a staircase. The quiet row allows 0.5 C with ten samples at tt, ss and ff.

### Quiet results

The figures are the worst over the ten samples of `signoff sim
signoff/zapthermo.toml trim` at each corner on commit 364f16a (the four
analog cells extracted, model), with the sample in brackets. The fine error_c
of the same runs is unchanged by the quiet figures.

| Corner | quiet_error_c | undithered | plain equation | N = 4 | N = 64 | error_c, one conversion | curvature_c |
|---|---|---|---|---|---|---|---|
| tt | 0.257 C (2) | 0.262 C (5) | 0.432 C (2) | 0.365 C (9) | 0.207 C (5) | 0.586 C (2) | 0.356 C (5) |
| ss | 0.275 C (5) | 0.287 C (5) | 0.441 C (2) | 0.366 C (5) | 0.236 C (5) | 0.603 C (2) | 0.376 C (5) |
| ff | 0.240 C (5) | 0.249 C (2) | 0.410 C (5) | 0.425 C (7) | 0.179 C (5) | 0.548 C (2) | 0.311 C (5) |

The row is met at every corner, with about 0.22 C of margin at ss. What is
left is mostly the part's own bow: sample 5 at ss has 0.376 C of curvature
before quantization, and the fixed term takes only the nominal part of it
out. The noise of a reading alone dithers nearly as well as the half-period
step, and the undithered figures are 0.005 C to 0.012 C higher in the worst
sample. N = 4 is worse than 16 because the trim points themselves are read
with four times the noise variance, which tilts the line of every part.
Without mismatch, `make trim` gave a quiet error of 0.117 C, 0.142 C and
0.272 C at tt, ss and ff (schematic core, full model, with the smaller
reading noise of the former noise estimate) against 0.392 C, 0.386 C and
0.390 C for one conversion.

Two fits of c were tried on the sweeps of an earlier run of the trim bench
(extracted core, the other cells as schematics). The first took the c
that gives the least largest error over the three nominal sweeps
(6.268e-5 per degree C). It leaves 0.155 C on them, but ff's shallow nominal
bow holds it down, and over the samples it gave 0.545 C at tt and 0.576 C at
ss (sample 8 both), missing the row. The least-squares fit is the one in the
model.

## What the model leaves out

The trim bench takes the comparator as one constant, because a comparator run
for each of the thirty samples would double the bench's time. The leg's output
resistance is in the bench; at ff without mismatch each leg's current moved by
under 0.04 % between the ramp held at 0.05 V and at 0.6 V, so it moves the
codes little. The ramp node capacitance moved by 0.2 % between the same two
voltages. A single conversion carries no noise. The quiet figures carry each
reading's reading-to-reading noise at the corner's temperature (model notes).
`make trim` runs the full model, with each
reading's trip point and capacitance from the block runs (model notes), and
the record below compares the two.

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

`make trim` runs tt, ss and ff without mismatch through the full model: the
trim sweep, then the fine-mode ramp and comparator runs at the corner's
temperature (model notes), so each reading has its own trip point and
capacitance. For each corner it prints a table every 5 C at the worst grid
phase (temperature, Vn1, Vp3, reference current, the three codes, Theta, the
quantized error and the error before quantization), then the figures, with
error_c and quiet_error_c from the first part's comparator constant beside
them, and a line with the single conversion's error and the quiet one. After
all three corners it prints quiet_curvature_fit, the least-squares c of their
nominal sweeps, beside the c in the model. It took 129 processor-seconds.
`CORNER=ss`
runs one corner, and `SEED=N` adds mismatch sample N, in which case the
comparator is one constant as in the trim bench. Decks and logs go to
`build/trim/`. Every run is on the schematic core, because the extracted
netlist exists only inside signoff runs. In sign-off the bench writes its table
at every degree to trim_table.txt in its run folder, and the datasheet plots
the error of each sample from it.

## Record outside CI

`make trim-record` runs the nominal corner as `make trim` does and the trim
sweep of mismatch samples 1 to 10 at each corner. It then draws 200 model parts
at each corner with the fixed seed 1 from the samples' statistics: a part's Vn1,
Vp3 and fine leg current over the range are the samples' mean plus their
deviations weighted by independent normal draws, which gives the samples'
covariance. Every part goes through the full model of its corner (the trip
points and capacitances of the nominal block runs) and is trimmed at the worst
of 16 grid phases. The record also lists the nominal fine-mode error in 1 C
steps. It is written to the trim record next to these notes.

The record was made once with `make trim-record` (schematic core, about 20
minutes on one core). No part at any corner exceeds the 2.0 C row, and five of
the 600 exceed the 1.0 C stretch row, so the stretch is missed in the record.

| Corner | Nominal error_c, full model | Same, first part's comparator constant | Ten samples, worst | 200 parts: median, 95th percentile, largest | Parts over 1.0 C |
|---|---|---|---|---|---|
| tt | 0.392 C | 0.450 C | 0.763 C (sample 10) | 0.432 C, 0.688 C, 1.173 C | 2 |
| ss | 0.386 C | 0.437 C | 0.785 C (sample 10) | 0.414 C, 0.720 C, 1.251 C | 2 |
| ff | 0.390 C | 0.384 C | 0.735 C (sample 10) | 0.492 C, 0.662 C, 1.101 C | 1 |

In fine mode the comparator trips 40.9 mV, 40.9 mV and 41.1 mV above the
settled vin for the ground, Vn1 and Vp3 readings at tt (34.8, 34.9 and
35.0 mV at ss; 47.4, 47.0 and 46.8 mV at ff), so the three trip points differ
by under 0.6 mV and the full model moves the nominal error by under 0.06 C.
Without mismatch the fine-mode error in 1 C steps stays within 0.40 C at every
corner. Its largest value falls at 35 C at tt, 36 C at ss and 19 C at ff, and
it jumps by up to 0.28 C between neighbouring degrees, which is the
quantization of single conversions rather than curvature.

The parts are drawn from ten samples only, so their spread is that of the ten
samples, and a part beyond the ten (sample 10 is the worst at every corner) is
an extrapolation of a Gaussian fitted to them.
