# zapthermo datasheet

zapthermo is a temperature-sensor channel for SKY130 that needs no resistor. An
Oguey current reference biases a weak-inversion diode, whose voltage Vn1 falls
with temperature, and a strong-inversion divider on a replica branch, whose
voltage Vp3 is proportional to absolute temperature. A single-ramp converter
reads ground, Vn1 and Vp3 in turn and returns three codes, D0, Dn and Dp. The
host forms

    Theta = (Dn - D0) / (Dp - D0) = Vn1 / Vp3

in which the comparator offset and delay, the ramp pedestal, the ramp current,
the capacitor and the clock all cancel. The channel is meant for the on-die
thermal monitor of an image sensor. Fine mode gives the quiet reading that
dark-current correction needs, and fast mode is for polling.

The IP is made of four analog cells, connected in `zapthermo_channel`, and a
sequencer in SystemVerilog that is synthesised to sky130_fd_sc_hd.

| Cell | Contents |
|---|---|
| zapthermo_core | start-up, Oguey reference (ratio-8 weak-inversion pair), cascoded PMOS mirrors, Vn1 diode, Vp3 replica divider, power-down switches |
| zapthermo_ramp | fast and fine current legs, 18 pF MIM capacitor, reset switch |
| zapthermo_mux | three NMOS switches that put vss, vn1 or vp3 on the comparator input |
| zapthermo_comparator | folded two-stage comparator with a pfet_01v8_lvt input pair, biased by the core, power-down switches |
| zapthermo_sequencer | phase sequence, two-flop synchronizers on cmp and pd, 12-bit counter, 18-bit sums of 1 to 64 conversions, wake count, a root clock gate and three below it |

The four analog cells are drawn, and every sign-off bench simulates them from
their layouts (Magic, capacitance only). The sequencer runs as its RTL in
ngspice's d_cosim in most benches, and as its synthesised netlist in kit cells
in the supply-current benches.

## Pins

| Pin | Direction | Width | Description |
|---|---|---|---|
| vdd | supply | | 1.62 V to 1.98 V, shared by the analog cells and the sequencer |
| vss | supply | | ground |
| clk | input | 1 | 20 MHz clock |
| rst_n | input | 1 | asynchronous reset, active low |
| start | input | 1 | a high level at a rising clk edge in idle starts a conversion |
| mode_fine | input | 1 | sampled with start, high for fine mode and low for fast mode |
| average | input | 2 | sampled with start, 0, 1, 2 or 3 for a run of N = 1, 4, 16 or 64 conversions |
| pd | input | 1 | power-down, asynchronous, high for standby; taken in idle or in the wake count |
| busy | output | 1 | high from the edge that accepts start to the edge that raises done, through every conversion of a run, and through the wake count |
| done | output | 1 | high from the end of a conversion until the next start is accepted |
| overflow | output | 1 | a reading of the last run reached the code limit |
| d0, dn, dp | output | 18 each | sums of the ground, Vn1 and Vp3 readings of the run (the plain codes for N = 1), valid while done is high |

The sequencer drives the channel through eight nets that stay inside the IP.

| Net | From | To | Description |
|---|---|---|---|
| sel_gnd, sel_vn1, sel_vp3 | sequencer | mux | input select, break-before-make |
| ramp_reset | sequencer | ramp | holds the capacitor at vss while high |
| ramp_fast, ramp_fine | sequencer | ramp | steer a leg onto the capacitor (both low in idle) |
| cmp | comparator | sequencer | high once the ramp passes the selected input, asynchronous to clk |
| power_down | sequencer | core, comparator | high in power-down: every branch of the core and the comparator is off and cmp is low |

## Timing

start, mode_fine and average are synchronous to clk. They must meet the setup
and hold times of the kit flops at the rising edge, as they do when a flop on
the same clock drives them. A start seen in idle begins a run and samples
mode_fine and average, and a start while busy is ignored. rst_n is
asynchronous. It aborts a run at once, puts the ramp in reset with ground
selected, and clears busy, done, overflow and the sums. busy, done, overflow
and the sums change only at rising edges of clk. In idle the ground input stays
selected, so the comparator input never floats between conversions.

