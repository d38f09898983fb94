# zapthermo design notes

Each entry is a failure met while building the channel, with its cause and the
fix that went in. Figures are from ngspice on the schematic unless an entry says
otherwise.

## Core

**lvt devices longer than 20 um.** A divider device of L 100 stopped ngspice with
"could not find a valid modelname", since the kit's bins end at L 20.2. The long
divider device is now five L 20 units in series.

**Start-up stuck with the cascodes off.** The first start-up pulled only vbp. The
cascode-bias branch still carried no current, so vbpc stayed at vdd and every
PMOS cascode stayed off. A second start-up device now pulls vbpc as well.

**Start-up released too early.** With an lvt sense device, the kick node was
clamped once the gate line reached 0.5 V, well below its 0.92 V working level. The
reference then crept at about 20 nA for 20 us, and the error at 30 us was 88 % at
tt. An nfet_01v8 sense device (W 1 L 2) holds the kick on until the reference is
close to its working point.

**Supply sensitivity over the R1 limit.** With the cascode-bias diode at W 1 L 4,
the mirror VSD was 0.24 V against a VDSAT of 0.14 V, and the current moved by
0.28 % over 1.62 V to 1.98 V. At W 0.6 the mirror VSD is 0.34 V and the change is
0.11 % at tt. W 0.8 was also tried and gave 0.2006 % at ss, so it was dropped.

**Supply bench lost its vectors.** Each later `tran` opens a new plot, and vectors
made with `let` in the first plot were no longer found. Results that cross runs
are carried in shell variables (`set name = "$&vector"`).

**Vn1 slope of -0.70 mV/K (now -0.73 mV/K), not the planned -1.2 mV/K.** The plan took the
slope of a diode deep in weak inversion. At a working point that keeps Vn1
inside 0.30 V to 0.55 V at every corner, the nfet_01v8_lvt diode sits close to
moderate inversion, and Theta falls by 0.43 %/K at 27 C instead of 0.6 %/K. A
wide nfet_01v8 diode (W 40 L 4) gave -0.86 mV/K but 0.56 V at ss and -20 C. The
diode stays as it is; the noise and quantization budgets are referred through
the simulated slope (the noise bench takes it in the same deck), which makes
them about 1.4 times tighter than planned.

**Fine-mode noise over its limit at ff.** Once core noise was integrated from
0.1 Hz, the noise bench gave 0.100 C at ff against the 0.1 C row (0.096 C at
tt, 0.095 C at ss). 96 % of the core's noise at Vn1 and Vp3 lay below 6 kHz,
and the gate device (W 0.77 L 20) and the triode device (W 2.3 L 20) gave 60 %
of it as flicker noise. Both are now two L 20 units in series at twice the
width, the same W/L at four times the area, and the bench gives 0.087 C at tt
and 0.090 C at ff. The reference current moved from 0.959 uA to 0.979 uA at tt.

**Start-up pull-up that never fired.** The first pull-up of the kick node was a
pfet_01v8 (W 0.42 L 20) with its gate on the gate line. At zero current its
threshold was above what the gate line left it, so the kick node stayed low and
the reference sat in its zero-current state. The error 30 us after the supply
ramp was 95 % at tt. The pull-up is now a pfet_01v8_lvt of the same size.

**Start-up released while the pair was still off.** With the lvt pull-up, a
single pull-down gated by the gate line let the kick node go as soon as that line
came up, while the pair's gate, the slowest node of the loop, was still nearly
off. The kick node is now released only through two series pull-downs, one gated
by the gate line and one by the pair's gate.

**Restart missed with the L 4 pair.** The ratio-8 pair was first resized to
W 160 L 4 units for deep weak inversion. Its gate then carried four times the
capacitance, the reference was still 7 % low 10 us after the supply ramp, and the
restart bench at tt missed its row by 1.78 %. Units of W 80 L 2 have the same
W/L, and so the same inversion coefficient, at a quarter of the gate area, and the
restart bench then gave 0 % at tt.

**Core noise through a bare theta probe read 0.139 C.** The core's noise on
Vn1 and on Vp3 had been added in power, although most of it is noise of the
reference current, which moves both nodes the same way. A first probe ran
.noise on vn1 - theta vp3 and gave 0.139 C for the core at tt, where the two
nodes taken as independent gave 0.049 C. Cause: the probe sat on the core's
nodes, so it counted their noise up to 1 GHz (about 210 uV above 1 MHz), which
the comparator filters out, and it took the two readings as simultaneous,
while in fine mode the Vp3 decision comes about 64 us after the Vn1 one. Fix:
the bench runs .noise on vn1, on vp3 and on the probe in one state, which
gives the correlation of the core's noise on the two nodes at each frequency
(0.95 at 10 Hz, 0.93 at 10 kHz and 0.26 at 1 MHz at tt). The noise script
applies it to the core's noise as each reading sees it through the comparator,
and the shared part enters through cos(2 pi f 64 us). We take the two
transfers as in phase. With an in-phase correlation of 0.95 at low frequency,
the part out of phase can be at most 0.31.

| Figure (core noise from 0.1 Hz) | tt | ss | ff |
|---|---|---|---|
| Vn1 and Vp3 taken as independent (former figure) | 0.049 C | 0.049 C | 0.049 C |
| Referred together, readings about 64 us apart | 0.042 C | 0.043 C | 0.040 C |
| Total with the core taken as independent | 0.068 C | 0.063 C | 0.074 C |
| Total with the core referred together | 0.063 C | 0.059 C | 0.068 C |

All figures are from `signoff sim ... noise_fine` at each corner on the
schematic (estimate from .noise). Taken as simultaneous, the two readings
would give 0.038 C for the core at tt. Before its resize for curvature, the
core gave 0.057 C at tt as independent.

**The ibias probe rang after the pd edge.** In our own wake deck the current
through the 0 V probe on ibias alternated between 0.65 uA and 1.19 uA from one
20 ns point to the next, for more than 100 us after pd fell, while every node
voltage of the core had settled. The average over a window read 22 % high and
the settling time came out as the whole window. Cause: trapezoidal integration
rings in the current of a voltage source after a fast edge. With gear
integration (and reltol 1e-4 for the 0.05 % criterion) the current settled
smoothly and agreed with its value before pd within 0.001 %. The start-up
bench reads the same probe at one time point, but it has no fast edge, and
its final currents agree with those of the gear deck within 0.001 %.

**The wake from power-down outlasts the wake count.** After pd falls, the
reference of the resized core takes 25 us to 30 us to come within 0.05 %
(extracted core, every corner and both temperature ends), and within 2 % after
13 us to 15 us. The wake count of 256 cycles and the 65 cycles before the first
ramp release give 16 us. The last decade settles with a time constant of
3.7 us at tt, set by the loop with four times the gate capacitance on the gate
line and vbp, so the wake count must grow to at least 600 cycles in all. The
wake count is now 640 cycles, so the first release comes 35.25 us after pd falls.

**A weaker kick did not shorten the worst wake.** We tried start-up pull-downs
of W 0.42 with L 2 to L 20 in place of W 1 L 1 on vbp and vbpc (schematic core).
The overshoot after pd fell was smaller, and with L 8 on both the wake to
0.05 % took 21.8 us at tt 27 C and 17.0 us at ss -20 C instead of 27.2 us and
24.7 us. The worst case over the seven cases, though, moved only from 29.4 us
(ff 85 C) to 29.2 us (ss 85 C), and L 12 and L 16 were better at one corner and
worse at another. The start-up keeps W 1 L 1.

## Ramp, mux and comparator

