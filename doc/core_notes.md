# Core notes

The core is an Oguey resistorless reference, after *Architecture and Cells for
Micropower Temperature Sensors* (Sections 3 and 4). A weak-inversion pair of
nfet_01v8 units (one against eight, each W 80 L 2) puts V4 across a triode
nfet_01v8_lvt, whose gate line is set by a saturated nfet_01v8_lvt gate device.
Low-voltage cascoded mirrors of pfet_01v8_lvt W 16 L 8 units with W 8 L 2
cascodes copy the current into every branch. The mirror-input branch and the
cascode-bias branch have NMOS cascodes on the gate line, so their drains no
longer follow vdd. Vn1 comes from a diode-connected nfet_01v8_lvt (W 32 L 4) in
weak inversion, and Vp3 from a replica divider on its own mirror branch. A
host input pd turns the whole core off.

## Sizing for curvature

Curvature of Theta x against a + b x is what the two-point trim can't remove,
so the core is sized for it first.

The pair's unit side runs at 10.3 nA/um, where the nfet_01v8 table at L 2 gives
gm/ID 24.3 against a peak of 26.5, an inversion coefficient of 0.09. The eight
units on the other side run eight times deeper. V4 then stays at 1.19 to 1.20
times U_T ln 8 over the range and V4/T moves by only 0.4 %. The factor of 1.2
does not go away deeper in weak inversion. A DC run of the pair alone with ideal
1 uA sources (tt, 27 C) gave 1.211 with both drains at the gate voltage and
1.229 with the eight-unit drains at 0.7 V. So only about 0.02 of it is drain
bias, and the rest is the model's own (that run used W 160 L 4 units of the
same W/L). The kit's subthreshold slope factor
is larger than its body-effect factor, which scales V4 by a constant. A
constant factor keeps V4 proportional to T, so it does no harm.

The gate device, the triode device and the divider are all built from one
unit, an nfet_01v8_lvt of W 5.6 L 40 (224 um2). They then share one model bin
and one mobility law, and the ratios are unit counts. The gate device is three
units in series and the triode device one unit, so the Oguey ratio is H = 3. The
divider is one saturated unit on top of six in triode (alpha = 6/7). With
square-law devices

    Vp3 / V4 = sqrt(7/3) (1 - sqrt(1/7)) / (1 - sqrt(2/3))

which is 5.18, and the simulated ratio is 5.24. The kit's bins end at L 20.2,
so each unit is two W 5.6 L 20 devices in series, drawn as one island with two
gates, and each device keeps its own mismatch draw.

The reference current rises with temperature, 10 % to 11 % from -20 C to
85 C, as the Oguey law predicts. The residual of the sweep after the stated
trim (-5 C and 70 C), before mismatch and quantization, is 0.22 C at tt,
0.22 C at ss and 0.19 C at ff, against 1.3 C to 1.4 C for the first cut. Vn1's
own bend, against an exactly PTAT Vp3, gives 0.32 C, 0.31 C and 0.35 C.

The strong-inversion unit was W 2.8 L 20 until the noise cut below. The W 5.6
unit falls in another nfet_01v8_lvt bin (W 5 um to 7 um against 1 um to
3 um), which raised the reference current by 8 % at -20 C and 4 % at 85 C and
cut its rise from 15 % to 11 %. Vp3/V4 still spans only 1.1 % over the range,
and the residual moved by less than 0.05 C at every corner, so the curvature
sizing stands.

The pair was first drawn up as W 160 L 4 units. Its gate then carried four
times the capacitance, and the reference was still 7 % low 10 us after the
supply ramp, so a conversion started at power-up missed the restart row (design
notes). L 2 at the same W/L settles within 0.05 % 5 us after the ramp.

## Flicker noise

In quiet mode sixteen fine conversions are averaged, which removes the noise
that changes from one reading to the next but not the core's flicker noise,
which is common to all of them. The mirror units and the strong-inversion
unit therefore have four times their former gate area at the same W/L (W 16
L 8 against W 8 L 4, and W 5.6 L 40 against W 2.8 L 20), which cuts their
flicker noise power by four and leaves their operating points alone. The
cascodes stay at W 8 L 2, since their noise hardly reaches the output.

The split below is the core's noise on the theta probe of the fine noise
bench (vn1 less theta times vp3), from 0.1 Hz to 300 Hz, summed by device
group from the per-device densities of `signoff sim signoff/zapthermo.toml
noise_fine --corner tt --schematic` (estimate from .noise, schematic core).

| Device group | Before, share | After, share |
|---|---|---|
| Triode device | 54 % | 37 % |
| Mirrors | 19 % | 14 % |
| Ratio-8 pair and bias sink | 14 % | 39 % |
| Divider | 6 % | 5 % |
| Gate device | 6 % | 4 % |
| Vn1 diode, cascodes, start-up, pd | under 1 % | under 1 % |
| Total, uV rms | 58.7 | 35.8 |