Each reading starts with one gap period, in which no input is selected. Then
come 64 periods with the ramp in reset and the input selected, and then the
ramp runs and the count goes on until the synchronized cmp is high. The ground
reading spends the first 32 of its reset periods on vn1, one with no input and
the last 31 on ground. With several hundred millivolts of overdrive the
comparator leaves the trip of the previous Vp3 reading at once, so every
ground reading starts from the same state. A conversion therefore takes

    t_conv = (198 + D0 + Dn + Dp) / f_clk

from the edge that accepts start to the edge that raises done. Each reading
takes 66 periods more than its code: the gap, the 64 reset periods and the one
edge after the synchronized cmp has stopped the count. A reading that reaches
the limit stops there, one edge earlier, and sets overflow, so a code equal to
the limit is always an overflow.

| Mode | Ramp leg | Code limit | Codes for 0.7 V (nominal) | Longest conversion |
|---|---|---|---|---|
| fast | core mirror unit, about 1 uA | 511 | about 256 | 1,728 periods (86.4 us) |
| fine | about a seventh of the fast leg | 4,095 | about 2,048 | 12,480 periods (624 us) |

For example, `make convert MODE=fine CORNER=ss` (schematic, ngspice with the
sequencer in d_cosim, 1.62 V, -20 C) took 152.9 us from the start pin to done
with the resized core and ramp legs, and Theta was within 0.114 % of Vn1/Vp3.
On the extracted core the fast conversion gave a Theta error of 0.55 % at tt,
0.11 % at ss and 0.30 % at ff (convert_fast, CI run of commit 9930d74).

The reference must be settled before the first ramp is released. After every
rst_n release, and after pd falls, busy stays high through a wake count of 640
cycles (32 us at 20 MHz), and a start is taken only after it. A start during
the wake count is ignored, and a start held high across its end is taken at
the first edge after busy falls. The first ramp release then comes 65 periods
later, 35.25 us after the wake count began. The restart bench reads the
reference current at that release, after power-up and after a power-down of
4 us, against its settled value, and Theta of the first conversion against a
settled one (CI run of commit 9930d74).

| Figure, extracted core | Limit | tt | ss | ff |
|---|---|---|---|---|
| Reference current at the first release after power-down, % from settled | 0.05 % | 0.0154 % | 0.0065 % | 0.0308 % |
| Reference current at the first release after power-up, % from settled | 0.05 % | 0.0021 % | 0.0014 % | 0.0023 % |
| Theta of the first conversion after power-down, power-up or a mode change, against a settled one | 1 % | 0 % | 0 % | 0 % |

## Power-down

A high level on pd puts the channel in standby. The sequencer takes pd in
idle or during the wake count, so a pd that rises during a run takes effect
at its end. Two edges after pd rises, power_down goes high. The core's mirror
and cascode gate lines go to vdd, its pair's gate and gate line to vss, and
its start-up is switched off, so no branch of the core conducts. The
comparator's second stage goes to vss, so its output buffer draws no
crossbar current and cmp is low. The ramp is held in reset and ground stays
selected. In the sequencer only the pd synchronizer, the power_down flop and
the root clock gate see the clock.

The pd_current row is the whole channel with the gate-level sequencer and its
clock buffer, with the 20 MHz clock running, averaged over 10 whole clock
periods from 0.85 us after power_down rises (CI run of commit 9930d74,
extracted core, other cells as schematics).

| Standby current, uA | Limit | tt | ss | ff |
|---|---|---|---|---|
| Channel with the sequencer (pd_current) | 2 | 1.305 | 1.073 | 1.886 |
| Sequencer with its clock buffer | | 1.247 | 1.017 | 1.807 |
| Analog cells | | 0.058 | 0.056 | 0.079 |

Nearly all of it is the clock's charge in the clock buffer, the root gate and
the three flops that watch pd, so it scales with the clock frequency and with
vdd squared. The margin at ff (1.98 V, 85 C) is 6 %. With the clock stopped the
channel draws only its leakage. The core alone draws at most 3.6 nA (ff,
85 C) and the ramp, mux and comparator 1.7 nA (core_pd_current and the
standby bench, from the DC point with pd high, extracted core).