**Pair in triode at ff 85 C with 0 V input (margin -21 mV and -44 mV).** First cut had W 1 L 4 pair units and the folding nodes at 0.23 V, while the pair's source sat at 0.37 V. Folding nodes lowered to 0.15 V with a wider cascode-gate diode, pair units moved to L 8, tail units widened for a smaller saturation voltage (margin now 67 mV).

**Offset difference of 3.4 mV at tt.** A variant with the pair's wells on vdd, tried for its larger margin at ground, changes the slope factor and with it the ratio offset over the input range. Wells back on the pair's source (0.05 mV at tt).

**Designed offset of 60 mV instead of 20 mV.** A seven-to-four ratio was sized from the weak-inversion formula, but the pair is in moderate inversion. Ratio of five to four on wider units (static 21 mV at tt).

**Random offset sigma of 5.9 mV.** The W 2 L 4 lvt mirror load at moderate inversion dominated, followed by the sinks. Load at L 16, NMOS units at W 6 L 16, pair units at W 2 L 8 (1.8 mV).

**Fine leg gave 1456 counts instead of about 2048.** The W 1 L 4 leg carries 40 % more than one eighth of the W 8 unit because of the narrow-width effect. Fine leg at W 4 L 16 with a W 4 L 8 cascode (ratio 8.1).

**Bench failed with "ambiguous output redirect".** ngspice reads `>` and `<` in a .control `if` as redirection. Comparisons written with `gt` and `lt`.

**Offset difference of 0.64 mV at ff.** The trip offset of the ground reading
sat 0.64 mV from that of the 0.5 V reading at ff, against the 0.5 mV row, with
a static part of 0.42 mV. Three sizings, each simulated in DC, moved the static
part by under 0.03 mV: the pair margin at ff raised to 105 mV, a longer tail,
and a wider or longer pair. The fourth attempt lowered the folding nodes from
about 0.15 V to 0.13 V with a W 2 cascode-gate diode, which raised the pair
margin at ff from 67 mV to 121 mV. The difference is now 0.35 mV at ff, 0.06 mV
at tt and 0.06 mV at ss (`signoff sim ... comparator`, schematic), and a scratch
run with the core from before its resize gave 0.36 mV at ff, so the folding
nodes made the change. Why they did where the earlier margin of 105 mV did not
has not been worked out.

**Comparator bench refused two mismatch samples at ss.** The resized core
carries less current (0.87 uA at tt, 0.79 uA at ss), and in samples 6 and 10
at ss it gave 0.70 uA and 0.63 uA. That is under the bench's 0.7 uA check that
the reference is up, so those runs printed no figure. The check now refuses
only a current under 0.4 uA, which a reference that has not started stays
well below. Both samples then ran, and the least release margin at ss over
ten samples is 32.4 mV.

**Fine conversion of 184 us at ss.** At the crossing of ss devices, -20 C,
1.98 V and high passives, `make convert MODE=fine CORNER=ss_high_supply` took
184.4 us from start to done (D0 144, Dn 2016, Dp 1328, schematic), over the
fine conversion budget of 170 us, and `make convert MODE=fine CORNER=ss` gave
the same codes and 184.4 us at the ss corner itself. Cause: the resized core
gives Vn1 0.446 V and Vp3 0.282 V at -20 C, so Dn - D0 and Dp - D0 are larger
than the first cut's, and the high MIM corner makes the ramp about 26 % slower
than the low one. Fix: the fine leg's mirror and cascode went from W 4 to
W 4.5 (same L, same model bin), an eighth more current. The ss corner then
reads D0 133, Dn 1813 and Dp 1196 in 167.1 us (theta 0.157 % from Vn1/Vp3,
schematic), and the least fine-mode Dp - D0 at ff over the trim bench's ten
samples fell from 829 to 752, still above the 700 that quantization needs.

**Fine-mode noise over the stretch row (0.067 C at tt against 0.05 C).** The
stretch row is printed and gates nothing. In the release check on 42268ae,
noise_fine gave 0.0667 C at tt, 0.0621 C at ss and 0.0724 C at ff (extracted
core, estimate from .noise). At tt the ramp gives 0.0509 C, the core 0.0417 C
and the comparator 0.011 C. A .noise run of the ramp leg alone (the bench's
operating point and leg-current run, schematic core, tt), weighted as the
noise script weights a Vn1 ramp, split the power of the leg's noise in the
conversion band: 85 % is the reference current's noise, which reaches the
fine mirror through vbp (core input mirror 29 %, triode device 24 %, pair unit
15 %), and 14 % is the fine mirror's own. A fine mirror of four times the area at the same W/L
(two W 9 L 16 in series, W 9 L 16 cascode) lowered the leg's noise only from
80 ppm to 66 ppm of a Vn1 ramp in that run. At 6 kHz, flicker noise is 2 %
of the fine mirror's noise density in that run and channel noise the rest, so
more charge on the capacitor lowers it and more area barely does. Three attempts
followed, each run as `signoff sim -j 1 signoff/zapthermo.toml noise_fine
--corner tt` with the core extracted and a changed copy of the ramp cell:

| Attempt at tt | ramp share | total |
|---|---|---|
| design (release check on 42268ae) | 0.0509 C | 0.0667 C |
| 1. Gate filter on the fine mirror: 10 MOhm from vbp, five 30 x 30 um MIM units (9 pF) to vdd, corner near 1.8 kHz | 0.0269 C | 0.05005 C |
| 2. Attempt 1 with twice the charge: 20 MIM units on the ramp (36.4 pF), fast mirror and cascode W 16, fine mirror and cascode W 9 (215 nA) | 0.0208 C | 0.0472 C |
| 3. Attempt 2 with ten MIM units (18 pF) on the filter, corner near 0.9 kHz | 0.0167 C | 0.0454 C |

The filter resistor is meant as res_xhigh_po_0p35, L 1750 (10 MOhm at 2 kOhm
per square). ngspice reads the kit's model of its body as a resistor whose
value depends on its voltage, and the .noise output then lists the two end
resistances but no noise of the body: in the leg-alone run of attempt 1, the
kit resistor gave 32 ppm and an ideal 10 MOhm resistor 39 ppm. The three
attempts were therefore run with an ideal 10 MOhm resistor, so that the
filter's thermal noise is counted; a product version uses the kit's.

Attempt 3 meets 0.05 C at tt; ss and ff were not run. It is not adopted in
this version, for four reasons. Its filter settles with a time constant of
180 us, so fine mode is ready only about 1.7 ms (9.2 time constants, to
0.01 %) after power-up, and no bench covers a fine conversion that soon (the
restart bench converts in fast mode). It adds about 18,000 um2 of MIM and a
1.75 mm resistor beside the core's 15,498 um2. The W 9 fine leg has less
narrow-width gain than the W 4.5 one: 215 nA against twice 119.3 nA. Scaled
by C/I, the slowest fine conversion (167.1 us at ss, -20 C) would take about
185 us, past the 170 us budget, and that is not simulated. Last, every other
row would have to be run again at every corner. The stretch row stays
pending, printed and unmet, with these figures.

**Offset difference not judged.** A signed difference meets a lone maximum by its sign. The bench prints the magnitude.

**KLU made the block current bench 45 times slower.** With `.option klu`,
benches/current_blocks.sp took 118.5 s of processor time at tt instead of
2.6 s, with 490,322 Newton iterations against 7,962 for 12,149 and 3,040 time
points, and printed the same currents to five digits (schematic, one thread).
Nearly all of the extra iterations come after the supply reaches vdd. The
bench reads each block's current through a 0 V source in its supply, and the
mux's supply carries only 15 pA. In a 20 us window, replacing the mux's probe
alone by 1 mOhm cut the iterations from 106,983 to 25,455, and replacing all
four cut them to 3,174, so the solver copes badly with these probes in series
with a supply. The bench is not part of sign-off and its figures did not move,
so it keeps KLU and its probes; a probe that carries almost no current is the
thing to avoid in a bench that runs often.

