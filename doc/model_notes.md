# Model notes

The behavioural model turns Vn1 and Vp3 into the three codes that the sequencer
stores. Its first part, which judges the trim row, is described in the trim
notes. The second part builds the same conversion from the blocks themselves:
the ramp leg with its output resistance, the ramp node's capacitance in each
reading, and one comparator trip point per reading, all taken from block runs at
the corner being judged. The model row compares its Dp - D0 in fast mode with a
transistor conversion at the same corner.

## Conversion through the blocks

Each reading k (ground, Vn1, Vp3) starts at a clock edge. The leg charges the
ramp node, whose current falls slowly as the ramp rises, and the comparator edge
comes once the ramp reaches the reading's trip level:

    I(V)      = I_hold - (V - V_hold) / R_out
    V_end     = V_hold + I_hold R_out
    V_trip,k  = V_in,k + dV_k           V_in = 0, Vn1, Vp3
    t_k       = t_bridge + R_out C_k ln((V_end - V_start) / (V_end - V_trip,k))
    D_k       = min(floor(t_k f_clk) + 2, limit)

With R_out infinite, t_k is C_k (V_trip,k - V_start) / I_hold, and with dV_k
equal in every reading this is the first part's conversion. The 2 is the
synchronizer's cycle and the compare cycle, as in the first part.

| Parameter | Run that gives it |
|---|---|
| Vn1, Vp3 | ramp node run: operating point with the ramp held at 0.35 V and ground selected, as one point of the trim sweep |
| I_hold, R_out | ramp node run: leg current at 15 ramp levels from 0.01 V to 0.7 V, straight line through them |
| C_k | ramp node run: AC at 100 kHz at the same levels with input k selected, averaged over the reading's swing |
| V_start | ramp transient: the ramp released through the sequencer's pin driver, its level 0.5 us and 1 us after release taken back along the model ramp |
| dV_k | comparator run, below |
| t_bridge | 100 ps, the adc_bridge delay of the channel testbench, by which the ramp's release lags its clock edge |
| f_clk, limit | 20 MHz; 511 in fast mode, 4095 in fine mode |

The capacitance is taken per reading because the comparator's input pair loads
the ramp node by a different amount when vin is high. At tt the node is
18.39 pF over the ground reading's swing and 18.34 pF over the Vp3 reading's,
which is about half a count of Dp in fast mode. The leg's output resistance is
1.74 GOhm at tt, so the fast leg's current falls by 0.04 % over the swing.

## Comparator run

The comparator sees its own reading in a transient of the whole analog channel
without the sequencer. The core, the mux and the ramp cell are on their lines,
and the selects, the reset and the mode pins are driven through the same 1 ns
bridge edge, 100 ohm and kit buffer as in the channel testbench, with the
sequencer's timing: one gap cycle with no input selected, then 64 cycles of
reset with the input selected. vin therefore comes through the mux from the
core's own vn1 and vp3 nodes and is kicked by the input pair as in a
conversion. Only the ramp input differs: a source follows the model ramp of the
reading from each release, so the comparator is driven at the mode's own slope.

dV_k is the model ramp's level at the cmp edge (1.0 V, the bridge threshold)
less vin as it settled before the release. It holds the designed offset, the
delay at that slope and the kick of the input pair on vin. At tt in fast mode
the three readings trip 89.90 mV, 90.01 mV and 91.57 mV above the settled vin,
and vin has moved 0.05 mV, 0.80 mV and 3.11 mV by the time of the edge. The
1.7 mV between the ground and Vp3 readings is about 0.7 count, which a single
comparator constant would miss.

## Model bench

The `model` command bench lists the four leaf cells, so it simulates the
extracted core with the ramp, mux and comparator schematics. At each corner it
runs, in this order: the ramp transient, the ramp node run from the transient's
settled state, the comparator run, and one transistor fast conversion with the
sequencer in d_cosim. The block runs share nothing with the conversion. In the
runs below the block runs took 1.4 to 2 minutes and the conversion 12 to 17
minutes, while a full CI run shared the machine (the conversion alone takes
about 6 minutes on an idle core), so the bench is given 90 minutes.

The conversion deck measures each release of ramp_reset and each cmp edge, so
the transistor crossing before flooring is known as well. A crossing counts
from the last clock edge before the release, where the clock crosses 1.0 V.