## Reading temperature

With x = T / 300 K, Theta follows (a + b x) / x. Two readings Theta1 and Theta2
at known temperatures x1 and x2 give

    b = (Theta2 x2 - Theta1 x1) / (x2 - x1)
    a = Theta1 x1 - b x1

and every later reading gives T = 300 K a / (Theta - b). The trim rows use
-5 C and 70 C as trim points, where a mostly parabolic curvature leaves about
half the error of points at the ends of the range. The trim notes describe the
model that turns sweeps of the core into codes.

## Quiet mode

With average at 1, 2 or 3, one start runs N = 4, 16 or 64 conversions back to
back, and d0, dn and dp return the sums S0, Sn and Sp of the run's readings.
The host forms

    Theta = (Sn - S0) / (Sp - S0)

exactly as for one conversion, and every cancellation still holds. A run takes

    t_run = (198 N + S0 + Sn + Sp) / f_clk

from the edge that accepts start to the edge that raises done, and done rises
once, after the last Vp3 reading. In the odd conversions of a run the ramp is
released half a clock period (25 ns) late, so those readings come out about
half a count higher and the sums resolve a crossing to half a count. The noise
that changes from one reading to the next (about 0.3 count on Vn1 and Vp3 in
fine mode at tt, from the noise bench on the extracted cells, model notes)
smooths what is left. The core's flicker noise is common to the N
conversions, so averaging does not remove it, and it sets the floor of the
quiet reading's noise.

For example, the quiet_convert bench of sign-off (fast mode, N = 4, extracted
core, sequencer in d_cosim) read S0 152, Sn 782 and Sp 690 at tt in the CI run
of commit 9930d74. The four ground readings were all 38, so at tt the half
count of the dither fell on the same side of the crossing in both phases.
Theta from the sums was within 0.59 % of Vn1/Vp3, and the run took 120.85 us.

The quiet reading is trimmed at the same two points as one conversion, and its
equation has one more term, fixed and the same for every part:

    T_quiet = T + c (T - T1) (T - T2)

T is the two-point reading above, T1 and T2 are the trim points (-5 C and
70 C) and c = 1.2699e-4 per C. c is the least-squares fit to the nominal
sweeps at tt, ss and ff before quantization (`make trim`, schematic core, no
mismatch), so it takes out the bow that every part shares, and it is never
trimmed per part. The specification's trim rows keep the plain two-point
equation.

Fine mode on commit 364f16a, all four analog cells extracted. Noise is the
estimate from .noise of `signoff sim signoff/zapthermo.toml noise_fine` at tt,
ss and ff, with quantization excluded, through the transfer of N readings one
conversion apart. Trim error is the worst over ten mismatch samples of
`signoff sim signoff/zapthermo.toml trim` at each corner, from the model fed
by sweeps of the extracted cells, with the sums quantized as the sequencer
gives them.

| Figure | N = 1 | N = 4 | N = 16 | N = 64 |
|---|---|---|---|---|
| Noise, tt / ss / ff (C rms) | 0.0792 / 0.0752 / 0.0827 | 0.0421 / 0.0403 / 0.0432 | 0.0251 / 0.0247 / 0.0249 | 0.0177 / 0.0178 / 0.0168 |
| Error after trim, tt / ss / ff (C) | 0.586 / 0.603 / 0.548 | 0.365 / 0.366 / 0.425 | 0.257 / 0.275 / 0.240 | 0.207 / 0.236 / 0.179 |
| Run time at tt | 132.1 us | 0.53 ms | 2.11 ms | 8.46 ms |
| Energy per run at tt | 4.41 nJ | 17.7 nJ | 70.6 nJ | 282.5 nJ |
| Figure of merit at tt (energy times noise squared) | 27.7 pJ K^2 | 31.2 pJ K^2 | 44.6 pJ K^2 | 88.4 pJ K^2 |

