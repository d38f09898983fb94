# Core notes

The core is an Oguey resistorless reference, after *Architecture and Cells for
Micropower Temperature Sensors* (Sections 3 and 4). A weak-inversion pair of
nfet_01v8 units (one against eight, each W 80 L 2) puts V4 across a triode
nfet_01v8_lvt, whose gate line is set by a saturated nfet_01v8_lvt gate device.
Low-voltage cascoded mirrors of pfet_01v8_lvt W 8 L 4 units with W 8 L 2
cascodes copy the current into every branch. The mirror-input branch and the
cascode-bias branch have NMOS cascodes on the gate line, so their drains no
longer follow vdd. Vn1 comes from a diode-connected nfet_01v8_lvt (W 32 L 4) in
weak inversion, and Vp3 from a replica divider on its own mirror branch.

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
unit, an nfet_01v8_lvt of W 2.8 L 20 (56 um2). They then share one model bin
and one mobility law, and the ratios are unit counts. The gate device is three
units in series and the triode device one unit, so the Oguey ratio is H = 3. The
divider is one saturated unit on top of six in triode (alpha = 6/7). With
square-law devices

    Vp3 / V4 = sqrt(7/3) (1 - sqrt(1/7)) / (1 - sqrt(2/3))

which is 5.18, and the simulated ratio is 5.24. The kit bins end at L 20, so
series units are the only way to a longer device, and each unit keeps its own
mismatch draw.

The reference current now rises with temperature, 15 % to 16 % from -20 C to
85 C, as the Oguey law predicts. The residual of the sweep after the stated
trim (-5 C and 70 C), before mismatch and quantization, is 0.22 C at tt,
0.23 C at ss and 0.15 C at ff, against 1.3 C to 1.4 C for the first cut. Vn1's
own bend, against an exactly PTAT Vp3, gives 0.31 C, 0.30 C and 0.40 C.

The pair was first drawn up as W 160 L 4 units. Its gate then carried four
times the capacitance, and the reference was still 7 % low 10 us after the
supply ramp, so a conversion started at power-up missed the restart row (design
notes). L 2 at the same W/L settles within 0.05 % 5 us after the ramp.

## Start-up

The pull-up (pfet_01v8_lvt, W 0.42 L 20) has its gate on the gate line. At zero
current it raises the kick node, which pulls both vbp and vbpc down. The kick
node is released only when two series pull-downs both conduct, one gated by the
gate line and one by the pair's gate. The pair's gate is the slowest node of the
loop, and a start-up that watched only the gate line let go while the pair was
still nearly off (design notes). Once up, the kick node rests a few
tens of millivolts above ground, and the standard-Vt devices that it drives
stay off.

## Results

All figures are from the schematic in ngspice. The start-up and supply rows come
from `signoff sim` on benches/startup.sp and benches/supply.sp, with the ramp,
mux and comparator cells as loads. The voltages, slopes, curvature and headroom
come from `make sweep`, which loads ibias with an NMOS diode.

| Figure | tt | ss | ff |
|---|---|---|---|
| Reference current (ibias copy) at -20 C / 85 C, 1.8 V, uA | 0.815 / 0.935 | 0.793 / 0.908 | 0.838 / 0.969 |
| Vn1 at -20 C / 85 C, 1.8 V, V | 0.428 / 0.354 | 0.446 / 0.371 | 0.410 / 0.336 |
| Vp3 at -20 C / 85 C, 1.8 V, V | 0.282 / 0.405 | 0.282 / 0.404 | 0.283 / 0.408 |
| V4 at -20 C / 85 C, 1.8 V, mV | 54.1 / 76.8 | 54.0 / 76.7 | 54.2 / 77.1 |
| V4 / (U_T ln 8) at -20 C / 85 C | 1.192 / 1.197 | 1.189 / 1.194 | 1.196 / 1.202 |
| Span of Vp3/T over the range, % | 1.51 | 1.47 | 1.88 |
| Span of Vp3/V4 over the range, % | 1.09 | 1.04 | 1.36 |
| dVn1/dT, fit over -20 C to 85 C, mV/K | -0.703 | -0.704 | -0.700 |
| Residual after the stated trim, 1.8 V, C | 0.215 | 0.227 | 0.148 |
| Supply shift as temperature, C | 0.116 | 0.145 | 0.147 |
| Reference current change over supply, % | 0.14 | 0.20 | 0.11 |
| Start-up error 20 us after the ramp, worst of -20 C and 85 C, % | below 0.001 | below 0.001 | below 0.001 |
| Least stack spare at 1.62 V, V (Vp3 replica) | 0.330 | 0.420 | 0.201 (85 C) |

`make sweep CORNER=ss` prints the full temperature table, the curvature
figures and the headroom of every stack, and `signoff sim
signoff/zapthermo.toml startup --corner ss` runs the start-up bench.

## Open points

The sweep's headroom check runs at 1.62 V, so at ff it is a crossing (ff, 85 C,
1.62 V) rather than the ff corner. There the mirror-input cascode sits 76 mV
inside triode and the Vp3 replica cascode sits at its saturation edge (1 mV
inside), because the pfet_01v8_lvt VSG falls to about 0.40 V. The mirror-input cascode sits
inside the diode connection of the mirror input, so its triode operation moves
the input device's VSD by some 30 mV against the outputs.

The design failures met in the core are kept in the design notes.
