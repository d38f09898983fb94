# Sequencer notes

The sequencer runs the converter. A start in idle begins a run of N whole
conversions (N = 1, 4, 16 or 64), each of three readings in the order ground,
Vn1, Vp3, and adds every reading into its own 18-bit sum. The host takes

    Theta = (Sn - S0) / (Sp - S0)

from the sums d0, dn and dp exactly as it takes Theta from the codes of one
conversion, and every cancellation of a single conversion (offset, delay,
pedestal, ramp current, capacitor and clock) still holds. A run of one gives
the plain codes with the timing of the single-conversion sequencer, and bits
17:12 stay 0. In the odd conversions of a run the ramp is released half a
clock period late, so a sum over an even number of conversions resolves the
crossing to half a count.

The sequencer also powers the channel down. A pd request from the host's
power controller is taken in idle, and power_down then turns off the core and
the comparator while the sequencer's own clock tree stops. Every rst_n release
and every return from power-down is followed by a wake count, during which
busy is high and starts are ignored, to let the reference settle before the
first ramp is released.

## Pins

| Pin | Direction | Function |
|---|---|---|
| clk | in | 20 MHz clock |
| rst_n | in | Asynchronous reset, active low. Aborts a run, clears the sums and the status |
| start | in | Synchronous to clk. A high level at a rising edge in idle starts a run |
| mode_fine | in | Synchronous, sampled at start. 1 selects fine mode (limit 4095), 0 fast mode (limit 511) |
| average[1:0] | in | Synchronous, sampled at start. 0, 1, 2, 3 give N = 1, 4, 16, 64 |
| cmp | in | Comparator output, asynchronous, taken through a two-flop synchronizer |
| pd | in | Power-down request, asynchronous, taken through a two-flop synchronizer on the free-running clock. Acts only in idle and in the wake count |
| sel_gnd, sel_vn1, sel_vp3 | out | Mux selects. Ground is selected in reset, in the wake count, in idle and in power-down |
| ramp_reset | out | High holds the ramp at vss |
| ramp_fast, ramp_fine | out | Steer the mode's ramp leg onto the ramp from start to the end of the run |
| busy | out | High from the start edge to the edge that ends the last reading, and through the wake count |
| done | out | Rises with that edge, once a run, and falls at the next start |
| overflow | out | Set when any reading of the run reached its limit, cleared at start |
| d0, dn, dp [17:0] | out | Sums of the ground, Vn1 and Vp3 readings |
| power_down | out | High while powered down. Drives the pd ports of the core and the comparator |

Every output except ramp_reset changes only at rising edges of clk, and
every one comes straight from a flop, power_down included. start,
mode_fine and average must meet the kit flops' setup and hold times at the
rising edge, as when a flop on the same clock drives them.

## A run

Each reading takes one cycle with no input selected (break-before-make), 64
cycles with the input selected and the ramp in reset, then the ramp. With
edge 0 the rising edge that releases the ramp, a cmp rising within the cycle
after edge K reads K + 2, one cycle for the synchronizer and one for the
compare, and the reading ends at edge K + 3. A reading of code D therefore
takes D + 66 cycles, a conversion D0 + Dn + Dp + 198 cycles, and a run the
sum of all its readings plus 198 N cycles from the start edge to the fall of
busy.

A ground reading spends the first 32 of its 64 reset cycles on vn1, then one
cycle with no input, and only the last 31 on ground. In back-to-back
conversions the ground reading comes 66 cycles after a Vp3 trip, and with
vin on ground the comparator has only its designed offset (about 20 mV) to
pull its output back down. At ss that took longer than the reset, and the
later ground readings of the quiet bench read two counts below the first
(design notes). With vn1 on vin the comparator sees several hundred
millivolts of overdrive and falls at once, so every ground reading, the first
of a run included, starts from the same state. The timing does not change.

For example, the fast conversion at tt in the convert_fast bench (extracted
core, on the quiet-mode RTL) read D0 = 39, Dn = 205 and Dp = 181, which is
623 cycles or 31.15 us, and the bench measured 31.20 us from the start pin to
done.

The first conversion of a run loads the sums, as the single-conversion
sequencer wrote its code registers at each phase end, and the later ones add
into them. The sums of the previous run are therefore replaced reading by
reading, and d0 already holds the new ground reading while dn still holds the
old sum. A reading that reaches its limit adds the limit into its sum and sets
overflow, and the run goes on to its end. The largest sum, 64 readings at the
fine limit, is 262080, which fits 18 bits.