The N = 1 error uses the plain two-point equation, as the specification's
trim row does. With the plain equation the quiet reading of N = 16 gives
0.432 C, 0.441 C and 0.410 C, and without the half-period dither 0.262 C,
0.287 C and 0.249 C. The run time is N times the fine conversion period of the
noise bench at tt (132.1 us), and the energy is the supply current of the
current_fine bench at tt (18.56 uA, CI run of commit fe1e25a) times 1.8 V
times the run time. One reading is a third of a conversion, 1.47 nJ at tt.
The quiet rows of the results hold N = 16. The quiet reading of N = 16 is
0.0251 C at tt, with 0.0170 C of it from the core and 0.0185 C from the ramp,
so the 0.03 C stretch row is met. The figure of merit grows with N because
the core's flicker noise does not average, so a single fine conversion is the
most efficient reading and the quiet mode is the one that reaches below
0.03 C.

## Operating conditions

| Parameter | Min | Typ | Max |
|---|---|---|---|
| Supply vdd | 1.62 V | 1.8 V | 1.98 V |
| Temperature | -20 C | 27 C | 85 C |
| Clock | | 20 MHz | |

Every row is signed off at three corners: tt (1.8 V, 27 C), ss (1.62 V, -20 C,
high resistance and capacitance) and ff (1.98 V, 85 C, low resistance and
capacitance). Mismatch rows add ten fixed-seed samples. The crossings of these
ranges are covered in the crossings notes.

## Results

Each row of the sign-off configurations is listed with its limit, its least,
typical and greatest figure, the bench that made it and signoff's status. Min
and Max are taken over corners, samples and temperatures and say where they
fell. Typ is the tt figure, or the median where tt has several samples or
temperatures. The kind says what was simulated:

| Kind | Meaning |
|---|---|
| extracted | every analog cell that the bench simulates comes from its layout (Magic, capacitance only); the bench's kit drivers and the sequencer's kit cells are the kit's SPICE |
| model fed by extracted core, ramp, mux, comparator | the behavioural model converts block runs and temperature sweeps of the four extracted cells |
| logic | the sequencer alone, as RTL in Icarus or as the routed netlist in OpenROAD |
| schematic | schematics only |

A row printed as not measured gave no value in that run, and signoff/pending
says why.

<!-- begin datasheet rows -->
Generated by `make datasheet` (python/zapthermo/datasheet.py) from spec/values.csv and spec/table.md of each run named below. Edit the generator or rerun it, not this part.

Rows of `signoff/zapthermo.toml`, from the full sign-off run of `signoff run signoff/zapthermo.toml`:

| Row | Description | Limit | Min | Typ (tt) | Max | Kind | Bench | Status |
|---|---|---|---|---|---|---|---|---|
| trim_error | Error after two-point trim and D0 subtraction, -20 to 85 C, with mismatch (model fed by extracted sweeps) | at most 2 C | 0.3803 C (ff sample 9) | 0.4614 C (median of 10) | 0.6033 C (ss sample 2) | model fed by extracted core, ramp, mux, comparator | trim | met |
| trim_error_stretch (stretch) | Error after two-point trim, stretch | at most 1 C | 0.3803 C (ff sample 9) | 0.4614 C (median of 10) | 0.6033 C (ss sample 2) | model fed by extracted core, ramp, mux, comparator | trim | met (stretch) |
| conversion_typical | Fast-mode conversion completes, theta within 3% of Vn1/Vp3, typical corner | at most 3 % | 0.6537 % (tt) | 0.6537 % | 0.6537 % (tt) | extracted | convert_fast | met |
| conversion | Fast-mode conversion completes, theta within 3% of Vn1/Vp3, every corner | at most 3 % | 0.6537 % (tt) | 0.6537 % | 1.03 % (ff) | extracted | convert_fast | met |
| noise_fine | Fine-mode noise referred to temperature, quantization excluded (estimate from .noise) | at most 0.1 C | 0.07519 C (ss) | 0.07917 C | 0.08265 C (ff) | extracted | noise_fine | met |
| noise_fine_stretch (stretch) | Fine-mode noise, stretch | at most 0.05 C | 0.07519 C (ss) | 0.07917 C | 0.08265 C (ff) | extracted | noise_fine | missed (stretch) |
| supply_sensitivity | Reading shift over a 1.62 V to 1.98 V supply, as temperature | at most 0.5 C | 0.07611 C (tt) | 0.07611 C | 0.09392 C (ss) | extracted | supply | met |
| supply_current_fine | Supply current in fine mode, from a transient | at most 40 uA | 18.56 uA (tt) | 18.56 uA | 18.56 uA (tt) | extracted | current_fine | met |
| startup | Reference current 20 us after a 10 us supply ramp, against its final value | at most 2 % | 0.08667 % (ss temp=85) | 0.1047 % (median of 2) | 0.1219 % (ff temp=-20) | extracted | startup | met |
| model_agreement | Model against transistors, Dp-D0 in fast mode | at most 2 % | 0 % (tt) | 0 % | 0.7407 % (ff) | model fed by extracted core, ramp, mux, comparator | model | met |
| sequencer_bench | Self-checking bench of the sequencer against its model | at most 0 | 0 (tt) | 0 | 0 (tt) | logic | sequencer | met |
| sequencer_reset | Outputs that are unknown after reset, in Icarus | at most 0 | 0 (tt) | 0 | 0 (tt) | logic | sequencer | met |
| sequencer_slack_slow | Worst setup or hold slack at the slow corner, 5% derate | at least 0 ns | 0.399 ns (tt) | 0.399 ns | 0.399 ns (tt) | logic | sequencer_flow | met |
| sequencer_slack_fast | Worst setup or hold slack at the fast corner, 5% derate | at least 0 ns | 0.107 ns (tt) | 0.107 ns | 0.107 ns (tt) | logic | sequencer_flow | met |
| sequencer_route | Violations left after routing the sequencer | at most 0 | 0 (tt) | 0 | 0 (tt) | logic | sequencer_flow | met |
| restart_power_up | Theta of the first conversion after power-up, started as the wake count ends, against a settled one | at most 1 % | 0 % (tt) | 0 % | 0 % (tt) | extracted | restart | met |
| restart_mode_change | Theta of a conversion started right after a mode change, against a settled one | at most 1 % | 0 % (tt) | 0 % | 0 % (tt) | extracted | restart | met |
| quiet_conversion | Theta from the sums of four fast conversions within 3% of Vn1/Vp3 over the same run | at most 3 % | 0.3202 % (tt) | 0.3202 % | 0.5564 % (ff) | extracted | quiet_convert | met |
| quiet_d0_spread | Largest difference between the D0 readings of back-to-back conversions of the same dither phase | at most 1 counts | 0 counts (tt) | 0 counts | 0 counts (tt) | extracted | quiet_convert | met |
| supply_current_fine_budget | Supply current in fine mode with the clock-gated sequencer, from a transient | at most 18 uA | 18.56 uA (tt) | 18.56 uA | 18.56 uA (tt) | extracted | current_fine | missed |
| comparator_offset_difference | Trip offset at 0.5 V input less that at 0 V | at most 0.5 mV | 0.002327 mV (tt) | 0.002327 mV | 0.3483 mV (ff) | extracted | comparator | met |
| comparator_pair_margin | Input pair VDS beyond VDSAT at 0 V input | at least 50 mV | 121.1 mV (ff) | 338.2 mV | 532.7 mV (ss) | extracted | comparator | met |
| comparator_release_mismatch | Least trip offset over the 0 V, 0.3 V and 0.5 V readings, 0 if the output is high at a release | at least 5 mV | 38.35 mV (tt sample 8) | 39.94 mV (median of 10) | 43.28 mV (tt sample 6) | extracted | comparator | met |
| quiet_noise | Noise of the quiet reading (N = 16 fine conversions), quantization excluded (estimate from .noise) | at most 0.05 C | 0.02468 C (ss) | 0.02513 C | 0.02513 C (tt) | extracted | noise_fine | met |
| quiet_noise_stretch (stretch) | Noise of the quiet reading, stretch | at most 0.03 C | 0.02468 C (ss) | 0.02513 C | 0.02513 C (tt) | extracted | noise_fine | met (stretch) |
| quiet_trim_error | Error after two-point trim of the quiet reading with its fixed curvature term, -20 to 85 C, with mismatch (model fed by extracted sweeps) | at most 0.5 C | 0.1121 C (ss sample 3) | 0.1556 C (median of 10) | 0.2746 C (ss sample 5) | model fed by extracted core, ramp, mux, comparator | trim | met |
| wake_shift | Theta of a fast conversion at the first start after a power-down, against a settled one | at most 1 % | 0 % (tt) | 0 % | 0 % (tt) | extracted | restart | met |
| wake_reference | Reference current at the first ramp release after a wake count (power-up or power-down), against its settled value | at most 0.05 % | 0.006506 % (ss) | 0.01552 % | 0.03106 % (ff) | extracted | restart | met |
| pd_current | Supply current with pd high, the gate-level sequencer and its clock buffer included, clock running | at most 2 uA | 1.08 uA (ss) | 1.316 uA | 1.896 uA (ff) | extracted | pd_current | met |

