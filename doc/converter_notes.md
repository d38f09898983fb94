# Converter notes

The converter is a single ramp read by a two-stage comparator through a three-way mux. Each cell is a
hand-written subcircuit in circuit/, drives its own switch gates through sky130_fd_sc_hd cells, and takes
its bias from the core (vbp and vbpc for the ramp, ibias for the comparator).

| Cell | Ports |
|---|---|
| zapthermo_ramp | vdd vss vbp vbpc fast fine reset ramp |
| zapthermo_mux | vdd vss vn1 vp3 sel_gnd sel_vn1 sel_vp3 vin |
| zapthermo_comparator | vdd vss ibias ramp vin cmp pd |

## Ramp

The fast leg is a copy of the core's mirror unit (pfet_01v8_lvt W 16 L 8 with a W 8 L 2 cascode), so it
carries the core's unit current, 0.92 uA at tt. The fine leg is a pfet_01v8_lvt mirror of W 9 L 32 with a
W 9 L 16 cascode. The kit's pfet_01v8_lvt bins end at L 20, so the L 32 mirror is two W 9 L 16 devices in
series. Its W/L is one eighth of the unit's times 1.125, and in simulation it carries 1/7.2 of the fast
leg (128 nA against 923 nA at tt), so a fine conversion at ss and -20 C stays within 170 us. Both legs
always conduct. An nfet_01v8_lvt switch steers each leg onto the ramp when its pin is high, and an nfet_01v8
switch dumps it to vss when the pin is low, so vbp and vbpc carry the same load in every mode and phase.
The ramp capacitor is ten cap_mim_m3_1 of 30 um x 30 um (about 18 pF at nominal). An nfet_01v8 W 2 L 0.15
holds the ramp at vss during reset.

The fine leg has four times the gate area of the earlier leg (W 4.5 L 16 with a W 4.5 L 8 cascode) at the
same W/L, to cut its own flicker noise. The gain is small, because in the conversion band the leg's own
noise is almost all channel noise, and most of the ramp's noise is the core's current noise mirrored
through vbp (see Noise of the fine reading below).

The steering switches onto the ramp are lvt devices, because a standard nfet_01v8 with its gate at 1.62 V
is close to cut-off with its source at 0.75 V at ss. They are drawn at L 0.5 to keep the off leg's leakage
small against the 137 nA fine current at ff.

## Mux

Three minimum-size nfet_01v8 switches (W 0.42 L 0.15), each behind a buf_1, connect vss, vn1 or vp3 to vin.
The sequencer gives break-before-make. The comparator's input gate (about 0.5 pF) is the only load. When
vn1 is selected after the ground reading, charge sharing pulls the sensor node down by about 0.2 V, and it
recovers through the diode's own impedance within about 130 ns, far inside the 64 reset cycles.

## Comparator

The first stage is a folded cascode. The pfet_01v8_lvt pair (units of W 2 L 8, four on vin and five on ramp)
sits under a 1 uA pfet_01v8 tail. Its drains fold into nfet_01v8 sinks of 1 uA each, whose nfet_01v8
cascodes feed a pfet_01v8_lvt mirror. The second stage is a pfet_01v8_lvt common-source stage with a 1 uA
nfet_01v8 sink, and a buf_1 gives cmp. The 1 uA from the core ends in the comparator's own nfet_01v8 diode,
which sets the sinks, the second-stage sink and (through one more branch and a pfet_01v8 diode) the tail.

The designed offset comes from the five-to-four ratio of the pair, so cmp rises once the ramp is about
20 mV (static, tt) above vin. The folding nodes sit near 0.1 V, which keeps the pair saturated at ff and
85 C with both inputs at ground, where the pair's source is only about 0.4 V above vss. The pair's wells
are on its common source. The mirror load and the sinks are long devices in strong inversion, because
their mismatch is referred to the input through their gm.

The comparator delay at the fine-mode slope is about 3 us, so the trip seen in a conversion is some 15 mV
above the static one. It is the same in the three readings and cancels with D0.

### Power-down

In power-down the core's current is gone and ibias only floats low, so without help every node of the
comparator settles wherever leakage puts it. A run of the comparator without its power-down devices, with
ibias left floating, put the second stage at 0.21 V at tt and at 1.98 V at ff and 85 C, where cmp was high.
Four devices now set every node that reaches the output when pd is high:

| Device | Size | What it does in power-down |
|---|---|---|
| xpd_invert | sky130_fd_sc_hd__inv_1 | gives pd_n for the PMOS switch |
| xpd_bias | nfet_01v8 W 0.42 L 1 | holds ibias at vss, so the sinks, the tail (through pbias) and the cascode gate line stay off |
| xpd_first | pfet_01v8 W 0.42 L 0.15 | pulls first to vdd, which turns the second-stage PMOS off |
| xpd_second | nfet_01v8 W 0.42 L 0.15 | pulls second to vss, so the output buffer draws no crossbar current and cmp is low |

With pd low all four are off. xpd_bias is long to keep its leakage out of the 1 uA bias at ff and 85 C. The
switches on first and second are minimum size, because each adds under 1 fF to a node that carries
about 34 fF of wire in the drawn comparator (comparator layout notes). The benches of single blocks tie the comparator's pd to 0. In the channel it shares the pd
port with the core, which the sequencer's power_down drives in the channel benches.

## Results

Comparator figures are from `signoff sim CONFIG comparator --corner CORNER -j 1` on the schematic of this
version, with the resized core as the bias source. CONFIG is a scratch copy of signoff/zapthermo.toml
without the core's layout entry, because the core's layout does not yet place its resized devices, so the
core is its schematic too. The ramp ran at 5 mV/us. The spread is over the bench's ten fixed-seed mismatch
samples at each corner; only the tt samples are judged in CI.

| Figure | tt | ss | ff |
|---|---|---|---|
| Bias current from the core (uA) | 0.923 | 0.863 | 0.996 |
| Comparator supply current, bias excluded (uA) | 2.59 | 2.39 | 2.84 |
| Trip offset, 0 V input (mV) | 37.86 | 34.05 | 41.52 |
| Trip offset, 0.5 V input (mV) | 37.80 | 34.11 | 41.17 |
| Offset difference (mV) | 0.059 | 0.062 | 0.353 |
| Part of the offset not linear in the input level, at 0.3 V (mV) | -0.024 | 0.025 | -0.147 |
| Pair margin at 0 V input (mV) | 338 | 533 | 121 |
| Folding node at 0 V input, vin side (mV) | 94 | 80 | 111 |
| Trip offset at 0 V input, sigma over ten samples (mV) | 2.21 | 2.24 | 2.20 |
| Least trip offset over ten samples and three inputs (mV) | 34.6 | 30.7 | 38.0 |

The sigma includes the core's own mismatch, which moves the bias current and with it the comparator's
delay. The offset difference met the 0.5 mV row at ff only once the folding nodes were lowered (0.64 mV
before, design notes). The power-down devices moved the offsets at tt by about 0.05 mV at most (same bench,
core before its resize, extracted). A scratch deck of the earlier version, with an ideal 1 uA bias and twelve
seeds, gave a static trip offset of 21.3 mV at tt (18.3 mV ss, 23.5 mV ff) and a DC random sigma of 1.83 mV
at tt; these were not run again.

The comparator's supply current in power-down comes from a scratch deck (not part of the project) with the
core and the comparator both in power-down, ibias connected to nothing but the two of them, ground on vin
and the ramp at vss. Each figure is the average from 40 us to 60 us after a 10 us supply ramp (transient,
schematic).

| Figure, power-down | tt, 27 C | ss, -20 C | ff, 85 C |
|---|---|---|---|
| Comparator supply current (nA) | 0.037 | 0.018 | 0.51 |
| cmp (V) | 0.000 | 0.000 | 0.000 |
| ibias (V) | 0.000 | 0.000 | 0.000 |

The same deck without the core, ibias left floating, gives the same comparator current to two digits.

Ramp figures are from benches/ramp.sp, which is not a sign-off bench. It was run with `signoff sim` on the
same scratch configuration (core schematic), the comparator on the ramp (vin at 0.3 V), through the
sequence reset, fast ramp, reset with a switch to fine mode, fine ramp. The design before the core's resize,
run the same way with its core extracted, gave 294.8, 363.1 and 235.2 fast counts and 2149, 2639 and 1729
fine counts at tt, ss and ff.