Special cases:
- A start while busy is ignored. mode_fine and average changed during a run
  take effect at the next start.
- start held high runs back to back. The run ends, the next rising edge sees
  idle and start and begins the next run, so done is high for one cycle.
- rst_n aborts at once to the reset state. The sums, done and overflow are
  cleared, the ramp is reset and ground is selected. The wake count follows
  the release.

## Wake count

The wake count gives the reference time to settle after power-up and after
power-down, before any ramp is released. It runs for WAKE cycles (a
localparam of the RTL, 640 cycles or 32 us at 20 MHz) from the first edge
after an rst_n release, or from the edge that clears power_down. busy is
high for exactly those WAKE cycles, and the first start can be taken at the
edge after busy falls. The sequencer bench and the cosim test read WAKE from
the RTL, so a new value needs no other change there.

The length comes from the extracted core. After pd falls, the reference
current comes within 0.05 % of its settled value after 25.1 us to 29.8 us
(worst at ff and 85 C), and its last stretch settles with a time constant of
about 3.7 us. The first ramp release comes 65 cycles after the start, so a
start taken right after the wake count releases the ramp 35.25 us after pd
fell, 5.5 us or about 1.5 time constants after the worst settling time. The
restart bench measures the reference current at that release.

For example, in the channel benches rst_n rises at 12 us, the wake count
begins at the edge at 12.05 us, busy falls at 44.05 us, and the start at
45 us is taken.

Special cases:
- A start during the wake count is ignored, as a start while busy is. A start
  held high across the end of the wake count is taken at the first edge after
  busy falls.
- rst_n during the wake count restarts it from the release.
- pd during the wake count goes straight to power-down.

The wake count uses the run counter, which is idle at that time, and the
state register's fifth code. State codes 5 to 7 cannot be reached and send
the sequencer to the start of a wake count.

## Power-down

pd is asynchronous. Two flops on the free-running clock (pd_meta, pd_sync)
synchronize it, and a third, power_down, rises at the next edge if the
sequencer is in idle or in the wake count. A pd that rises during a run waits
for the run to end, and power_down rises at the first edge of idle. With pd
moving between edges, power_down rises at the third rising edge after pd and
falls at the third rising edge after pd falls.

| Output | In power-down |
|---|---|
| power_down | 1 |
| ramp_reset | 1 |
| sel_gnd | 1 |
| sel_vn1, sel_vp3, ramp_fast, ramp_fine | 0 |
| busy | 0 |
| done, overflow, d0, dn, dp | kept from the last run |

The edge that raises power_down puts the rest of the sequencer in the state
it has right after reset (wake counter at 0, busy low), and the root clock
gate blocks every edge after it. Starts are not seen at all. When pd falls,
the edge that clears power_down is passed again, and it is the first edge of
the wake count, so busy rises as power_down falls and the host never sees an
idle sequencer in between. A start at the same edge as pd in idle is lost,
because pd wins.

The flops that are clocked in power-down are pd_meta, pd_sync and
power_down, together with the root gate's own latch. No other flop sees a
rising edge at which power_down stays high. One falling edge does reach the
half-period copy of the ramp reset 25 ns after power_down rises, because it
is the end of the pulse that entered power-down, and the copy holds 1 with 1
at its input then.

## Dither

In the odd conversions of a run (k = 1, 3, 5 and so on, counting from 0) the
ramp reset falls half a period (25 ns) after the rising edge that releases it
in the even ones, while the count still starts at that edge. The crossing then
comes 25 ns later against the same count grid, and the reading is about half a
count higher. All three readings of a conversion get the same delay, so it
shifts D0, Dn and Dp alike and cancels in the differences except through the
floor. A run of one has only conversion 0 and no delay.

For example, with a crossing 40.6 periods after the release, the even
conversions read 42 and the odd ones 43, and four conversions sum to 170.
With the crossing at 40.4 periods every reading is 42 and the sum is 168. The
sequencer bench runs exactly these two cases.

The delay is built without a glitch:

    ramp_reset = ramp_reset_q | (late & ramp_reset_half)

ramp_reset_q is the ramp control flop on the rising edge, ramp_reset_half is
its copy taken at the falling edge of the same gated clock, and late is bit 0
of the conversion count. At the release edge ramp_reset_q falls while the copy
is still high, and the copy falls half a period later. At the end of a reading
ramp_reset_q rises at the edge, so the assertion is never delayed. The
conversion count changes only at the end of a Vp3 reading, with ramp_reset_q
already high.