Rows of `signoff/zapthermo_core.toml`, from the full sign-off run of `signoff run signoff/zapthermo_core.toml`:

| Row | Description | Limit | Min | Typ (tt) | Max | Kind | Bench | Status |
|---|---|---|---|---|---|---|---|---|
| core_startup | Reference current of the extracted core 20 us after a 10 us supply ramp, against its final value | at most 2 % | 0.08667 % (ss temp=85) | 0.1047 % (median of 2) | 0.1219 % (ff temp=-20) | extracted | startup | met |
| core_pd_current | Supply current of the extracted core with pd high, a twentieth of the channel's standby budget | at most 0.1 uA | 2e-05 uA (ss temp=-20) | 0.00032 uA (median of 2) | 0.003648 uA (ff temp=85) | extracted | standby | met |
| core_ptat | Vp3/T at 85 C against Vp3/T at -20 C, extracted core with its extracted loads | at most 2 % | 1.301 % (ss) | 1.341 % | 1.49 % (ff) | extracted | ptat | met |

Rows of `signoff/zapthermo_ramp.toml`, from the full sign-off run of `signoff run signoff/zapthermo_ramp.toml`:

| Row | Description | Limit | Min | Typ (tt) | Max | Kind | Bench | Status |
|---|---|---|---|---|---|---|---|---|
| ramp_nonlinearity | Fine ramp of the extracted ramp, largest departure from its best straight line from 0.05 V to 0.65 V (trim budget, ramp nonlinearity 0.1 C) | at most 0.08 mV | 0.002258 mV (tt) | 0.002258 mV | 0.01135 mV (ff) | extracted | ramp_linearity | met |

Rows of `signoff/zapthermo_mux.toml`, from the full sign-off run of `signoff run signoff/zapthermo_mux.toml`:

| Row | Description | Limit | Min | Typ (tt) | Max | Kind | Bench | Status |
|---|---|---|---|---|---|---|---|---|
| mux_settling | Error of vin from its source at the ramp release after a select change (extracted mux, 30 kOhm sources, comparator pair as load); a tenth of one fine count | at most 34 uV | 0.07228 uV (tt) | 0.07228 uV | 0.1411 uV (ff) | extracted | mux | met |

Rows of `signoff/zapthermo_comparator.toml`, from the full sign-off run of `signoff run signoff/zapthermo_comparator.toml`:

| Row | Description | Limit | Min | Typ (tt) | Max | Kind | Bench | Status |
|---|---|---|---|---|---|---|---|---|
| comparator_block_offset_difference | Trip offset at 0.5 V input less that at 0 V, comparator alone with ideal bias and inputs, held under 0.5 mV because 1 mV costs about 0.18 C | at most 0.5 mV | 0.0084 mV (ss) | 0.0201 mV | 0.3382 mV (ff) | extracted | comparator_block | met |

Layout of each cell, from the report.json of the same runs:

