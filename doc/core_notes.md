# Core notes

The core is an Oguey resistorless reference, after *Architecture and Cells for
Micropower Temperature Sensors* (Sections 3 and 4). A weak-inversion pair of
nfet_01v8 units (one against eight, each W 16 L 4) puts about U_T ln 8 across a
triode nfet_01v8_lvt, whose gate line is set by a saturated nfet_01v8_lvt diode.
Low-voltage cascoded mirrors of pfet_01v8_lvt W 8 L 4 units with W 8 L 2
cascodes copy the current into every branch. The mirror-input branch and the
cascode-bias branch have NMOS cascodes on the gate line, so their drains no
longer follow vdd. Vn1 comes from a diode-connected nfet_01v8_lvt (W 16 L 4) in
weak inversion, and Vp3 from a replica divider of nfet_01v8_lvt units.

The kit's nfet_01v8_lvt bins stop at L 20, so the divider is built from six
units of W 2.9 L 20: one on top and five in series below it (alpha 5/6). With a
common gate, series units act as one device of the summed length, and every
unit still draws its own mismatch.

The start-up pull-up (pfet_01v8, W 0.42 L 20) has its gate on the gate line. At
zero current it charges the kick node, which pulls both vbp and vbpc down. Once
the gate line reaches its working level, an nfet_01v8 sense device clamps the
kick node, and the pull-up falls to subthreshold (2 nA at tt, 51 nA at ff 85 C
and 1.98 V).

## Results

All figures are from the schematic in ngspice. The start-up and supply rows come
from `signoff sim` on benches/startup.sp and benches/supply.sp, with the ramp, mux
and comparator cells as loads. The voltages, slopes and headroom come from
`make sweep`, which loads ibias with an NMOS diode. The loop time, the extra
start-up seeds and the core supply current were run with simple stand-in loads.

| Figure | tt | ss | ff |
|---|---|---|---|
| Reference current (ibias copy) at the corner, 1.8 V, uA | 0.979 | 1.061 | 0.936 |
| Vn1 at -20 C / 85 C, 1.8 V, V | 0.464 / 0.387 | 0.484 / 0.408 | 0.444 / 0.368 |
| Vp3 at -20 C / 85 C, 1.8 V, V | 0.275 / 0.352 | 0.281 / 0.359 | 0.269 / 0.346 |
| dVn1/dT, fit over -20 C to 85 C, mV/K | -0.73 | -0.73 | -0.73 |
| dTheta/dT, fit over -20 C to 85 C, 1/K | -0.0056 | -0.0056 | -0.0056 |
| Supply shift as temperature, C | 0.12 | 0.14 | 0.11 |
| Reference current change over supply, % | 0.11 | 0.13 | 0.10 |
| Start-up error at 30 us, -20 C and 85 C, % | below 0.002 | below 0.003 | below 0.002 |
| Least stack spare at 1.62 V, V (Vp3 replica) | 0.34 | 0.37 | 0.29 |
| Core supply current with ibias, uA (*) | 6.7 | 7.1 | 6.6 |
| Loop 63 % time after a 20 nA step into vbp, us (*) | 0.83 | 0.70 | 0.96 |

(*) Run before the gate and triode devices were enlarged to four times their
area (design notes); these two rows have not been run again since.

The start-up bench was also run, before that change, at ff with 1.62 V and at ss with 1.98 V, at both
temperature ends (`--at vdd=...`), and with stand-in loads at ss, -20 C and 1.62 V
with five mismatch seeds. Every case settled to within 0.01 %, and the mismatch
samples gave 0.90 uA to 1.09 uA.

`make sweep CORNER=ss` prints the full temperature table and the headroom of
every stack, and `signoff sim signoff/zapthermo.toml startup --corner ss` runs the
start-up bench.

## Open points

Vn1 falls by 0.73 mV/K, not the 1.2 mV/K of the budget. A steeper slope needs Vn1
deeper in weak inversion, about 0.15 V lower, which takes ff at 85 C below 0.30 V.
A wide nfet_01v8 diode (W 40 L 4) was also simulated. It gave -0.86 mV/K but
0.56 V at ss and -20 C, above the 0.55 V range. Theta still falls by 0.43 %/K at
27 C, against the 0.6 %/K that the noise and quantization budgets assume.

At ff and 85 C the mirror-input cascode sits 72 mV inside triode (VSD 0.08 V
against VDSAT 0.15 V), because the pfet_01v8_lvt VSG falls to about 0.40 V there.
This cascode sits inside the diode connection of the mirror input, so its triode
operation only moves the input device's VSD by about 30 mV against the outputs.
The output cascodes stay saturated and the supply row is met at ff, so we kept
the bias that meets the current limit at ss (see below).

The design failures met in the core are kept in the design notes.