The core's noise power below 300 Hz fell by 2.7 times, against the 1.9 that
the quiet stretch row needs, and the pair, which was left as it is, is now as
large a source as the triode device. The figures referred to temperature are
in the results.

## Start-up

The pull-up (pfet_01v8_lvt, W 0.42 L 20) has its gate on the gate line. At zero
current it raises the kick node, which pulls both vbp and vbpc down. The kick
node is released only when two series pull-downs both conduct, one gated by the
gate line and one by the pair's gate. The pair's gate is the slowest node of the
loop, and a start-up that watched only the gate line let go while the pair was
still nearly off (design notes). Once up, the kick node rests a few
millivolts above ground, and the standard-Vt devices that it drives
stay off.

With the noise cut, the mirror gates on vbp have 768 um2 of gate area against
192 um2 before, and the gate line carries eight strong-inversion devices of
112 um2 each. The wake runs below show that the slowest part of the settling
is now the loop itself, with a time constant of 3.7 us at tt 27 C (fitted to
the last decade of the wake), not the start-up's pull-down on vbp. The kick
still pulls the lines down within a microsecond, and the start-up row is met
with a margin of 16 times (0.121 % at worst against 2 %, extracted core, CI
run of commit 9930d74), so
the start-up keeps its sizes. A weaker kick was tried and is in the design
notes.

## Power-down

With pd high the core draws only leakage. The mirror and cascode gate lines
(vbp, vbpc) go to vdd, the pair's gate and the gate line to vss, and the kick
node is held low. The start-up pull-up conducts whenever the gate line is
low, so it has a switch of its own (xstart_enable) between it and vdd. The core
derives pd_b itself. Every switch only holds a node, so none needs a sized
current, and standard-Vt devices at L 1 keep the leakage that the running
reference sees at picoamperes (nfet_01v8 and pfet_01v8 ff tables at VGS 0).

| Device | Type, W / L (um) | Function |
|---|---|---|
| xpd_invert_n, xpd_invert_p | nfet_01v8 and pfet_01v8, 0.42 / 1 | pd_b from pd; L 1 because the drawing needs room for the poly contact |
| xpd_mirror | pfet_01v8, 0.42 / 1 | vbp to vdd |
| xpd_cascode | pfet_01v8, 0.42 / 1 | vbpc to vdd |
| xpd_pair | nfet_01v8, 0.42 / 1 | pair_gate to vss |
| xpd_gate | nfet_01v8, 0.42 / 1 | gate_line to vss |
| xpd_kick | nfet_01v8, 0.42 / 1 | kick node held low |
| xstart_enable | pfet_01v8, 0.42 / 1 | opens the pull-up's path from vdd |

The standby current and the settling after pd falls come from a deck of our
own, not a bench: the extracted core with the ramp, mux and comparator
schematics as loads, the core on its own supply source, pd driven through
1 kOhm, gear integration and reltol 1e-4. The current is read from an
operating point with pd held high, and from the transient, averaged from
80 us to 100 us after pd rose, where it is still falling as floating nodes
charge. The running current is averaged over the 10 us before pd rises.

| Corner | Standby current, operating point, nA | Standby current, transient, nA | Running current, uA |
|---|---|---|---|
| tt 1.8 V, 27 C | 0.036 | 1.02 | 6.55 |
| tt 1.8 V, -20 C / 85 C | 0.023 / 0.63 | 0.97 / 0.74 | 6.22 / 6.93 |
| ss 1.62 V, -20 C / 85 C | 0.020 / 0.13 | 0.89 / 0.22 | 6.01 / 6.69 |
| ff 1.98 V, -20 C / 85 C | 0.029 / 3.64 | 0.99 / 3.82 | 6.58 / 7.29 |

The core's own configuration holds the operating-point figure as a row,
core_pd_current (at most 0.1 uA, the standby bench, extracted core at every
corner and at -20 C and 85 C). On the compacted drawing it reads 0.63 nA at
tt, 0.13 nA at ss and 3.65 nA at ff, each at 85 C (`signoff sim -j 1
signoff/zapthermo_core.toml standby` at each corner, extracted core). The
planted fault that leaves the start-up out of the power-down draws 198 uA to
297 uA there at tt (the same command on a patched copy).

The settling time is measured from pd falling to the last sample of the ibias
copy outside 0.05 % (and 2 %) of its value 90 us later, which agrees with its
value before pd within 0.001 %.

| Corner | To 2 %, us | To 0.05 %, us |
|---|---|---|
| tt 1.8 V, 27 C | 13.9 | 27.6 |
| tt 1.8 V, -20 C / 85 C | 13.0 / 14.7 | 25.7 / 29.3 |
| ss 1.62 V, -20 C / 85 C | 12.7 / 14.2 | 25.1 / 28.7 |
| ff 1.98 V, -20 C / 85 C | 13.4 / 15.0 | 26.4 / 29.8 |