**Ground readings after a Vp3 trip read two counts low at ss.** The quiet
bench (four fast conversions from one start, extracted core, sequencer in
d_cosim) read D0 of 41, 39, 39 and 39 at ss, a spread of 2 counts against the
1-count row, and 39, 39, 38 and 39 at tt. Only the first ground reading follows
a long idle with the comparator settled low. Every later one starts 65 cycles
after a Vp3 trip, from which the comparator recovers with only its designed
offset as overdrive, because the ramp and vin both return to ground. The Vn1
and Vp3 readings follow a trip too, but vin then sits 0.3 V to 0.4 V above the
reset ramp, which pulls the comparator low at once. The single conversion of
convert_fast at ss reads D0 41, so it sees the settled case. This is the case
of finding B1 of the plan review, seen as an early trip rather than a high
output at release. Fix: every ground phase now selects vn1 for the first 32
cycles of its reset, then nothing for one cycle, then ground for the last 31,
so the comparator is driven low with a few hundred millivolts of overdrive
before every ground reading, the first of a run included. The quiet bench
then read D0 of 41, 42, 41 and 42 at ss and 39, 40, 39 and 40 at tt
(`signoff sim -j 1 ... quiet_convert`, extracted core, RTL with the preset).
The step of one count between even and odd conversions is the dither's, so
the spread row now compares the readings of the same dither phase, the first
(after idle) with the third (after a Vp3 trip), by which those two runs
give 0 at both corners.
The planted fault that leaves the input floating in idle was aimed at the
restart row. With the preset the ground reading no longer starts from a
floating input, so the fault is now aimed at the sequencer bench, which
catches it directly (400 failures on a patched copy); it was not run against
the restart row after the change.

**cmp high in power-down at ff.** Once the core can be powered down, ibias
loses its current and floats low. A scratch run of the comparator alone with
ibias left floating and no power-down devices (the average from 40 us to
60 us after a 10 us supply ramp) left the second stage at 0.21 V at tt and ss,
and at 1.98 V at ff and 85 C, where cmp was high. The supply current stayed
under 0.3 nA in all three cases, so the fault is the undefined state rather
than the current. The sequencer would see a trip, and a second stage near
mid-rail at another corner would make the buffer draw crossbar current. Fix:
a pd port with four devices (comparator section of the converter notes),
which drive ibias and second to vss and first to vdd. The same deck with them
gives second under 1 uV and cmp low at all three corners, and 0.037 nA,
0.018 nA and 0.51 nA at tt, ss and ff. The comparator bench's offsets at tt
moved by about 0.05 mV at most (offset difference 0.059 mV before, 0.005 mV
after, with the core of that time extracted).

**Fine leg of four times the area carried 10 % less current.** The first cut
of the new fine leg kept the W/L of W 4.5 L 16 at four times the area (two
W 9 L 16 in series with a W 9 L 16 cascode). On the core before its resize
(extracted, tt, leg held at 0.3 V) it gave 107.9 nA against 119.4 nA for the
old leg, so W 10 went in (120.1 nA). Once the core's W 16 L 8 unit came in,
the same check gave 142.8 nA for W 10 and 128.3 nA for W 9, against 923 nA in a
copy of the unit. The ratio of a leg to the unit depends on the model bins of
both (the W 4.5 leg is in the W 3 to 5 um bin, W 9 and W 10 are in the bin
from 7 um, and the unit moved from the L 4 bin to the L 8 one), so a width
found against one core does not carry over to another. Fix: W 9, which gives
1/7.19, 1/7.17 and 1/7.26 of the unit at tt, ss and ff (schematic core), close
to the intended 1/7.11. `make convert MODE=fine CORNER=ss` then took 152.9 us
(D0 124, Dn 1651, Dp 1084, schematic), and the trim bench's least fine-mode
Dp - D0 at ff is 739 at the nominal sample.

**Fine-mode noise with the resized core (0.058 C at tt against 0.05 C).** With
the core's larger mirror and strong-inversion units and the W 9 L 32 fine leg,
noise_fine gives 0.0577 C at tt (ramp 0.0471 C, core 0.0312 C, comparator
0.0115 C, schematic core), so the stretch row is still missed. The leg's
current noise in the conversion band was split by device from the bench's
.noise output (Vn1 ramp weighting) with a scratch script that is not part of
the project: 85 % of its power is the core's current noise mirrored through
vbp (the core's mirror input 27 %, the pair's unit side 18 %, the triode
device 22 %), 15 % is the fine mirror's own, and the cascode gives 0.2 %.
Under 1 % of the fine mirror's own noise is flicker noise, so area acts on the
smallest part of the figure. Three more attempts followed, each a changed copy
of the ramp cell, run with `signoff sim CONFIG noise_fine --corner tt -j 1` on
a scratch copy of signoff/zapthermo.toml that points at that copy and has no
layout entry for the core (its layout does not yet place the new devices, so
the core is the schematic):

| Attempt at tt | fine leg | ramp share | total |
|---|---|---|---|
| design, core before its resize (extracted) | W 4.5 L 16, cascode W 4.5 L 8, 119 nA | 0.0509 C | 0.0667 C |
| design, resized core (schematic) | W 9 L 32, cascode W 9 L 16, 128 nA | 0.0471 C | 0.0577 C |
| 4. Nine times the area | W 13.5 L 48 (three L 16), cascode W 13.5 L 16, 130 nA | 0.0454 C | 0.0562 C |
| 5. Longer L, less current | W 9 L 36 (two L 18), cascode W 9 L 18, 114 nA | 0.0423 C | 0.0539 C |
| 6. Attempts 4 and 5 together | W 13.5 L 54 (three L 18), cascode W 13.5 L 18, 115 nA | 0.0412 C | 0.0529 C |

Less current helped more than area, probably because the core's noise through
vbp is mostly channel noise, which a longer ramp averages. The current cannot
fall much further. Attempt 5 gives 2681 fine counts for 0.7 V at ss (ramp
bench), against 2639 for the design before the resize, whose slowest fine
conversion took 167.1 us, so it would use nearly all of the 170 us budget (not
simulated). None is adopted, since none reaches 0.05 C. The cascode's share was not tried, because the split gives it 0.2 %.
The core's noise through vbp remains the largest part of the ramp share.

**Fine leg's current noise cut below 1/170 us (0.052 C reported at tt, 0.079 C after the fix).**
The noise script weighted each reading's ramp by its own window and integrated
it from the inverse of one conversion, on the ground that the D0 subtraction
removes anything slower. That holds for a voltage sampled at the three
crossings, but the leg's current is integrated by each ramp over a disjoint
window of its own. White noise in disjoint windows is independent at every
frequency, so each window keeps its whole S t / 2 of charge, and the cut
dropped about 60 % of it for a 60 us ramp. The unit test of the window weight
integrated from 0.1 Hz, and no test fed white noise through the script's own
path. Only the three windows taken together, weighted 1, -Theta and
-(1 - Theta), have a zero at DC, because the ramp times are in the ratio of the
levels. Fix: the script takes the leg's noise through that joint transfer from
0.1 Hz, and through the transfer of N conversions in quiet mode. Each code's
reading-to-reading noise takes the leg as half the difference of one ramp and
the same ramp a conversion later, and the model's constants follow. A test
drives white and slow leg noise through summarise. The delay between the Vn1
and Vp3 crossings now comes from the same windows and includes the comparator's
designed 3 us.