| Cell | Layout | DRC | LVS | Area | Run |
|---|---|---|---|---|---|
| zapthermo_core | drawn | pass: no violation | pass: 61 devices and 8 ports match | 15,319 um2 | full sign-off run of `signoff run signoff/zapthermo_core.toml` |
| zapthermo_ramp | drawn | pass: no violation | pass: 36 devices and 8 ports match | 17,812 um2 | full sign-off run of `signoff run signoff/zapthermo_core.toml` |
| zapthermo_mux | drawn | pass: no violation | pass: 15 devices and 8 ports match | 150.4 um2 | full sign-off run of `signoff run signoff/zapthermo_core.toml` |
| zapthermo_comparator | drawn | pass: no violation | pass: 38 devices and 7 ports match | 5,725 um2 | full sign-off run of `signoff run signoff/zapthermo_core.toml` |
<!-- end datasheet rows -->

The noise rows are estimates from .noise, referred to temperature through
dTheta/dT in the same deck, with quantization excluded. Core noise is
integrated from 0.1 Hz (10 s of observation), because the ground reading does
not cancel slow drift of the reference current. Comparator and mux noise is
sampled at the three crossings and is integrated from 1/170 us, since the D0
subtraction removes anything slower. The fine leg's current noise is
integrated by each ramp over its own window instead. It goes through the joint
transfer of the ground, Vn1 and Vp3 ramps, weighted -(1 - Theta), 1 and
-Theta, from 0.1 Hz. That transfer is zero at DC, because the ramp times are in
the ratio of the levels, but white current noise keeps its whole S t / 2 of
charge in every window. Most of the core's noise is noise of the reference
current, which moves Vn1 and Vp3 the same way. The bench also runs .noise on
vn1 - Theta vp3 to find the shared part, which cancels in Theta only below
about the inverse of the time between the Vn1 and Vp3 decisions. The core and
ramp shares are added in power, although one reference current drives both.
A higher reference current raises Vp3 and also speeds the ramp, which move
the Vp3 code in opposite senses, so the total is an upper estimate.

The supply_sensitivity row is the spread, as temperature, of Theta = Vn1/Vp3
of the core with its loads, from the settled node voltages at five supply
levels and at each corner's own temperature (tt 27 C, ss -20 C, ff 85 C). The
converter's own supply dependence is not in it.

## Supply current

The supply_current_fine row is the whole channel with the synthesised
sequencer clocked at 20 MHz, averaged over 130 whole clock periods of a
fine-mode conversion: the ground reading's gap, its 64 reset periods and 65
periods of its ramp. Reset and ramp periods draw alike, since the counter runs
in both and the fine leg's current reaches vss through either the reset switch
or the capacitor. The bench starts the gate-level sequencer idle, as it stands
after its wake count, from initial conditions on its flops. In the
current_fine bench (CI run of commit 9930d74, tt, extracted core) the 18.55 uA split into
8.35 uA for the sequencer with its clock buffer and clock gates and 10.21 uA
for the analog cells. The project's budget row supply_current_fine_budget
(18 uA at tt) is missed and on the pending list. The power-down logic added
the root clock gate and the three flops that watch pd on the free-running
clock (6.91 uA before it), and the resized core's reference rose with the new
model bin (9.76 uA before). Only the counter, the synchronizer and the state
are clocked on every cycle of a run. The controls and the sums sit behind
three sky130_fd_sc_hd__dlclkp cells that open at the few edges where they
change, and the adder's count input is held at zero except in the cycle that
ends a reading. The sequencer notes give the gating in detail.

The analog cells are split further by `make current`, which gives each cell its
own 0 V probe in the supply and holds the channel in fine mode with vn1
selected. The figures below are its averages over 14 us with the ramp running
(the 10 us before, with the ramp in reset, differ by under 0.01 uA). They come
from `make current CORNER=tt|ss|ff CORE=build/signoff/zapthermo/netlists/zapthermo_core.spice`
on the core that the CI run of commit 9930d74 extracted, with the other cells
as schematics.

| Cell, uA | tt | ss | ff |
|---|---|---|---|
| zapthermo_core, with the ibias branch into the comparator | 6.55 | 6.01 | 7.29 |
| zapthermo_ramp, both legs | 1.05 | 0.99 | 1.13 |
| zapthermo_mux | under 0.001 | under 0.001 | under 0.001 |
| zapthermo_comparator, its bias excluded | 2.58 | 2.38 | 2.80 |
| Analog cells | 10.19 | 9.37 | 11.23 |