The first ramp release after a wake must find the reference within 0.05 %, so
the wake count and the 65 cycles before that release must cover 30 us, which
is 600 cycles of 50 ns. The settling after a supply ramp is of the same
length, since both start from a reference with no current.

## Results

The voltages, slopes, curvature and headroom come from `make sweep` on the
schematic, which loads ibias with an NMOS diode. The start-up row comes from
`signoff sim -j 1 signoff/zapthermo_core.toml startup --corner CORNER` on the
extracted core with the ramp, mux and comparator schematics as loads.

| Figure | tt | ss | ff |
|---|---|---|---|
| Reference current (ibias copy) at -20 C / 85 C, 1.8 V, uA | 0.879 / 0.973 | 0.864 / 0.954 | 0.895 / 0.996 |
| Vn1 at -20 C / 85 C, 1.8 V, V | 0.431 / 0.356 | 0.449 / 0.374 | 0.412 / 0.337 |
| Vp3 at -20 C / 85 C, 1.8 V, V | 0.282 / 0.405 | 0.282 / 0.404 | 0.283 / 0.406 |
| V4 at -20 C / 85 C, 1.8 V, mV | 54.2 / 76.9 | 54.1 / 76.8 | 54.3 / 77.1 |
| V4 / (U_T ln 8) at -20 C / 85 C | 1.195 / 1.198 | 1.192 / 1.196 | 1.198 / 1.202 |
| Span of Vp3/T over the range, % | 1.36 | 1.34 | 1.52 |
| Span of Vp3/V4 over the range, % | 1.06 | 1.01 | 1.19 |
| dVn1/dT, fit over -20 C to 85 C, mV/K | -0.712 | -0.713 | -0.711 |
| Residual after the stated trim, 1.8 V, C | 0.222 | 0.223 | 0.192 |
| Start-up error 20 us after the ramp, -20 C / 85 C, extracted, % | 0.113 / 0.092 | 0.115 / 0.085 | 0.121 / 0.106 |
| Least stack spare at 1.62 V, V (Vp3 replica) | 0.325 | 0.416 | 0.196 (85 C) |

The start-up row comes from the core's configuration in the CI run of commit
9930d74 (extracted core, compacted drawing). The benches below are from the
channel's configuration in the same run, with the ramp, mux and comparator as
schematics and the ramp legs resized with the core. The noise figures are
estimates from .noise.

| Bench, figure | Limit | Before the noise cut (CI, 3c786a9) | This version, tt / ss / ff |
|---|---|---|---|
| noise_fine, temperature_rms_c | 0.1 C | 0.0667 / 0.0621 / 0.0724 C | 0.0576 / 0.0536 / 0.0645 C |
| noise_fine, core_c (one reading) | | 0.0417 C at tt | 0.0312 / 0.0324 / 0.0311 C |
| noise_fine, quiet_temperature_rms_c | 0.05 C (stretch 0.03 C) | 0.0326 / 0.0325 / 0.0306 C | 0.0226 / 0.0227 / 0.0224 C |
| noise_fine, quiet_core_c | | 0.0285 C at tt | 0.0176 / 0.0183 / 0.0162 C |
| supply, supply_sensitivity | 0.5 C | 0.117 C at tt, 0.148 C at ff | 0.076 / 0.094 / 0.092 C |
| trim, trim_error (ten samples, worst) | 2 C | 0.773 C (ss) | 0.598 / 0.596 / 0.668 C |
| trim, quiet_trim_error (ten samples, worst) | 0.5 C | 0.486 C (ss) | 0.256 / 0.284 / 0.210 C |
| convert_fast, theta_error_pct | 3 % | 0.163 % at tt | 0.552 / 0.111 / 0.300 % |

The quiet stretch row (0.03 C) is met at every corner and the fine stretch
row (0.05 C) at none. The fast conversion at tt now reads D0 38, Dn 195 and
Dp 172, against 39, 205 and 181 before, because the fast leg copies the
resized unit and the reference rose with the new model bin.

`make sweep CORNER=ss` prints the full temperature table, the curvature
figures and the headroom of every stack.

## Open points

The sweep's headroom check runs at 1.62 V, so at ff it is a crossing (ff, 85 C,
1.62 V) rather than the ff corner. There the mirror-input cascode sits 67 mV
inside triode and the Vp3 replica cascode sits at its saturation edge (8 mV
inside), because the pfet_01v8_lvt VSG falls to about 0.40 V. The mirror-input cascode sits
inside the diode connection of the mirror input, so its triode operation moves
the input device's VSD by some 30 mV against the outputs.

The design failures met in the core are kept in the design notes.
