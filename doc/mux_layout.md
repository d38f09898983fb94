# Mux layout

The mux is drawn by `python/zapthermo/layout_mux.py` with gdstk, from the sizes
and nets of `circuit/zapthermo_mux.spice`, using the shared parts in
`python/zapthermo/layout_parts.py`. It holds three nfet_01v8 switches (W 0.42
L 0.15) from vss, vn1 and vp3 onto vin, and the three sky130_fd_sc_hd__buf_1
cells that drive their gates. The script stops if a device is missing, if the
netlist holds one it does not place, or if the switches stop matching (below).
`make layout` draws, checks and extracts it together with the other blocks, and `make
layout-png` redraws the picture.

![zapthermo_mux layout](zapthermo_mux_layout.png)

## Floorplan

The block is one band of switches inside a P-tap ring, with the driver row on
top of the ring. From bottom to top:

| Part | Contents | Height, um |
|---|---|---|
| Channel below the switches | metal-2 tracks of vn1, vp3, vin and vss, from the bottom up | 2.9 |
| Switch row | xvn1 and xvp3 on one island, xgnd on its own island 1.2 um to the right | 1.0 |
| Gate channel | the tracks of vn1_gate, vp3_gate and gnd_gate | 2.1 |
| Driver row | a kit tap cell, xvn1_drive, xvp3_drive, xgnd_drive, a kit tap cell | 2.7 |

The vn1 and vp3 switches share the vin column between their gates (vn1 | vin
| vp3). A diffusion column has only two gates beside it, so the ground switch
gets an island of its own, with its vss column facing the vp3 column and its
vin column on the far side. The switches have no dummies, since none of them
carries current when a reading is taken.

Four metal-3 lines on the left join the tracks of vn1, vp3, vin and vss and
carry their port labels. The sensor lines are the outermost and vss the
innermost, and vss is also the top lane of the channel below, next to the
switch row. The nets that switch (the three selects, the three gate nets and
the drivers' inner nodes) stay above the switch row, in the gate channel and
the driver row. So vn1 and vp3 never run beside a clocked net. Each driver's
output drops on a metal-3 line to its gate track. Each select rises on metal 2
from its input pin to a metal-3 label above the row, because a metal-3 line
there would come too close to the next cell's output drop. The driver row's
VGND rail joins the vss line at the left tap cell, and vdd is labelled over
the VPWR rail at the right tap cell.

Two details are special to this block. A gate of L 0.15 is narrower than a
licon, so the script widens the poly under each gate contact to 0.33 um, which
leaves 0.08 um of poly around the licon on every side. The kit cells' pin pads
are 0.23 um wide, too narrow for a via, so a 0.32 um met1 square is added over
every pad that takes one.

## Matching

The three switches must be the same device (kind, threshold type, W and L),
so that every reading sees the same charge kick and leakage on vin, and they
must share the one drain net vin. The script checks both and stops otherwise.
The drivers must drive exactly the three gate nets.

## Results

DRC, LVS and extraction are from `signoff run -j 1 signoff/zapthermo_mux.toml
--only drc,lvs,pex` on this version (extracted layout):

| Figure | Value |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS | 15 devices and 8 ports match |
| Area (zapthermo_mux.area_um2) | 150.4 um2 (11.7 um x 12.9 um) |
| Wiring capacitance (zapthermo_mux.wiring_fF) | 13.8 fF |

From the same extraction, vin carries 2.2 fF of wiring (1.3 fF of it to vss),
vn1 1.4 fF and vp3 1.7 fF. The largest couplings of the sensor nets are vin to
vp3 (0.65 fF) and vn1 to vp3 (0.46 fF), where their tracks share the channel.
vn1 and vp3 each see 0.01 fF of their own switch's gate and nothing of any
other switching net.

### Settling of vin

The row mux_settling judges the error of vin from its source at the moment the
ramp is released. The testbench (`benches/mux.sp`) drives the extracted mux as
follows:

- vn1 and vp3 come from ideal sources at 0.55 V and 0.36 V through 30 kOhm,
  the core's output impedance at a sensor node. These are the tops of their
  ranges over temperature, where a switch has the least overdrive and the off
  ground switch the most drain voltage.
- The load on vin is the comparator's input pair (four vin units and five ramp
  units of pfet_01v8_lvt W 2 L 8, wells on the tail) with an ideal 1 uA tail,
  the drains at 0.13 V and the ramp at vss, as in reset.
