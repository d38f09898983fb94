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
schematics, after each reading started from its settled vin (below). The row
allows 2 %.

| Corner | dp_error_pct | Dp - D0, model / transistor | Before flooring, model / transistor | Crossing error, ground / Vn1 / Vp3 (counts) |
|---|---|---|---|---|
| tt | 0 % | 142 / 142 | 142.02 / 142.04 | 0.002 / -0.175 / -0.018 |
| ss | 0 % | 147 / 147 | 146.48 / 146.32 | -0.154 / 0.034 / 0.006 |
| ff | 0 % | 138 / 138 | 137.80 / 137.91 | -0.099 / -0.120 / -0.208 |

The model gives the transistor codes exactly at every corner (D0 39, Dn 205,
Dp 181 at tt, D0 41, Dn 272, Dp 188 at ss, and D0 37, Dn 150, Dp 175 at ff).
The bench's own transistor conversion finished at every corner on the
extracted core, in 31.2 us at tt from start to done. The bench took 290, 238
and 275 processor-seconds at tt, ss and ff (extraction included, KLU in its
three transients), against 343 at ff with the default solver.

| Block figure | tt | ss | ff |
|---|---|---|---|
| Vn1, Vp3, DC (mV) | 394.0, 336.3 | 446.7, 281.6 | 336.4, 407.7 |
| Vn1, Vp3, settled at release, less DC (mV) | 0.05, 0.10 | 0.00, -0.00 | 0.05, 0.51 |
| Fast leg current (uA), output resistance (GOhm) | 0.872, 1.74 | 0.792, 1.33 | 0.969, 1.96 |
| Ramp node, ground / Vn1 / Vp3 reading (pF) | 18.39 / 18.34 / 18.34 | 20.59 / 20.51 / 20.53 | 16.30 / 16.27 / 16.29 |
| Start level (mV) | 0.21 | 0.23 | 0.21 |
| Trip above settled vin, ground / Vn1 / Vp3 (mV) | 89.90 / 90.01 / 91.57 | 76.49 / 77.20 / 77.96 | 104.94 / 105.25 / 106.89 |
| vin moved by the cmp edge, ground / Vn1 / Vp3 (mV) | 0.05 / 0.80 / 3.11 | 0.05 / 0.81 / 2.46 | 0.05 / 0.97 / 3.68 |
| Model ramp against the ramp transient (ns) | 6.9 | 4.4 | 13.3 |

The architecture's budget for the model (Budgets, other rows) is 0.25 count
before flooring. The span error is now within it at every corner: -0.021,
0.160 and -0.110 count at tt, ss and ff.

### The span error at ff

Until the fix below, the model's Dp - D0 at ff was 137.63 counts before
flooring against the transistors' 137.91, so -0.281 count and Dp 174 against
175 (dp_error_pct 0.72 %). To split it, we ran a copy of the bench's
conversion deck at ff that also saves the ramp node and vin, and compared each
reading with the model, term by term:

| Term | Ground | Vn1 | Vp3 |
|---|---|---|---|
| Release delay after the clock edge (ramp_reset at 0.9 V) | 1.77 ns | 1.77 ns | 1.77 ns |
| Transistor trip above settled vin, less the model's | 0.43 mV | 0.39 mV | 0.42 mV |
| Settled vin in the conversion, less the model's DC level | 0 | 0.03 mV | 0.38 mV |
| Model ramp at the transistor's crossing level, ahead of the transistor ramp | -2.2 ns | -0.2 ns | 5.5 ns |
| Crossing error before the fix, model less transistor | -0.099 | -0.136 | -0.380 count |

The release delay and the 0.4 mV of extra trip are common to the three
readings and cancel. The synchronizer is the same in both. What is left is
the Vp3 reading's. Its vin settles 0.38 mV above the DC Vp3, because the
divider node is still recovering from the select's charge 64 cycles after it
was selected, and the model took Vp3 from the DC run while counting the trip
from the settled vin. That is 0.13 count. The model ramp also runs 5.5 ns
ahead of the transistor ramp over the Vp3 swing and 2.2 ns behind it over the
ground swing, which is another 0.15 count. It comes from the ramp node's
capacitance, taken at 15 DC levels with the Vp3 input selected, which changes
by 0.21 pF between 0.1 V and 0.15 V.

The fix is the first term. Each reading now starts from vin as it settled in
the comparator run (vn1_settling_mv and vp3_settling_mv give the difference),
which at ff is 0.51 mV above the DC Vp3. The span error at ff went from -0.281
to -0.110 count, and the codes now match. The second term is left; the
capacitance table would need more levels near each reading's trip to follow it.

## Quiet mode

In quiet mode the sequencer runs N fine conversions back to back (ground,
Vn1, Vp3, then again) and adds each code into its own 18-bit sum. The host
reads

    Theta = (S_n - S_0) / (S_p - S_0)

The model builds the sums from one conversion's crossing times t_k (the
conversion above, fine mode), because Vn1, Vp3, the leg and the trip points
move far less over the 2 ms of a run than one count. Conversion i of the run
(i = 0 to N - 1) is dithered twice:

    D_k,i = min(floor(t_k f_clk + phase + 0.5 (i mod 2) + n_k,i) + 2, limit)
    S_k   = sum over i of D_k,i

The 0.5 is the sequencer's own dither: in odd conversions the ramp reset is
released half a clock period (25 ns) after the edge that releases it in even
ones, on the same count grid, so odd conversions read about half a count more.
It is common to the three readings of a conversion and cancels in Theta like
any delay. n_k,i is a normal draw with the rms of reading k's
reading-to-reading noise, drawn afresh for every code from a generator with
the fixed seed 1. phase is the grid phase of the trim bench (trim notes).