| Figure | tt | ss | ff |
|---|---|---|---|
| Fast ramp, counts for 0.7 V at 20 MHz | 278.6 | 333.5 | 228.9 |
| Fine ramp, counts for 0.7 V at 20 MHz | 2000 | 2385 | 1660 |
| Pedestal at release (mV) | 2.69 | 2.31 | 3.22 |
| Deviation at 0.75 V from the line through 0.1 V and 0.4 V (mV) | -1.54 | -1.28 | -1.21 |
| Step on vbp when fast and fine toggle (mV) | 0.022 | 0.011 | 0.033 |
| Step on vbpc when fast and fine toggle (mV) | 0.019 | 0.009 | 0.030 |

With an ideal 1 uA bias and no comparator on the ramp (a scratch deck), the deviation at 0.75 V is under 0.1 mV at every corner,
so most of the figure above is the comparator's input capacitance changing once the ramp passes vin. That
happens after the trip and does not enter the code.

The slowest fine conversion, `make convert MODE=fine CORNER=ss` (schematic, sequencer in d_cosim, 279 s of
processor time), read D0 124, Dn 1651 and Dp 1084 in 152.9 us from start to done, with theta 0.114 % from
Vn1/Vp3. Before the resize it took 167.1 us. The trim bench at ff on the same scratch configuration gives a
least fine-mode Dp - D0 of 739 at the nominal sample, above the 700 that quantization needs.

## Noise of the fine reading

The fine reading's noise is the noise bench's estimate from .noise (`signoff sim CONFIG noise_fine
--corner tt -j 1`). The ramp share is the noise of the fine leg's current, which carries the core's current
noise through vbp as well as the leg's own, plus kT/C. Each ramp integrates the leg's current over its own
window, so white current noise is independent from one reading to the next and each reading keeps all of it.
Only drift slower than a conversion cancels, because the three ramp times are in the ratio of the levels.

| This version, all four cells extracted | tt | ss | ff |
|---|---|---|---|
| Ramp share (C) | 0.0755 | 0.0709 | 0.0794 |
| Core share (C) | 0.0233 | 0.0247 | 0.0221 |
| Comparator share (C) | 0.0044 | 0.0044 | 0.0058 |
| One fine reading (C) | 0.0792 | 0.0752 | 0.0827 |
| Quiet reading, N = 16 (C) | 0.0251 | 0.0247 | 0.0249 |

The figures come from `signoff sim -j 3 signoff/zapthermo.toml noise_fine --corner tt,ss,ff` on commit
364f16a, and the shares are added in power. The ramp share is most of one reading, which therefore misses
the 0.05 C stretch row at every corner, while the quiet reading meets its 0.03 C stretch row. Split by block
with the same joint weighting of the three ramps, 87 % of the leg's noise power at tt (89 % at ss, 85 % at ff)
is the core's current noise mirrored through vbp, and the rest is the ramp cell's own. The split was taken
from the bench's .noise output with a one-off calculation that is not part of the project. The attempts on the
leg are in the design notes. Their figures came from the former estimate, which dropped the leg's noise below
1/170 us, and were not rerun.

## Quiet mode on transistors

With average[1:0] set, one start runs N conversions and the sequencer returns the sums of each reading,
so Theta is (Sn - S0)/(Sp - S0). `make convert MODE=fine AVERAGE=4 CORNER=ss` ran the whole channel in
ngspice (schematic cells, sequencer in d_cosim, KLU, one thread) on commit 3c786a9, with the ground preset
in the sequencer, and took 719 s of processor time for 668.2 us from start to done.

| Figure | ss, -20 C, fine, N = 4 |
|---|---|
| S0, Sn, Sp | 534, 7252, 4784 |
| Per conversion | 133.5, 1813.0, 1196.0 |
| Theta from the sums | 1.58071 |
| Vn1/Vp3 averaged over the run | 1.5828 (Vn1 0.44552 V, Vp3 0.28147 V) |
| Theta error | 0.133 % |
| Four conversions, start to done | 668.2 us |

The same run on the sequencer before the ground preset gave the same sums and a Theta error of 0.140 %
(852 s). The single fine conversion at ss reads D0 133, Dn 1813 and Dp 1196. The Dn and Dp sums are four times
those codes, and the D0 sum is two counts more, which is what the half-period dither of the two odd
conversions gives to a crossing that lies close to a count boundary.

The quiet bench of sign-off runs four fast conversions instead, on the extracted core. Its figures are in
the design notes, with the ground readings that follow a Vp3 trip.
