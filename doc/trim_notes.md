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

The figures below are from `signoff sim -j 2 signoff/zapthermo.toml trim
--corner tt,ss,ff` with ten mismatch samples at each corner. The core is the
schematic (it is not drawn yet), and the codes and errors are the model's. The
row allows 2.0 C and the stretch row 1.0 C, so both are met at every corner.

| Corner | error_c, worst (sample) | error_c, best | curvature_c, worst | error_fast_c, worst | dp_span_min, least | dp_span_fast_min, least |
|---|---|---|---|---|---|---|
| tt | 0.644 C (2) | 0.297 C | 0.411 C | 2.64 C | 931 | 117 |
| ss | 0.599 C (10) | 0.268 C | 0.461 C | 2.62 C | 1072 | 134 |
| ff | 0.725 C (2) | 0.354 C | 0.477 C | 3.22 C | 804 | 101 |

Without mismatch, `make trim` on the schematic gives these figures:

| Corner | error_c | curvature_c | error_fast_c | dp_span_min | dp_span_fast_min |
|---|---|---|---|---|---|
| tt | 0.373 C | 0.112 C | 2.75 C | 1021 | 126 |
| ss | 0.268 C | 0.075 C | 1.72 C | 1182 | 145 |
| ff | 0.370 C | 0.286 C | 2.91 C | 877 | 108 |

Mismatch adds most of the curvature. Vp3 at 27 C spreads from 306 mV to 360 mV
over the ten samples, while one sample moves by at most 4 mV from corner to
corner, so the seed sets the draw. `make trim CORNER=tt SEED=2` gives the
same figures as sample 2 of the signoff run.

The fast-mode error is four to eight times the fine one, because Dp - D0 is only
101 to 161 counts there. No row judges it.

## What the model leaves out

The leg current is taken at one ramp voltage. In a run at ff without mismatch,
each leg's current moved by under 0.04 % between the ramp held at 0.05 V and at
0.6 V, so the ramp's own nonlinearity is small here. The ramp node
capacitance moved by 0.2 % between the same two voltages. The model also leaves
out noise and any comparator offset that changes with the input level. The
second part of the model, which takes one trip point per reading from the
comparator's own runs, is not built yet.

## Running it

`make trim CORNER=ss` runs one corner without mismatch, and `SEED=N` adds mismatch
sample N. It prints a table every 5 C at the worst grid phase (temperature, Vn1,
Vp3, reference current, the three codes, Theta, the quantized error and the error
before quantization), then the figures. Decks and logs go to `build/trim/`.
