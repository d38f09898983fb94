# Converter notes

The converter is a single ramp read by a two-stage comparator through a three-way mux. Each cell is a
hand-written subcircuit in circuit/, drives its own switch gates through sky130_fd_sc_hd cells, and takes
its bias from the core (vbp and vbpc for the ramp, ibias for the comparator).

| Cell | Ports |
|---|---|
| zapthermo_ramp | vdd vss vbp vbpc fast fine reset ramp |
| zapthermo_mux | vdd vss vn1 vp3 sel_gnd sel_vn1 sel_vp3 vin |
| zapthermo_comparator | vdd vss ibias ramp vin cmp |

## Ramp

The fast leg is a copy of the core's mirror unit (pfet_01v8_lvt W 8 L 4 with a W 8 L 2 cascode), so it gives
the core's 1 uA. The fine leg is close to one eighth of that unit's W/L (W 4.5 L 16 with a W 4.5 L 8 cascode), an eighth stronger than an exact eighth so that a fine conversion at ss stays within 170 us. Both legs
always conduct. An nfet_01v8_lvt switch steers each leg onto the ramp when its pin is high, and an nfet_01v8
switch dumps it to vss when the pin is low, so vbp and vbpc carry the same load in every mode and phase.
The ramp capacitor is ten cap_mim_m3_1 of 30 um x 30 um (about 18 pF at nominal). An nfet_01v8 W 2 L 0.15
holds the ramp at vss during reset.

The steering switches onto the ramp are lvt devices, because a standard nfet_01v8 with its gate at 1.62 V
is close to cut-off with its source at 0.75 V at ss. They are drawn at L 0.5 to keep the off leg's leakage
small against the 125 nA fine current at ff.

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

## Results

Comparator figures are from `signoff sim signoff/zapthermo.toml comparator --corner CORNER` on the
schematic of this version, with the real core as the bias source. The ramp ran at 5 mV/us. The spread of
the offset is over the bench's ten fixed-seed mismatch samples; only the tt samples are judged in CI.

| Figure | tt | ss | ff |
|---|---|---|---|
| Bias current from the core (uA) | 0.872 | 0.792 | 0.970 |
| Comparator supply current, bias excluded (uA) | 2.45 | 2.19 | 2.76 |
| Trip offset, 0 V input (mV) | 37.76 | 34.05 | 41.17 |
| Trip offset, 0.5 V input (mV) | 37.70 | 34.11 | 40.82 |
| Offset difference (mV) | 0.059 | 0.062 | 0.349 |
| Part of the offset not linear in the input level, at 0.3 V (mV) | -0.024 | 0.015 | -0.088 |
| Pair margin at 0 V input (mV) | 338 | 532 | 121 |
| Folding node at 0 V input, vin side (mV) | 93 | 79 | 110 |
| Trip offset at 0 V input, sigma over ten samples (mV) | 1.11 | 1.22 | 1.07 |
| Least trip offset over ten samples and three inputs (mV) | 36.3 | 32.4 | 39.8 |

The offset difference met the 0.5 mV row at ff only once the folding nodes were lowered (0.64 mV before,
design notes). A scratch deck of the earlier version, with an ideal 1 uA bias and twelve seeds, gave a
static trip offset of 21.3 mV at tt (18.3 mV ss, 23.5 mV ff) and a DC random sigma of 1.83 mV at tt; these
were not run again. The comparator's noise enters the fine-mode noise estimate, where it gives 0.011 C at tt.

Ramp figures are from benches/ramp.sp, which is not a sign-off bench. It was run in ngspice with the kit's
corner models, the core as bias and the comparator on the ramp (vin at 0.3 V), through the sequence reset,
fast ramp, reset with a switch to fine mode, fine ramp.

| Figure | tt | ss | ff |
|---|---|---|---|
| Fast ramp, counts for 0.7 V at 20 MHz | 268 | 282 | 245 |
| Fine ramp, counts for 0.7 V at 20 MHz | 2169 | 2292 | 1985 |
| Pedestal at release (mV) | 2.80 | 2.75 | 3.00 |
| Deviation at 0.75 V from the line through 0.1 V and 0.4 V (mV) | -1.48 | -1.23 | -1.49 |
| Step on vbp when fast and fine toggle (mV) | 0.022 | 0.075 | 0.030 |
| Step on vbpc when fast and fine toggle (mV) | 0.020 | 0.262 | 0.026 |

With an ideal 1 uA bias and no comparator on the ramp (a scratch deck), the deviation at 0.75 V is under 0.1 mV at every corner,
so most of the figure above is the comparator's input capacitance changing once the ramp passes vin. That
happens after the trip and does not enter the code.

The design failures met in these cells are kept in the design notes.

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