## Clock gating

Only what decides a phase end is clocked on every cycle of a run. Every other
flop sits behind one of three clock gates, and the three sit behind a root
gate that stops them all in power-down. Each is sky130_fd_sc_hd__dlclkp in the
netlist, which takes its enable while clk is low and passes or blocks the
whole next pulse.

| Domain | Clock | Enable | Flops | Kit cell |
|---|---|---|---|---|
| free | clk | always | pd_meta, pd_sync, power_down, 3 | none |
| root | clk | not (power_down and pd_sync) | none, feeds the three gates below | dlclkp_2 |
| run | root | any state but idle, start or pd_sync in idle, reset | state 3, count 12, synchronizer 2 | dlclkp_2 |
| control | root | start taken, gap, end of the vn1 preset, ground select, ramp release, phase end, ground set in idle, begin and end of the wake count, entry to power-down, reset | phase 2, mode 1, average 2, conversion count 6, selects 3, ramp controls 3, half-period copy 1, busy, done, overflow | dlclkp_2 |
| sums | root | phase end, reset | d0, dn, dp, 54 | dlclkp_4 |

The run gate stops the counter and the synchronizer in idle too. The
synchronizer refills in the 65 cycles of gap and reset before the first
release, so nothing stale reaches a reading.

rst_n holds every gate open. In silicon and at gate level the reset acts
without a clock anyway, but Verilator in d_cosim sees no falling edge on an
rst_n that starts low and takes the reset only at clock edges (design notes).

The adder's inputs are held between phase ends to avoid an 18-bit carry chain
that follows the count every cycle. The reading operand is forced to zero
except in the cycle that ends a phase, and the sum operand changes only with
the phase and the conversion count.

The RTL instantiates the kit cell under `SYNTHESIS` and a latch with an AND
gate otherwise, which Icarus and Verilator both run. Synthesis reads the kit
Liberty first, so the cell is kept as a black box, and the build fails when
the netlist or its SPICE copy holds no clock gate cell. In the OpenROAD flow
the gates sit in the clock tree, where the root net drives the three gates and
each gated clock gets its own subtree.

## Reset

rst_n sets sel_gnd and clears the other selects at once, with no clock to make
a gap, so after a reset in a Vn1 or Vp3 reading the two switches can overlap
for the skew of their drivers. The reading is aborted anyway, and the sensor
node recovers within the 64 reset cycles of the next ground reading, as after
the charge sharing of an ordinary select change. The sequencer bench accepts
a select change without a gap only across a reset.

rst_n also clears pd_meta, pd_sync and power_down, so a reset during
power-down turns the core and the comparator on. If pd is still high, the
synchronizer refills in the first two edges of the wake count and power_down
rises at the third.

## Verification

The Icarus bench checks the sequencer against its own cycle model on every
falling edge, and checks each ramp release against the rising edge before it
(0 ns in even conversions, 25 ns in odd ones, never late when asserted). The
model has the pd synchronizer, power_down and the wake count, so busy and
power_down are checked cycle by cycle too. A clock monitor watches the four
gated clocks and fails on any rising edge at which power_down stays high,
and on a falling edge of the control clock whose rising edge was one.

| Case | What it shows |
|---|---|
| sums at N = 1 (every single-conversion case), 4, 16 and 64 | loads and sums, readings that vary by conversion |
| sum_fine_limit_average_64 | 64 readings at the fine limit give 262080 |
| overflow_in_one_of_four | a limit in one conversion sets overflow and adds the limit |
| dither_half_count | 170 and 168 as above, 12 even and 12 odd releases |
| no_dither_average_1 | a run of one has no late release |
| reset_mid_run | rst_n in the Vn1 reading of conversion 2 of 16, then a clean run |
| settings_changed_while_busy | mode_fine and average changed during a run are ignored until the next start |
| start_held_high | three runs back to back and one more after start falls |
| ground_selected_in_reset | ground in reset and after release |
| wake_after_power_up | busy for exactly WAKE cycles after the first release, ground selected |
| start_through_wake | start held from reset: ignored in the wake count, taken at the first edge after |
| start_during_wake | three start pulses in the wake count are ignored |
| reset_during_wake | rst_n in the wake count restarts it from the release |
| pd_in_idle | power_down at the third edge after pd, outputs and codes in power-down, a start ignored, the wake count after pd falls |
| pd_during_conversion, pd_during_quiet_run | pd waits for the end of a conversion or of a run of four, then power-down |
| pd_during_wake, pd_during_wake_after_reset | pd in the wake count after power-down and after reset goes straight to power-down |
| start_with_pd | pd wins over a start at the same edge |
| pd_through_reset | pd held through a reset: power-down follows the refill of the synchronizer |
| every case | the ground preset: vn1 for 32 reset cycles, a gap, then ground, checked on every falling edge; no gated clock edge in power-down, with at least 100 cycles of power-down in the run |