- The selects come through kit buffers in the sequencer's order and timing
  for a fast conversion with D0 39, Dn 205 and Dp 181 (the example in the
  sequencer notes, section A run). That is the ground
  reading with its vn1 preset, then vn1 after ground and vp3 after vn1, each
  released 65 cycles after the select before it falls.
- A last step goes from ground straight to vp3. The sequencer never does this,
  but it is the largest step onto vp3, so it is kept as the worst case.

The figure is the largest error of the three signal releases. The limit is a
tenth of one fine count (0.7 V in 2048 counts, so 34 uV). On Vp3 at its lowest
(0.25 V at ss and -20 C) that is 0.014 % of Theta, about 0.023 C, a quarter of
the trim budget's 0.1 C for offsets that vary with the input level.

Figures from `signoff sim signoff/zapthermo_mux.toml mux --corner CORNER -j 1`
on this version (extracted mux):

| Corner | Vn1 after ground, uV | Vp3 after Vn1, uV | Vp3 after ground, uV | settling_error_uv (limit 34) | Ground reading, uV | Bench time, s |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | -0.072 | -0.069 | -0.043 | 0.072 | -0.0003 | 10.7 |
| ss, 1.62 V, -20 C | -0.089 | -0.049 | -0.045 | 0.089 | -0.006 | 10.3 |
| ff, 1.98 V, 85 C | -0.108 | 0.051 | -0.141 | 0.141 | -0.079 | 11.0 |

These errors are at the level of the solver's tolerance (reltol 1e-6, about
0.5 uV at 0.55 V). The leakage that the on switch passes at ff, 22 pA, would
drop only 0.65 uV across the 30 kOhm. A scratch copy of the bench with extra
measures gave the time from a select's rise until vin stays within 34 uV of
its source:

| Step | tt, ns | ss, ns | ff, ns |
|---|---|---|---|
| Vn1 after ground | 255 | 238 | 286 |
| Vp3 after Vn1 | 231 | 207 | 262 |
| Vp3 after ground | 228 | 203 | 259 |

That is less than a tenth of the 3.2 us before the release. The settling is
slower than 30 kOhm and the pair's gate alone would give. When the vin units
turn off, the pair's tail overshoots by about 37 mV and takes some 200 ns to
settle (tt, same scratch run), and it pulls vin through the units' gate
capacitance. The bench has no
capacitance on the sensor nodes, so vn1 drops to about 0.06 V when it meets
vin at ground. On the core, its own capacitance holds the dip smaller.

The same runs give the charge drawn from each source through its 30 kOhm,
within 400 ns of a switch closing or opening, with the leakage current taken
off. Closing a switch draws the charge of vin's load. Opening it kicks the
switch's channel and overlap charge into the sensor node.

| Charge, fC | tt | ss | ff |
|---|---|---|---|
| vn1, switch closes after ground | 75.5 | 72.1 | 80.3 |
| vn1, switch opens | 0.33 | 0.28 | 0.36 |
| vp3, switch closes after Vn1 | -25.1 | -24.9 | -25.9 |
| vp3, switch opens | 0.53 | 0.49 | 0.56 |

The schematic mux was not run in this bench, and no mismatch samples were run.

### The channel with the drawn mux

`signoff sim signoff/zapthermo.toml convert_fast --corner tt -j 1` (extracted
core, sequencer in d_cosim) was run once with the mux's layout key and once
from a copy of the configuration without it, one after the other:

| Figure | Schematic mux | Extracted mux |
|---|---|---|
| d0, dn, dp | 38, 195, 172 | 38, 195, 172 |
| vn1_mean, vp3_mean | 0.39614 V, 0.33621 V | 0.39613 V, 0.33621 V |
| theta_error_pct (conversion_typical, limit 3 %) | 0.5607 % | 0.5583 % |
| conversion_time_us | 30.201 | 30.201 |
| Bench time | 82.4 s | 83.8 s |

The schematic mux in the first run no longer has its 10 fF estimate of vin's
wiring, which this version removes. Both runs shared the machine with other
simulations.