| Figure, tt / ss / ff | Former estimate | This estimate |
|---|---|---|
| Ramp share (C) | 0.0468 / 0.0414 / 0.0542 | 0.0755 / 0.0709 / 0.0794 |
| One fine reading (C) | 0.0525 / 0.0484 / 0.0588 | 0.0792 / 0.0752 / 0.0827 |
| Quiet reading, N = 16 (C) | 0.0219 / 0.0220 / 0.0215 | 0.0251 / 0.0247 / 0.0249 |
| Reading noise of Vn1 (counts) | 0.147 / 0.168 / 0.134 | 0.320 / 0.413 / 0.246 |

The former column is the script of commit 604471f and the other that of
commit 364f16a, each on `signoff sim signoff/zapthermo.toml noise_fine` at tt,
ss and ff (all four cells extracted), whose .noise output was the same in both
runs. The 0.1 C row still holds, and the 0.05 C stretch row is now missed at
every corner. The noise figures of the attempts above were taken with the
former estimate and were not rerun with this one.

**Swapped-mux fault patch no longer applies.** tests/faults/swapped_mux_inputs.patch
carries the channel's xcore and xcomparator lines as context, and both lines
gained pd, so `git apply --check` and `patch --dry-run` refuse it. The patch
must be made again against the channel with its pd port; this version does not
change it.

## Sequencer

**A conversion after the first read D0 as 0.** The restart bench gave theta
6.9 % off for every conversion after the first (tt, `signoff sim ... restart`).
Between conversions no input was selected, so the comparator input floated,
and when the vp3 side of the input pair turned off its channel charge pulled
vin to -87 mV. The comparator then sat with cmp high. Once the ground reading
selected vin again, the only overdrive was the designed offset of 20 mV, and
the comparator took about 5 us to return low, longer than the 3.2 us of reset,
so cmp was already high when the ramp was released. The sequencer now selects
ground in idle (one clk edge after the vp3 select falls, so break-before-make
holds), the comparator waits in the state of the ground reading, and the
ground phase keeps its select through its gap. The sequencer bench's model
follows the same rule.

**A start on the sampling edge split the state flops.** In the first
gate-level current run with the clock started 10 cycles before start
(`current_fine`, tt), the start pulse rose at the same instant as the clock
edge that sampled it. The one-hot state flops took the next state and the
busy flop did not, and no fine conversion followed in the window. The d_cosim
benches never show this, because the bridge turns start into one clean event.
Cause: start is a synchronous input that feeds several flops directly, and the
bench drove it inside their setup window (an earlier run with 40 idle cycles
resolved the same race the other way). Fix: start and mode_fine are stated as
synchronous to clk (README, sequencer interface), and the gate-level bench
launches start from the falling edge, half a period before the edge that
samples it. That run used the default truncation tolerance, which was later
found to solve flop hand-overs wrongly (Tooling, below), so the split may have
been partly numerical; start is launched half a period early either way.

**A one-hot state machine had no way back from an illegal state.** Synthesis
recoded the two-bit state and phase registers one-hot (four and three flops).
In a gate-level run that the simulator solved wrongly (Tooling, below), the
state flops fell to all zeros after the gap and stayed there for the
remaining 77 periods of the run, with busy low, although the RTL sends any
unknown state to IDLE. The recoded machine keeps only the reachable
codes, so the RTL's default branch is gone from the gates. Cause: an upset
state register, from a glitch or a particle, would hold the sequencer there
until rst_n.
Fix: both registers keep their binary codes (an fsm_encoding attribute of
none); every state code is legal and phase code 3 leads to PHASE_VP3, so the
sequence recovers within a conversion. The synthesis recipe fails if a state
register is recoded. The netlist went from 212 to 202 cells and 67 to 64
flops; the routed flow's slack is 0.579 ns slow and 0.108 ns fast
(`sequencer_flow`, OpenROAD with the Liberty corners).

**A reset jumped the mux from Vn1 straight to ground.** Once ground stayed
selected in reset in the quiet-mode sequencer, the sequencer
bench failed four reset cases with "select change 010 to 001 without a gap".
Cause: rst_n is asynchronous, so it raises sel_gnd as it clears sel_vn1 or
sel_vp3, and no clock edge is there to make the gap. Fix: none in the logic.
The overlap lasts for the skew of the select drivers, the aborted reading is
lost anyway, and the next ground reading has 64 reset cycles to settle. The
bench monitor accepts a change without a gap only across a reset (sequencer
notes, Reset).

**The cosim test of the 63-bit wrapper took five and a half minutes.** To see
dp[17], the top output bit, the test needs a run of 64 fine conversions, over
200,000 clock periods, and with the clock from a PULSE source ngspice took
about four time steps a period (311 s for the test, `pytest
tests/test_cosim.py`). A d_osc clock cut it to 2 s but read d0 as 130 for 128,
because d_osc integrates its phase at the analog time points, and with 1 us
steps its edges wandered across the comparator edges of the stimulus. Fix: the
clock is a digital NOR gate in a loop with 25 ns delays, released by a d_source
at 30 ns, so its edges fall exactly at 55 ns plus whole periods and no analog
source forces a step. The test takes 1.6 s and checks every bit.

**The cosim library skipped the wake count.** With the power-down RTL the
cosim test saw busy low all through the wake count after reset, while the
Icarus bench passed. Cause: rst_n starts low in the deck, so Verilator sees no
falling edge and takes the asynchronous reset only at clock edges that reach
a flop. The run gate was closed in the all-zero start state (idle), so the
state register never took its reset value, the wake count's code, and the
sequencer sat in idle. Before the wake count the reset state of the run
domain was all zeros and the fault stayed hidden. Fix: rst_n holds every
clock gate open, which costs nothing outside reset (`pytest
tests/test_cosim.py`, one pass after the change).

**The gate netlist converter rejected the root clock net.** `make rtl-spice`
failed with "pin Y of sky130_fd_sc_hd__nand2_1 is not connected" once the
root gate was in. Cause: flattening named the nets at two gate ports after
the submodule port (an escaped identifier, `\control_gate.clk `), and the
converter read only plain identifiers. Fix: the clock gate enables are named
signals in the RTL, and the converter reads escaped names and fails when two
nets map to one SPICE name. The root clock net still comes out as
control_gate_clk in the SPICE netlist.

**The cosim test's pd pulse vanished at 11 ms.** The power-down check after
the run of 64 failed because the deck wrote its PWL times with six digits,
which is 10 ns at 11 ms, so the pd edge and the point 1 ns after it became
one time. Fix: nine digits for every PWL time and check time.

**A restart run died when the cosim library was rebuilt under it.** The
restart bench at tt ended with a bus error (exit code -7) after about six
minutes, because `make cosim` ran beside it and the recipe copied the new
library over the loaded one. Fix: the recipe copies to a temporary name and
renames it into place, so a running bench keeps its old file. The run was
repeated.