The reset test in Icarus sees every output bit, the 18-bit sums and
power_down included, and fails on any unknown bit in and after reset, after
the wake count, after a start and in and after a power-down.

The cosim test (`pytest tests/test_cosim.py`) runs the Verilator library in
ngspice through the wake count, three runs and a power-down, and checks all
64 output bits at each step, so power_down in out[63] is seen on both levels.

The synthesised netlist was also run once through the same bench outside the
project's benches, in Icarus with the kit's Verilog cell models at unit delay.
With the checks moved from 1 ns to 5 ns after their events and 5 ns allowed on
the release times, it gave no failure.

## Results

The power-down RTL has not been through CI yet. Its figures come from single
runs with `signoff sim signoff/zapthermo.toml BENCH --corner tt -j 1`.

| Figure | Value | Bench |
|---|---|---|
| sequencer.failures | 0 | sequencer, RTL in Icarus |
| sequencer.unknown_outputs | 0 | same run |
| convert_fast D0, Dn, Dp | 39, 205, 181 at tt, 31.201 us from start to done, as before | convert_fast, extracted core, sequencer in d_cosim |
| restart power_up_shift_pct, mode_change_shift_pct | 0 % and 0 % at tt (theta 1.16901 in all three conversions) | restart, same cells, 390 s on one core |
| sequencer_flow slack_slow_ns | 0.414 | sequencer_flow, OpenROAD with the four gates in the clock tree, ss 100 C 1.60 V Liberty, 5 % derate |
| sequencer_flow slack_fast_ns | 0.099 | same run, ff -40 C 1.95 V Liberty |
| sequencer_flow violations | 0 | same run |

In the restart run the first start was taken at 24.90 us, the edge after
the wake count ended, and the three conversions were done at 56.05 us,
93.20 us and 130.20 us. The synthesised netlist (`make rtl-synth`) has 508
cells, 95 flops and 4 clock gates (three dlclkp_2 and one dlclkp_4). In the
routed flow the free-running clock drives the root gate and the 3 pd flops,
the root gate drives the other three gates, and these drive 17 (run), 21
(control) and 54 (sums) flops. current_fine has not been run on this
netlist.

The quiet-mode version, from the CI run of commit 3c786a9 (`signoff run signoff/zapthermo.toml` in
`.ci/run` on a fresh clone), with the ground preset in the RTL.

| Figure | Value | Bench |
|---|---|---|
| sequencer.failures | 0 | sequencer, RTL in Icarus |
| sequencer.unknown_outputs | 0 | same run |
| convert_fast theta_error_pct | 0.163 % at tt (D0 39, Dn 205, Dp 181) | convert_fast, extracted core, sequencer in d_cosim |
| quiet_convert d0_spread | 0 counts at tt, ss and ff | quiet_convert, four fast conversions from one start, same cells |
| sequencer_flow slack_slow_ns | 0.541 | sequencer_flow, OpenROAD with the gates in the clock tree, ss 100 C 1.60 V Liberty, 5 % derate |
| sequencer_flow slack_fast_ns | 0.106 | same run, ff -40 C 1.95 V Liberty |
| sequencer_flow violations | 0 | same run |
| current_fine sequencer_ua | 6.91 uA (16.58 uA before the clock gating) | current_fine at tt, extracted core, synthesised sequencer in kit cells with its clock buffer, N = 1 |
| current_fine supply_ua | 16.67 uA, of which 9.76 uA the analog blocks | same run |

The current figure is the average over the bench's fine-mode window (select,
reset and ramp of the ground reading and the start of the Vn1 reading). The
synthesised netlist has 485 cells, 91 flops and 3 clock gates (202 cells and
64 flops before the quiet mode). The ramp was released 65 periods after the
sampling edge in that run, as in the RTL. Before the ground preset the
sequencer drew 6.65 uA in the same bench (`signoff sim -j 1`, tt); the preset
opens the control gate at two more edges of every ground reading.