The current_fine bench gave 10.21 uA for the analog cells at tt, and its
window also holds select, reset and comparator edges, which this static run
leaves out. The sequencer was measured at tt only, since the row is held
there.

## Area

All four analog cells are drawn. The figures below are from the CI run of
commit fe1e25a, where each cell passed DRC and LVS in its own configuration
and again in the core's (the layout table in the results).

| Cell | Size, um | Area, um2 |
|---|---|---|
| zapthermo_core | 102.0 x 150.2 | 15,319 |
| zapthermo_ramp | 164.8 x 108.1 | 17,812 |
| zapthermo_comparator | 53.1 x 107.9 | 5,725 |
| zapthermo_mux | 11.7 x 12.9 | 150 |
| Analog cells in all | | 39,006 |

The ramp is the largest cell. Its ten cap_mim_m3_1 units of 30 um x 30 um and
their dummy strips take 11,452 um2 of metal-3 plate, and its transistors and
drivers fill less than half of the band under them, so moving the switch band
beside the PMOS band would save about a tenth of its area. The layout notes of
each block give its floorplan, and the pictures are under the curves.

The sequencer is placed and routed by the OpenROAD flow at 40 % core
utilisation. In the sequencer_flow bench of the same run its core area was
13,295 um2, of which 7,092 um2 are placed cells after routing.

## Curves

<!-- begin plot vn1_vp3 -->
![Vn1 and Vp3 over temperature](plots/vn1_vp3.png)

Vn1 and Vp3 over temperature at each corner's own supply, from the fine-mode sweeps of the trim bench in the CI run of commit fe1e25a (30 mismatch samples in all, the core, ramp, mux and comparator extracted). Drawn by `make plots` (python/zapthermo/plots.py).
<!-- end plot vn1_vp3 -->

<!-- begin plot trim_error -->
![Error after trim over temperature](plots/trim_error.png)

Error after the two-point trim in fine mode for every mismatch sample (30 in all), at each sample's worst clock phase, from the trim tables of the trim bench in the CI run of commit fe1e25a (model fed by the sweeps of the four extracted cells). The dotted lines are the stretch row's 1 C. Drawn by `make plots` (python/zapthermo/plots.py).
<!-- end plot trim_error -->

<!-- begin plot noise_shares -->
![Noise shares by block](plots/noise_shares.png)

Fine-mode noise referred to temperature by block and in total, from the noise_fine bench at 3 corners in the `signoff sim -j 3 signoff/zapthermo.toml noise_fine --corner tt,ss,ff` run on commit 364f16a (estimate from .noise, quantization excluded, the four analog cells extracted). The total is the sum of the shares in power. Drawn by `make plots` (python/zapthermo/plots.py).
<!-- end plot noise_shares -->

![zapthermo_core layout](zapthermo_core_layout.png)

![zapthermo_ramp layout](zapthermo_ramp_layout.png)

![zapthermo_comparator layout](zapthermo_comparator_layout.png)

![zapthermo_mux layout](zapthermo_mux_layout.png)

Layouts of the core, ramp, comparator and mux, drawn with gdstk by `make
layout` and pictured by `make layout-png`. The layout notes of each block give
its floorplan and matching.

## Regenerating this page

`make datasheet` rewrites the results tables here and in the README from
`build/signoff/NAME/spec/values.csv` and `table.md` of every configuration,
after `make test` or `signoff run signoff/NAME.toml`. Other runs can be given as
`make datasheet VALUES="PATH ..."`, with `NAME=PATH` where the folder does not
name the configuration. `make plots` redraws the curves from
`build/signoff/zapthermo` (or `RUN=FOLDER`) and rewrites their captions, each
of which names the run that its plot came from. `python -m zapthermo.plots
--only trim_error --run FOLDER` redraws one plot from another run, as was done
for the two trim plots above. A row that a run did not measure stays in the
table as not measured, and a values file that does not read cleanly stops the
script without touching either page.