**The current bench's start falls in the wake count.** current_fine starts
its clock 0.5 us before the start pulse to save time steps, but the
gate-level sequencer now needs 256 clocked cycles after the rst_n release
before it takes a start, so the start at 30.05 us is ignored and the bench
can find no fine conversion in its window. A copy of the bench with the clock
started 13.35 us before the start (the wake count plus 10 cycles, window
unchanged) ran for 88 processor-minutes at tt (`signoff sim -j 1`, extracted
core) without finishing and was stopped. Fix: the bench starts the
sequencer idle, as it stands after its wake count, from initial conditions on
the latch node of every flop (python/zapthermo/initial_state.py writes them
from the gate-level netlist and the RTL's WAKE and IDLE), with the supply up
and the reference at its op point from the first time step. Setting Q alone
did not work in a small test: Q is an inverter's output, and the latch behind
it settled either way in the op point. The bench checks, as before, that the
ramp is released 65 periods after the start.

**The power-down logic put the fine-mode current over its budget.** With
pd and the wake count the channel draws 18.55 uA in fine mode at tt against
the project's 18 uA (current_fine, 130 periods, extracted core, CI run of
commit 9930d74). The
sequencer takes 8.35 uA against 6.91 uA before. The root clock gate and the
three flops that watch pd see every edge of the free-running clock, in a
conversion as in idle. The analog cells take 10.21 uA against 9.76 uA,
because the resized core's reference rose 4 % to 8 % with the new model bin.
Not fixed yet. Stopping the pd flops during a run saves their share in fine
mode, but a fourth gate on the free clock adds to the standby current, which
has 6 % margin at ff. The row is on the pending list.

**The channel benches spent half their time on the clock buffer.** With the
wake count every channel bench runs 15 us longer, and the restart bench with
its power-down case took 909 s at tt (`signoff sim -j 1`, extracted core).
A kit buffer sat between the clock
source and the d_cosim bridge, although nothing analog sees clk in those
benches. Its fast internal edges set the time step twice in every period. In
a fast conversion at tt (extracted core, one thread) the deck took 353 s with
the buffer and 196 s without, for the same codes and a Theta error equal to
five digits, with 68,377 and 42,718 time points (copies of the convert_fast
deck run by hand with ngspice). Fix: the stimulus drives clk
straight from the source, and the restart bench took 329 s. The current
benches keep the buffer, because there it drives the kit flops' clock pins
and its charge is the sequencer's.

**The standby bench cost as much as a conversion.** The first pd_current deck
ramped the supply and ran 70 clock periods of the gate-level sequencer, and
took 630 s at tt for 1.28 uA (`signoff sim -j 1`, extracted core). Each period in power-down still costs about
8 s, although only the root gate and three flops switch, because the step
control follows the clock buffer's edges. With trtol at its default of 7 it
took 333 s but read 1.35 uA, 6 % more, and with gear integration 836 s and
1.20 uA (copies of that deck run by hand). Fix: the deck starts at the op point with rst_n low, releases it at
0.2 us, and averages 10 whole periods from 0.85 us after power_down rises,
with trtol=1 as in the fine-mode current bench.

## Tooling

**Codes above bit 30 read back wrong through d_cosim.** The Verilator shim that
`ngspice vlnggen` compiles tests output bits with `(1 << i)`, an int shift, so
dn[11:10] and every bit of dp came back wrong from the 45-bit output vector.
`make cosim` now builds with a copy of the shim whose shifts are 64 bits wide,
and checks that vlnggen picked that copy up. The cosim test reads every output
bit at several points in time to catch this again.

**vlnggen reports success when it fails.** It exits with status 0 after a
compile error, and it names its library only after a file ending in `.v`. The
recipe links the wrapper in under a `.v` name and checks for the library file
itself.

**A d_cosim library that does not load is not an ngspice error.** ngspice
prints an instance message and runs on with the sequencer's outputs stuck, so a
deck could finish with no conversion. The project's run helper treats any
instance failure message as an error.

**Every reading's noise came from the first .noise run.** Each .noise run
makes two plots, its spectrum and its integral, and the bench wrote each
reading's spectrum from `noise1`, the ramp run's. The bench now counts the
plots (noise3, noise5, noise7 for the three readings).

**A nested variable name does not expand.** `"$&trip_$reading"` stops at the
second `$`, so the trip level of each reading did not reach the .noise run.
The bench copies it into a plain vector first (`let trip_now = trip_$reading`).

**make convert ran at 27 C at every corner.** The Makefile gave TEMP a default
of 27, which overrode the corner's own temperature. TEMP is now empty unless
it is given.

**Comparisons inside an indexed expression do not parse.** In a control block,
`(v(x)[n] > 0.9)` is rejected. The decks copy the point into a vector first
and compare with `gt`.

**The gate-level current bench was solved wrongly with the default truncation
tolerance.** With the synthesised sequencer in the channel bench (about 16,800
circuit equations, some 60 ms a time step), the first runs clocked it for all
1,080 periods of 54 us and passed the 15-minute limit. Shorter copies then
released the ramp reset 44, 69, 72 and 74 periods after the edge that sampled
start, depending on the step limit (2 to 25 ns), the solver and the number of
idle periods before start, and in some of them busy fell in the gap; the RTL
releases it after 65 periods (Icarus: one period of gap and 64 of reset). A
copy with the sequencer alone (kit cells, 7 us, tt) showed the same: with the default
trtol of 7 the trapezoidal method gave 66 periods, and Gear dropped the state
register to all zeros after the gap with steps of 10 ns and of 2 ns, and with
a 1 fF shunt capacitance on every node. With trtol=1, trapezoidal steps of
2 ns, 10 ns and 50 ns and Gear steps of 10 ns all gave 65 periods, as did Gear
with reltol of 1e-4. Cause: with the loose default tolerance a time step could
span a flop's hand-over at a clock edge and land in the wrong state; the kit's
cell netlists carry no junction capacitance, which likely makes the internal
nodes fast enough for this. The bench's own guard had been set to 66 periods
from a wrong count, so two wrong runs (25.0 and 25.5 uA) were taken as right.
Fix: the gate-level bench runs with trtol=1 and fails unless the ramp reset is
released 65 periods after start; the clock starts 10 periods before start,
since nothing is measured while the sequencer idles. With trtol=1 and steps of
at most 10 ns, the KLU solver and the default one gave the same 24.21 uA and
65 periods at tt on the schematic, sequencer as kit cells (24.22 uA with
steps of at most 50 ns), and KLU took 20
minutes against 38, so the bench uses KLU.

