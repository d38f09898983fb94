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

## Pins

| Pin | Direction | Function |
|---|---|---|
| clk | in | 20 MHz clock |
| rst_n | in | Asynchronous reset, active low. Aborts a run, clears the sums and the status |
| start | in | Synchronous to clk. A high level at a rising edge in idle starts a run |
| mode_fine | in | Synchronous, sampled at start. 1 selects fine mode (limit 4095), 0 fast mode (limit 511) |
| average[1:0] | in | Synchronous, sampled at start. 0, 1, 2, 3 give N = 1, 4, 16, 64 |
| cmp | in | Comparator output, asynchronous, taken through a two-flop synchronizer |
| sel_gnd, sel_vn1, sel_vp3 | out | Mux selects. Ground is selected in reset and in idle |
| ramp_reset | out | High holds the ramp at vss |
| ramp_fast, ramp_fine | out | Steer the mode's ramp leg onto the ramp from start to the end of the run |
| busy | out | High from the start edge to the edge that ends the last reading |
| done | out | Rises with that edge, once a run, and falls at the next start |
| overflow | out | Set when any reading of the run reached its limit, cleared at start |
| d0, dn, dp [17:0] | out | Sums of the ground, Vn1 and Vp3 readings |

Every output except ramp_reset changes only at rising edges of clk. start,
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
  cleared, the ramp is reset and ground is selected.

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
flop sits behind one of three clock gates, sky130_fd_sc_hd__dlclkp in the
netlist, which takes its enable while clk is low and passes or blocks the
whole next pulse.

| Domain | Enable | Flops | Kit cell |
|---|---|---|---|
| run | busy state, or start in idle | state 2, count 12, synchronizer 2 | dlclkp_2 |
| control | start taken, gap, end of the vn1 preset, ground select, ramp release, phase end, ground set in idle | phase 2, mode 1, average 2, conversion count 6, selects 3, ramp controls 3, half-period copy 1, busy, done, overflow | dlclkp_2 |
| sums | phase end | d0, dn, dp, 54 | dlclkp_4 |

The run gate stops the counter and the synchronizer in idle too. The
synchronizer refills in the 65 cycles of gap and reset before the first
release, so nothing stale reaches a reading.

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

## Verification

The Icarus bench checks the sequencer against its own cycle model on every
falling edge, and checks each ramp release against the rising edge before it
(0 ns in even conversions, 25 ns in odd ones, never late when asserted).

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
| every case | the ground preset: vn1 for 32 reset cycles, a gap, then ground, checked on every falling edge |

The reset test in Icarus sees every output bit, the 18-bit sums included,
and fails on any unknown bit in and after reset.

The synthesised netlist was also run once through the same bench outside the
project's benches, in Icarus with the kit's Verilog cell models at unit delay.
With the checks moved from 1 ns to 5 ns after their events and 5 ns allowed on
the release times, it gave no failure.

## Results

From the CI run of commit 3c786a9 (`signoff run signoff/zapthermo.toml` in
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