Only noise that changes from one conversion to the next dithers the codes.
The core's flicker noise is correlated over milliseconds, so it moves all N
readings of a run together and is left out of n. For each reading we take the
noise bench's own spectra of the comparator, mux and core above 1/Tc, the
fine leg's current noise as half the variance of the difference between one
ramp and the same ramp a conversion later, and the reset kT/C. They are
referred to the crossing and divided by the fine ramp's slope. The leg's white
noise is independent from one ramp to the next, so each code keeps all of it.
The noise bench prints the figures as reading_noise_READING_counts, and the
model holds them as constants per process corner:

| Corner | Ground | Vn1 | Vp3 | Tc |
|---|---|---|---|---|
| tt | 0.061 | 0.320 | 0.294 | 132.1 us |
| ss | 0.065 | 0.413 | 0.319 | 152.3 us |
| ff | 0.058 | 0.246 | 0.273 | 115.6 us |

The figures are rms counts from `signoff sim -j 3 signoff/zapthermo.toml
noise_fine --corner tt,ss,ff` on commit 364f16a, with all four analog cells
extracted (an estimate from .noise), each at its corner's temperature. The
model uses them over the whole range. The ground reading's ramp is only about
20 mV long, so it sees about a fifth of the noise of the others, and it is the
code least smoothed by the noise.

The quiet reading is trimmed like a single one, with its sums at the trim
points, and the host adds one fixed curvature term:

    T_2p = 300 K a / (Theta - b) - 273.15
    T    = T_2p + c (T_2p - T1) (T_2p - T2)

c is zero at the two trim temperatures T1 and T2, so it leaves the trim
itself alone. It is QUIET_CURVATURE in the model, the same for every part and
never trimmed, and `make trim` fits it to the nominal sweeps of tt, ss and ff
before quantization (no mismatch, schematic core), as the c that gives the
least largest error over the three. The specification's trim rows keep the
plain two-point equation.

## Noise of the quiet reading

The noise bench refers each block's noise to the crossing of one reading as
before (each reading's transfer through the comparator, the ramp leg's noise
weighted by its integration over the ramp). Averaging N readings one
conversion period Tc apart multiplies every spectrum by

    |H_N(f)|^2 = (sin(pi f N Tc) / (N sin(pi f Tc)))^2

which is 1 at DC and at every multiple of 1/Tc, and falls to 1/N on average
above 1/(N Tc). White noise therefore falls as 1/N, and flicker noise well
below 1/(N Tc) (about 450 Hz at N = 16) does not fall at all. The post script
follows the ripple of H_N point by point up to 64/Tc, on a linear grid with 16
points per ripple, and takes its mean 1/N above that. The reset kT/C of each
reading is independent from one conversion to the next, so it falls as 1/N.
The core's noise on Vn1 and Vp3 is referred together as before, with the same
weight.

The bench derives Tc from what it simulates: the three ramp times from the
reset level to each reading's static trip (ramp capacitance and leg current),
plus 67 clock cycles and the designed 3 us comparator delay per reading. It
prints Tc as conversion_period_us, the quiet reading's noise at N = 16 as
quiet_temperature_rms_c with each block's share beside it (quiet_core_c,
quiet_ramp_c, quiet_comparator_c, quiet_mux_c), and N = 4 and 64 as
quiet4_temperature_rms_c and quiet64_temperature_rms_c.

| Corner | One reading | Quiet, N = 4 | N = 16 | N = 64 | Core share at N = 16 | Ramp share at N = 16 |
|---|---|---|---|---|---|---|
| tt | 0.0667 C | 0.0450 C | 0.0326 C | 0.0270 C | 0.0285 C | 0.0154 C |
| ss | 0.0621 C | 0.0417 C | 0.0325 C | 0.0274 C | 0.0293 C | 0.0139 C |
| ff | 0.0724 C | 0.0445 C | 0.0306 C | 0.0246 C | 0.0256 C | 0.0164 C |

These are from the same runs as the reading noise above (extracted core,
estimates from .noise). The quiet row (0.05 C) is met at every corner, and the
stretch row (0.03 C) is missed by 2 % to 9 %. The core's share is what is
left: at N = 64 the core alone is 0.026 C at tt (0.023 C to 0.026 C over the
corners), so the stretch row needs the
core's low-frequency noise cut, not more averaging.

## What the model leaves out

The ramp leg is a straight line in V, and each reading's capacitance is one
value over its swing; at tt the model ramp stays within 7 ns of the ramp
transient up to 0.57 V. The comparator's trip is taken at the corner's
temperature only, so a model run over temperature (make trim) holds dV_k
fixed while the slope and vin change. The comparator's random offset, which
is common to the three readings, cancels.

A single conversion carries no noise in the model. In quiet mode each code
carries its reading's reading-to-reading noise as a normal draw, with the rms
of its corner's temperature over the whole range, and the draws of two codes
are independent; the slow noise that the N conversions share, which the noise
row counts, is left out because it does not dither. The N conversions of a
run see the same Vn1, Vp3 and ramp, so a drift within the run is not
modelled.

The comparator run keeps the sequence of the sequencer before the ground
preset: its ground reading holds ground through the whole reset, and ground is
raised at the first clock edge after reset rather than held from power-up. The
sequencer now spends the first 32 reset cycles of every ground reading on vn1.
In the CI run of commit 3c786a9 the model still gave the transistors' codes at
every corner (model_agreement 0 %, span error -0.021, 0.158 and -0.108 count at
tt, ss and ff), so the difference is below what the bench can see, but the
comparator run has not been changed to follow it.