**Results table called the extracted benches schematic.** In the values.csv
and table.md of `signoff run signoff/zapthermo.toml`, every deck bench has the
netlist "schematic" and its rows read "met on the schematic", although the run
simulated the extracted core (its netlists folder holds zapthermo_core.spice,
written by Magic, beside the other cells' `.schematic.spice`). The column seems to
follow the configuration's `[library] schematic` key, not the `[[cell]]` layout key.
The datasheet generator therefore takes the kind of each row from the run's
netlists folder and the cells that the bench's deck instantiates, and prints
signoff's status without the words "on the schematic". The comparator bench
counts as extracted too, because its core bias is the extracted core.

**CI over its processor budget with unchanged benches.** The CI run of commit
b078584 used about 10,700 processor-seconds against 10,000 (2,912 s on eight
cores), where the same decks took about 8,400 in the CI run of commit
fe1e25a. Every bench ran 4 % to 60 % longer. Cause: the machine is slower than
it was. convert_fast at tt, alone on the idle machine after that run, took
104 s of processor time against 86 s in the earlier CI run. Not fixed. The
budget is on the pending list, and current_fine (2,374 s) is the first place
to cut.

## Trim

**Vn1 apart by 0.12 mV between two sweeps of one point.** In mismatch sample 6
at tt, the fine-mode and fast-mode sweeps agreed to within 1 nV except at 74 C,
where Vn1 differed by 0.12 mV, and the trim bench stopped on its same-state
check. ngspice's default reltol of 1e-3 lets a DC solution stop up to about
0.4 mV from the true Vn1, which is a fifth of a degree. The sweep deck now sets
reltol 1e-6, vntol 1 nV and abstol 1 fA. The two sweeps then agree within
0.2 uV and the run takes as long as before.

**Quiet error of 0.58 C at ss with the bow fitted for the worst corner.** The
first fixed curvature term of the quiet equation was the c that gives the
least largest error over the nominal sweeps of tt, ss and ff (6.268e-5 per
degree C). Over the ten samples of the trim bench's sweeps (extracted core,
`signoff sim -j 1 ... trim` at each corner, quiet figures worked out from the
runs' own sweeps) it gave 0.545 C at tt and 0.576 C at ss, both in sample 8,
against the 0.5 C row. The minimax fit is held down by ff, whose nominal bow
(0.144 C) is the shallowest, while mismatch deepens the bow of most samples at
tt and ss. The least-squares fit to the same three sweeps (1.2699e-4 per degree C) gives
0.455 C, 0.486 C and 0.431 C at tt, ss and ff, and is the one in the model.

## Model

**Start level lost with a nearly flat leg.** The model backs the ramp's start
level out of the ramp transient by undoing 1 - exp(-t / R_out C). A unit test
with a leg current that does not move over the swing gave a start of 35 mV
instead of 0, because the fit's R_out was about 1e22 ohm and 1 - exp(-t / R_out C)
rounded to nothing in double precision. The model now takes that factor from
expm1, and the test gives 0 within 1 nV.

**Noise bench spent its time in gmin stepping.** The noise bench took 455
processor-seconds at tt on an idle core (`signoff sim -j 1 ... noise_fine`,
extracted core), and 29 to 30 minutes a corner in CI beside other runs. About
seven minutes of that went to the comparator's trip sweeps:
2,328 DC points, every one of them solved by dynamic gmin stepping. A copy of
the bench's control block with the schematic core showed the cause. The direct
Newton iteration fails at every point of any DC sweep that holds the core,
even a sweep of a source that touches nothing (vfast), with itl2 at 500 or
2000, reltol at 1e-2 or 1e-6, rshunt, gmin at 1e-10, and with the start-up
devices taken out. It converges at once without the core, and a single MOS
diode converges too. The self-biased loop of the reference does not converge
from its own last solution, which we have not traced further. The fix cuts the
points, not the stepping: the coarse sweep now covers vin - 10 mV to vin +
90 mV of each reading (it was 0 V to 0.75 V) on the same 2 mV grid from 0 V,
and the fine sweep 2 mV
either side of the coarse crossing (it was 4 mV) at the same 20 uV points, so
each crossing is interpolated between the very same points as before. The run
takes 150 processor-seconds at tt, 137 at ss and 135 at ff, and every figure
at tt is identical to the last digit printed (temperature_rms_c 0.06673 C
before and after). The trim sweeps have the same stepping at every
temperature point (about 40 s a sample). The bench's 12 us transient stays on
the default solver, because `option sparse` after a KLU transient in one
control block makes ngspice report "incomplete or empty netlist", and KLU
breaks the .noise runs that follow.

**Trip sweep bounds not found in the noise bench.** The first version of the
narrowed sweeps took each reading's level from the vectors vn1 and vp3 of the
first operating point, and ngspice reported them missing, because every
analysis after it makes a new current plot. The deck now stores the three
levels in the operating point's plot and reads them back as op1.level_vn1 and
so on.

**Model Dp - D0 0.28 count short at ff.** The model bench at ff gave
137.63 counts of Dp - D0 before flooring against the transistors' 137.91, over
the 0.25-count budget, and Dp 174 against 175. A copy of the bench's
conversion deck that also saves the ramp and vin (ff, extracted core) split
each crossing error into the level the ramp must reach and the ramp's shape.
The transistor ramp tripped 0.39 mV to 0.43 mV above the model's trip in all
three readings, which cancels. The release delay is common too. The rest came
from the Vp3 reading alone. Its vin settles 0.38 mV above the DC Vp3 that the
model took from the ramp node run, because the divider node has not recovered
from the mux's select charge after 64 cycles (the comparator run shows the same,
0.51 mV), which is 0.13 count. The model ramp also runs 5.5 ns ahead of the
transistor ramp over the Vp3 swing and 2.2 ns behind it over the ground swing,
which is 0.15 count and comes from the ramp node's capacitance table. The model
now starts each reading from vin as it settled in the comparator run, against
which its trip is counted anyway. At ff the span error fell from -0.281 count
to -0.110 count and Dp is 175 as on transistors (dp_error_pct 0.72 % to 0 %).

## Layout

**N-diffusion too far from a P-tap.** The first drawing had taps only around
each band, and Magic's full rules flagged 75 places in the ratio-8 pair array
(LU.2, N-diffusion to P-tap at most 15 um). Its fingers are 20 um long and its
rows had no tap between them. A tap rung now lies between every two rows of
the array. Upright tap strips between the strong-inversion units went in at
the same time, because their 21 um length and the channels above and below put
their middles about 17 um from the nearest rung.

**Pair straps on the next row after the resize.** The first drawing of the W 80
L 2 pair failed LVS, with triode and input_low merged into vss, and DRC found
74 metal-2 spacing errors. The strap tracks of a unit row were placed 4 um
apart, starting 2 um above the diffusion's lower edge, which suited the 20 um
fingers of the W 160 L 4 units. The middle row also listed vss twice, because
the source of xpair_unit escaped the set difference that should have removed
it, so its vss strap went last, at 18 um. With 10 um fingers the middle row's
last two straps (triode and vss) lay in the row above and overlapped its vss
and input_low straps, and in the outer rows the third strap ran 0.12 um from
the pair_gate track of the gate heads. The straps are now spread evenly over
the finger height, so they follow the finger width, and each net is listed
once.

**PMOS mirrors and cascodes in another model bin.** The first drawing split
every W 8 mirror and cascode unit into two W 4 halves. W 4 falls in another
bin of pfet_01v8_lvt (W 3 um to 5 um against 7 um and up), so on the extracted
core vbp and vbpc were set by devices with another threshold and mobility,
while the ramp's legs kept their drawn sizes. The trim bench on the extracted
core gave a fine-mode Dp - D0 about 15 % above the schematic's at tt, ss and
ff, with the fine leg current about 13 % lower, and supply_sensitivity at ff
rose from 0.147 C to 0.202 C. Each unit is now one W 8 finger, so the extracted
devices are W 8 L 4 and W 8 L 2 as in the schematic, and the supply bench on
the extracted core gives 0.148 C at ff.

**Restart bench started before the slowest conversion ended.** The first full
run on the extracted core gave no restart figure at any corner. The bench
started its second conversion at 45 us and raised the mode pin at 40 us, but a
fast conversion at ss takes 35 us, so the first one, started at 12.1 us, was
still counting at 47.1 us. The second start was ignored as busy, and the third
conversion ran past the end of the transient. The same bench on the schematic
core fails in the same way, so the layout played no part. The starts now come
at 12.1 us, 60 us and 105 us, the mode pin moves between 52 us and 59.9 us
while the channel is idle, and the transient runs to 145 us. At ss on the
schematic core the three conversions end at 47.1 us, 95.0 us and 140.0 us,
and both restart rows read 0 %.