| Figure | Meaning |
|---|---|
| dp_error_pct | The row's figure: model Dp - D0 against transistor Dp - D0, fast mode, in % |
| model_span_unquantized | Model Dp - D0 before flooring, in counts |
| transistor_span_unquantized | The same from the conversion's crossing times |
| span_error_counts | Their difference |
| crossing_error_READING_counts | Model crossing less transistor crossing of each reading, in counts |
| model_d0, model_dn, model_dp, transistor_d0, ... | The codes of both |
| trip_READING_mv, kick_READING_mv | dV_k, and how far vin moved by the cmp edge |
| ramp_capacitance_READING_pf | C_k |
| leg_current_ua, leg_resistance_gohm, ramp_start_mv | I_hold, R_out, V_start |
| ramp_check_ns | Largest gap between the model ramp and the ramp transient at its samples up to 0.57 V, one capacitance over that swing |
| vn1_mv, vp3_mv | Vn1 and Vp3 of the ramp node run |

A run fails if ngspice reports an error, a measure is missing, the reference
does not start, cmp is high at a release, vin does not settle at ground in the
ground reading, the leg current moves with the selected input, the DC run lands
in another state than the transient, or the conversion overflows.

## Results

All figures are from `signoff sim -j 1 signoff/zapthermo.toml model --corner
CORNER`, with the extracted core and the ramp, mux and comparator as
schematics. The row allows 2 %.

| Corner | dp_error_pct | Dp - D0, model / transistor | Before flooring, model / transistor | Crossing error, ground / Vn1 / Vp3 (counts) |
|---|---|---|---|---|
| tt | 0 % | 142 / 142 | 141.98 / 142.04 | 0.002 / -0.197 / -0.060 |
| ss | 0 % | 147 / 147 | 146.48 / 146.32 | -0.154 / 0.033 / 0.008 |
| ff | 0.72 % | 137 / 138 | 137.63 / 137.91 | -0.099 / -0.136 / -0.380 |

At tt and ss the model gives the transistor codes exactly (D0 39, Dn 205,
Dp 181 at tt and D0 41, Dn 272, Dp 188 at ss). At ff it gives D0 37, Dn 150
and Dp 174 against the transistors' Dp of 175. The transistor Vp3 crossing
lies 0.23 count past a clock edge there, and the model places it 0.38 count
early, so Dp falls one count short. The bench's own transistor conversion
finished at every corner on the extracted core, in 31.2 us at tt from start to
done.

| Block figure | tt | ss | ff |
|---|---|---|---|
| Vn1, Vp3 (mV) | 394.0, 336.3 | 446.7, 281.6 | 336.4, 407.7 |
| Fast leg current (uA), output resistance (GOhm) | 0.872, 1.74 | 0.792, 1.33 | 0.969, 1.96 |
| Ramp node, ground / Vn1 / Vp3 reading (pF) | 18.39 / 18.34 / 18.34 | 20.59 / 20.51 / 20.53 | 16.30 / 16.27 / 16.29 |
| Start level (mV) | 0.21 | 0.23 | 0.21 |
| Trip above settled vin, ground / Vn1 / Vp3 (mV) | 89.90 / 90.01 / 91.57 | 76.49 / 77.20 / 77.96 | 104.94 / 105.25 / 106.89 |
| vin moved by the cmp edge, ground / Vn1 / Vp3 (mV) | 0.05 / 0.80 / 3.11 | 0.05 / 0.81 / 2.46 | 0.05 / 0.97 / 3.68 |
| Model ramp against the ramp transient (ns) | 6.9 | 4.4 | 13.3 |

The architecture's budget for the model (Budgets, other rows) is 0.25 count
before flooring. The span error is within that at tt and ss, and 0.28 count at ff, where the Vp3 crossing is the
largest single error. The largest gap between the model ramp and the ramp
transient is also at ff (13 ns, about a quarter count), which points at the
straight-line leg or the single capacitance over the swing; this has not been
traced further.

## What the model leaves out

The ramp leg is a straight line in V, and each reading's capacitance is one
value over its swing; at tt the model ramp stays within 7 ns of the ramp
transient up to 0.57 V. The comparator's trip is taken at the corner's
temperature only, so a model run over temperature (make trim) holds dV_k
fixed while the slope and vin change. Noise is not modelled, and the
comparator's random offset, which is common to the three readings, cancels.