**Fast conversion over its time-out on the extracted core.** In the same run
convert_fast at tt had not finished after its 15 minute time-out. The
extracted core holds 194 devices (78 of them dummies) and 198 coupling
capacitors, against 42 device lines in the schematic. A 50 us window of the
bench takes the same 56,160 time points and 232,700 Newton iterations either
way, but each matrix load takes twice as long (ngspice with its default
threads, 178 s against 91 s). Sign-off runs ngspice on one thread, and in the
next full run, which shared the machine with other jobs, convert_fast took
29 minutes at tt and noise_fine 29 to 30 minutes at each corner, where every
point of the comparator's trip sweeps needs gmin stepping. A larger time step
(5 ns against 2 ns) saved only 10 %, because the clock edges set the step.
A comparison with the KLU solver was stopped before it ended. The time-outs
are now 60 minutes for convert_fast and noise_fine and 90 minutes for the
longer restart bench. In that run current_fine, which simulates the
synthesised sequencer as kit cells beside the extracted core, also overran its
40 minutes after 25.5 minutes of processor time, and it now has 90.

**Channel benches spent their time on an idle clock.** The benches with the
d_cosim sequencer ran the 20 MHz clock from t = 0 and waited 40 us for the
reference, and `tran 2n` limits every step to 2 ns. In 14 us windows of
convert_fast at tt (extracted core, one thread) the default solver took
40.6 s, KLU 45.6 s, KLU with a 10 ns step limit 27.9 s, and KLU with the clock
held until 11.5 us 15.8 s. The clock edges still set the step once the clock
runs, but between edges the 2 ns limit cost a third of the run. The fast
conversion and quiet benches now start the clock at 11.5 us, half a
microsecond before rst_n rises, because the d_cosim sequencer takes its reset
only on clock edges. They start at 30 us, where the startup row shows the
reference within 1.1e-5 % of its final value, and run with KLU and a 10 ns
step limit. The restart bench keeps the clock from power-up for its first
conversion, and its starts come 2 us to 4 us after the slowest done instead of
10 us to 13 us.

Processor time of one run, `/usr/bin/time` around `signoff sim ... -j 1`
(make targets through the same assembly as `make current`), on this machine
beside the other jobs of the day. The core is extracted in the sign-off
benches and schematic in the make targets.

| Bench | Corner | Before (s) | After (s) | Figures before | Figures after |
|---|---|---|---|---|---|
| convert_fast | tt | 290 | 191 | D0 39, Dn 205, Dp 181, 0.1964 % | D0 39, Dn 205, Dp 181, 0.1963 % |
| convert_fast | ss | not run | 131 | 0.9154 % in the release check | D0 41, Dn 272, Dp 188, 0.9154 % |
| convert_fast | ff | not run | 162 | | D0 37, Dn 150, Dp 175, 0.7392 % |
| restart | tt | 519 | 351 | 0 %, 0 % | 0 %, 0 % |
| restart | ss | 399 | 266 | 0 %, 0 % | 0 %, 0 % |
| restart | ff | not run | 337 | 0 %, 0 % in the release check | 0 %, 0 % |
| current_fine | tt | 1,249 | 2,524 | 26.37 uA, sequencer 16.58 uA | 16.43 uA, sequencer 6.68 uA |
| quiet_convert | tt | new | 475 | | 0.268 %, spread 1 |
| quiet_convert | ss | new | 375 | | 1.065 %, spread 2 |
| quiet_convert | ff | new | 502 | | 0.694 %, spread 1 |
| startup | tt, two temperatures | 33 | 28 | 0 % and 0 % | 0 % and 1.1e-5 % |
| supply | tt | 26 | 15 | 0.1165 C | 0.1165 C |
| comparator | tt, eleven runs | 179 | 148 | 0.0593 mV, 337.5 mV, 33.83 mV | the same |
| ramp (outside sign-off) | tt | 12.1 | 13.1 | 295 and 2150 counts | the same |
| current_blocks (make current) | tt | 2.6 | 118.5 | | the same to five digits |

The restart and convert_fast figures after the change come from the
quiet-mode RTL, whose N = 1 codes equal the old ones. The restart deck alone
on the old RTL took 353 s at tt. The planted fault of a floating input in idle
still fails restart_power_up at tt with the closer starts (3.2 %).

**The fine-mode current bench doubled its time with the clock-gated
sequencer.** current_fine simulates the synthesised sequencer as kit cells
beside the extracted core. With the quiet-mode, clock-gated netlist (457
cells, 88 of them flops, against 202 before) it took 2,524 processor-seconds
at tt, against 1,249 s for the netlist before, and read 16.43 uA with the
sequencer at 6.68 uA (26.37 uA and 16.58 uA before). The ramp reset was
released 65 periods after start in both. Two-microsecond windows of the
clocked part at tt (tran stopped at 31.45 us) put the cost in the clocked
periods: the 29.5 us before the clock take 56 s of analysis with the 50 ns
step limit, and each clocked period about 6.9 s, 71 time points of 5.4 Newton
iterations at 18 ms each. A 1 mOhm resistor in place of the sequencer's 0 V
probe changed nothing (359 s against 338 s for the window), and trtol=2
saved 19 % of the clocked part, too little to be worth the risk of the wrong
flop hand-overs that trtol=7 gave. The default solver was stopped after 614 s
on the same window, which KLU ran in 352 s. The window itself (10 periods before
start, 65 of select and reset, 200 of ramp) cannot shrink without changing the
row, so the bench stays over the 15-minute budget and is listed as pending.

**A sine clock halved the steps of the current bench but broke the
sequencer.** A pulse source puts four breakpoints in every clock period, and
after each the step starts small again. We drove the clock buffer from a
20 MHz sine through 50 ohm, squared by a kit buffer on the driver supply, with
its rising crossings where the pulse had its rising edges. At tt the bench
then took 899 processor-seconds with the 50 ns step limit (6,111 time points
against 18,487) and 1,138 s with a 10 ns limit, but in both runs the sequencer
ended the window with ramp_fine high and busy low and never released the
ramp, a state that the RTL cannot reach, so the steps were too long for the
flops' hand-over again. A 5 ns limit was stopped after 1,142 s. The bench keeps
the pulse clock, and its 2,524 s at tt stay on the pending list.

**A channel run crashed when the cosim library was rebuilt under it.** A
quiet_convert run at tt ended with a segmentation fault after 11 s, because
the pytest suite, started beside it, ran `make cosim` after the sequencer
source had changed, and the recipe copies the new library over the old file
in place while ngspice had it loaded. The run was repeated after the rebuild.
Writing the library under a temporary name and renaming it would leave a
running simulation its old file; until then, no channel bench should run
beside pytest or `make cosim`.

**Cascode band with vbp listed twice.** The first drawing with the bias devices
beside the PMOS cascodes stopped with "track of vbp reaches only 1 point".
vbp was in the band's channel both as a cascode output and for the drain of
xpd_mirror, so the band made two vbp tracks and kept only the second in its
map. The nets of a channel are now taken once each.

**pd inverter at L 0.15.** The pd inverter was first sized at the minimum L of
0.15 um. The drawing puts a poly contact on each gate head between 0.2 um
insets, so an L 0.15 gate has no room for one. The inverter is now L 1 like
the other pd switches, since its speed does not matter.

**Planted trim fault no longer applied.** After the resize `git apply --check`
refused tests/faults/pair_unit_lvt.patch, because its hunks carried the line
numbers and context of the old netlist and layout script (GNU patch still
took them, with fuzz). The patch was
made again from the new files with the same change, and the LVS fault patch
with it.

**Start-up figures of the layout notes were out of date.** The core layout
notes gave 0.047 %, 0.045 % and 0.052 % at -20 C (tt, ss, ff) for the start-up
row on the extracted core. The same drawing, run again from a copy of commit
a3b47a1 before the compaction, gave 0.103 %, 0.100 % and 0.112 %. Those
figures had been recorded on 11879bd, and since then the ramp's mirrors on vbp
have grown (fast mirror W 16 L 8, fine mirror two W 9 L 16 in series), so vbp
carries more gate and settles more slowly in this bench. The layout notes now
compare both drawings from runs of the same bench on the same day, and the
compacted core reads 0.113 %, 0.115 % and 0.121 % there.

### Mux layout

**Spacing and area errors at the driver row.** The first drawing of the mux
failed DRC with one metal-2 and one metal-3 spacing error and three metal-3
area errors, all above the driver row. The vdd label sat over the left tap
cell, 0.5 um from the first select's label, and each select's label was a
0.4 um square of metal 3 (0.16 um2 against the 0.24 um2 minimum). vdd now
leaves the row at the right tap cell, away from every select, and each select
label has a metal-3 pad of 0.4 um by 0.7 um.

**Gate contacts on L 0.15 switches.** The poly under each gate contact was
first widened to 0.27 um, which gives the licon 0.05 um of poly at its sides.
Magic's full rules flagged all three gates (licon.8a), because they want
0.08 um on two opposite sides, and below the licon the 0.15 um gate is
narrower than the licon itself. The widened poly is now 0.33 um wide and
reaches 0.08 um below the licon, so the enclosure is 0.08 um on every side.

**Settling figures in steps of 0.1 uV.** The first runs of the mux bench gave
errors of 3.6 uV, -0.5 uV and 0 uV at tt, and tightening the solver only
moved them between -0.1 uV and 0.2 uV. ngspice's meas keeps seven significant
digits of its result, which at 0.55 V is a step of 0.1 uV, and the deck
subtracted two such results. The deck now measures the difference vector
itself, and runs with reltol 1e-6 and vntol 1e-10, because the default
tolerance was about 0.55 mV on vin, sixteen times the row's limit.

### Ramp layout

**Fixture bias at -630 kV at ss.** The ramp's linearity bench biases vbp and
vbpc from ideal currents of 0.85 uA into a mirror unit with its cascode and
into a cascode bias diode. At ss its operating point put vbp at -630 kV: with
vbpc at 0.56 V the unit's cascode was off, and the current source pulled vbp
down against a drain junction. The transient started from there, and the fine
ramp reached 0.05 V only 47 us after the release (8 us at tt), in `signoff
sim` runs of the ramp_linearity bench on commit 628ab2a. A `.nodeset` of
vbp and vbpc left the same solution. The bench now holds vbp at vdd - 0.7 V
with `.ic` for the operating point only, which gives vbp 0.869 V at ss, and it
prints no figure unless the mirror's source-gate voltage at the release lies
between 0.2 V and 1.2 V. That guard first used a fixed window of 0.5 V to
1.5 V for vbp itself, which refused ff, where vbp is 1.557 V on a 1.98 V supply.

**Top-plate metal counted twice.** The first drawing covered the ten MIM units
with one metal-4 sheet over a full via3 grid, as the kit's MIM cell does by
default. Magic's extraction gave 0.84 pF of wiring between ramp and vss
besides the units, 4.6 % of the capacitor, and convert_fast at tt (`signoff
sim`, one thread, commit fc3caf3) read D0 39, Dn 203 and Dp 179 against 38,
195 and 172 with the schematic ramp.
Magic puts capm on a plane of its own with no parasitic rules, so it takes the
metal 4 over each unit as lying straight over the metal-3 plate, although the
capm between them shields it. Each column of units now has one metal-4 stripe
of 2 um over two via3 columns, joined by a bar in the gap under the units, and
the extracted wiring between ramp and vss is 0.14 pF.

### Comparator layout

**Via pads on the kit cells.** The signal pads that kit_row draws are 0.23 um
by 0.32 um. A via on such a pad has 0.04 um of met1 on two sides (via.4a asks
0.055 um), and the pad is under the met1 minimum area of 0.083 um2. A drawing
with the climbs straight on the pads failed both rules in KLayout and in
Magic. The first fix put a 0.32 um met1 square around each via, and DRC found
it 0.125 um from the inverter's output pad (met1.2, at least 0.14 um). The pad
around each via is now 0.28 um wide and 0.32 um high, which meets all three
rules.

**Trip points on the time-step grid.** The first version of the block's bench
ran `tran 10n`. On the schematic at tt both trips came out at exactly 37.7 mV
and their difference at 1e-14 mV, because the output edge is faster than one
step, so every trip fell on a grid of 0.05 mV of ramp. With `tran 2n` the
difference reads 0.0201 mV extracted and 0.0201 mV schematic, against
0.0205 mV and 0.0206 mV with `tran 1n`, and the bench takes 7 s a corner.

**Pair margin read from instance names that the extraction drops.** The
channel's comparator bench read vdsat from @m.xdut.xvin_1 and @m.xdut.xramp_1,
but Magic names the extracted devices X0, X1 and so on, so the bench could not
run on the drawn comparator. It now reads vdsat from a copy of a vin unit and
of a ramp unit in the testbench, whose drain, gate and source follow the
pair's nodes through voltage-controlled sources. At tt with the schematic
comparator the pair margin is 338.24 mV before and after the change (vdsat
130.69 mV on both sides), and 338.24 mV with the extracted comparator.

### Every bench on the drawn blocks

**Trim bench on schematic loads.** With the layout keys of all four blocks in
the channel's configuration, the trim bench still listed only the core as its
cell, and its decks included the ramp, mux and comparator from `circuit/`. So
the trim row would have been judged with one drawn block out of four, although
every deck bench had the other three extracted. The bench now lists all four
cells and takes whatever signoff's netlist lacks from the schematics, and the
core's inner nodes for the settling nodeset are read from the core's own
subcircuit, not from the whole netlist. At tt with no mismatch it reads an
18.49 pF ramp node (extracted MIM and wiring) and a trim error of 0.43 C
(`signoff sim ... trim --corner tt --samples 0`, 74 s).

The core's configuration had the same gap: its start-up and standby decks
include the three other blocks as the core's loads, and signoff inlined their
schematics. The configuration now lists the three blocks as well, so those
decks take them from their layouts (core_startup 0.094 % to 0.115 % at tt).

**Model block runs eight times slower.** On the drawn blocks the model bench
took 332 s at tt against 162 s in the last CI run. Its ramp and comparator
runs took 89 s and 85 s instead of 10 s and 15 s, while the conversion run
hardly changed. About 3,000 of the ramp run's 10,400 time points and most of
its 130,000 Newton iterations fell in the first 50 ns, where the supply ramp
from 0 V had reached only a few millivolts. KLU made it worse in the ramp run
but not in the comparator run, and neither a larger iteration limit nor a
smaller gmin helped. The block runs measure nothing during power-up, so their
supplies now ramp up from 50 mV, and the two runs take 11 s and 17 s again
(model bench 183 s at tt). The start-up bench keeps its ramp from 0 V, since
the power-up is what it measures.

**The lvt pair-unit fault and the CI budget.** The planted fault with one
ratio-8 pair unit as an nfet_01v8_lvt was aimed at trim_error, which reruns 30
trim runs. In the last CI run that fault alone took 740 s after the rows were
done, and on the drawn blocks each trim run's temperature sweep takes about
50 % longer (321 device lines against 219). The fault now aims at a new row of
the core's configuration, core_ptat: Vp3/T at 85 C against -20 C from two
operating points of the extracted core and its extracted loads, 7 s a corner.
The design gives 1.34 %, 1.30 % and 1.49 % at tt, ss and ff, and the fault
gives 28.9 %, 27.1 % and 29.6 %, against a limit of 2 %.
