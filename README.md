# zapthermo

zapthermo is a resistorless temperature-sensor channel for SKY130. It gives the
on-die thermal monitor of an image sensor a quiet temperature reading (0.1 C rms
in fine mode) from -20 C to 85 C on one 1.62 V to 1.98 V supply. An Oguey
current reference biases a weak-inversion diode, whose voltage Vn1 falls with
temperature, and a strong-inversion divider on a replica branch, whose voltage
Vp3 is proportional to absolute temperature. A single-ramp converter reads
ground, Vn1 and Vp3 in turn, and the sequencer forms

    Theta = (Dn - D0) / (Dp - D0) = Vn1 / Vp3

so the comparator offset and delay, the ramp pedestal, the ramp current, the
capacitor and the clock all cancel. Temperature follows from a two-point trim of
Theta = (a + b x) / x with x = T / 300 K.

```
            vdd
   ┌─────────┴───────────────┐ vbp, vbpc  ┌────────────────────┐
   │ zapthermo_core          ├───────────►│ zapthermo_ramp     │ ramp
   │ start-up, Oguey ref,    │            │ 1 uA / 125 nA legs ├────────┐
   │ cascoded PMOS mirrors,  │ ibias      │ 18 pF MIM, reset   │        │
   │ Vn1 diode, Vp3 replica  ├──────┐     └─────▲──────────────┘        │
   └───┬────────────┬────────┘      │           │ fast fine reset       │
      vn1          vp3              │           │                       │
   ┌───▼────────────▼──┐  vin  ┌────▼───────────┴───────┐               │
   │ zapthermo_mux     ├──────►│ zapthermo_comparator   │◄──────────────┘
   │ gnd / vn1 / vp3   │       │ two stages, lvt pair   ├──► cmp
   └───▲───────────────┘       └────────────────────────┘      │
       │ sel_gnd sel_vn1 sel_vp3                                │
   ┌───┴────────────────────────────────────────────────────────▼───┐
   │ zapthermo_sequencer (SystemVerilog, 20 MHz): d0 dn dp done      │
   └─────────────────────────────────────────────────────────────────┘
```

## Sequencer interface

The sequencer runs on clk (20 MHz). start and mode_fine are synchronous to
clk: they must meet the setup and hold times of the kit flops at the rising
edge, as when a flop on the same clock drives them. A start level seen at a
rising edge in idle begins a conversion and samples mode_fine; a start while
busy is ignored. rst_n is asynchronous and aborts to the safe state (ramp in
reset, every select low). cmp comes from the comparator at any time and passes
a two-flop synchronizer. busy, done, overflow and the codes d0, dn and dp
change only at rising edges of clk.

## Results

The rows below come from the last full `signoff run signoff/zapthermo.toml` on
this version, in which every bench simulates the extracted core with the ramp,
mux and comparator as schematics, unless the run column says otherwise. That
run ended in SIGNOFF FAIL, because the fast conversion and restart benches gave
no value on the extracted core. The causes were a restart stimulus that started
its second conversion before the first had ended at ss, and a 15 minute time-out
that the slower extracted netlist overran (design notes). Those rows were run
again on the extracted core with `signoff sim -j 1`, one bench and one corner at
a time, after the fix; the run column says so.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| conversion_typical, conversion: theta against Vn1/Vp3, fast mode | 3 % | 0.20 % | 0.92 % | 0.74 % | convert_fast, extracted core; tt and ff from `signoff sim -j 1` after the time-out was raised, ss from the last full signoff run |
| noise_fine: fine-mode noise as temperature (estimate) | 0.1 C | 0.067 C | 0.062 C | 0.072 C | noise_fine, extracted core, core noise on Vn1 and Vp3 referred together |
| noise_fine_stretch (stretch, gates nothing) | 0.05 C | 0.067 C, unmet | 0.062 C, unmet | 0.072 C, unmet | noise_fine, extracted core |
| supply_sensitivity: reading shift over 1.62 V to 1.98 V | 0.5 C | 0.12 C | 0.15 C | 0.15 C | supply, extracted core |
| startup: reference current 20 us after the ramp, -20 C and 85 C | 2 % | under 0.001 % | under 0.001 % | under 0.001 % | startup of the core's configuration, extracted core |
| core layout: DRC, LVS and area (own figures) | no violation, match | no violation, 42 devices match, 15,498 um2 | | | `signoff run --only drc,lvs,pex,faults` of the core's configuration |
| supply_current_fine: whole channel with the sequencer | 40 uA | 26.4 uA | | | current_fine, extracted core, synthesised sequencer as kit cells at 20 MHz with its clock buffer on the channel's supply |
| restart_power_up, restart_mode_change (own rows) | 1 % | 0 %, 0 % | 0 %, 0 % | 0 %, 0 % | restart, extracted core, `signoff sim -j 1` after the stimulus was spaced for the slowest conversion |
| comparator_offset_difference (own row) | 0.5 mV | 0.06 mV | 0.06 mV | 0.35 mV | comparator, schematic (the bench has no core); the part not linear in the input level is -0.02 mV, 0.02 mV and -0.09 mV |
| comparator_release_mismatch (own row): least trip offset, ten samples | 5 mV min | 33.8 mV | 32.4 mV | 39.8 mV | comparator, schematic; tt from the last full signoff run, ss and ff from runs outside CI |
| comparator_pair_margin (own row) | 50 mV min | 338 mV | 532 mV | 121 mV | comparator, schematic |
| sequencer_bench, sequencer_reset | 0 | 0, 0 | | | sequencer (Icarus) |
| sequencer_slack_slow, sequencer_slack_fast | 0 ns min | 0.579 ns, 0.108 ns | | | sequencer_flow (OpenROAD) |
| sequencer_route | 0 | 0 | | | sequencer_flow |
| trim_error: error after two-point trim, fine mode, worst of ten samples | 2 C | 0.764 C (sample 8) | 0.749 C (sample 8) | 0.673 C (sample 8) | trim, model fed by sweeps of the extracted core |
| trim_error_stretch (stretch, gates nothing) | 1 C | 0.764 C | 0.749 C | 0.673 C | trim, extracted core |
| model_agreement | 2 % | not built | | | |

On the schematic core, before its resize and drawing, the fast conversions
read these codes (D0, Dn, Dp) and took these times from
start to done:

| Corner | D0 | Dn | Dp | Theta | Vn1/Vp3 | Time |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 34 | 195 | 150 | 1.3879 | 1.3888 | 28.9 us |
| ss, 1.62 V, -20 C | 32 | 219 | 141 | 1.7156 | 1.7225 | 29.6 us |
| ff, 1.98 V, 85 C | 35 | 163 | 156 | 1.0579 | 1.0622 | 27.7 us |

A full fine-mode conversion takes too long for CI, so it is a make target.
`make convert MODE=fine CORNER=ss` (schematic, ngspice with the sequencer in
d_cosim, about 10 minutes on one thread) is the slowest sign-off corner, and on
this version it read D0 133, Dn 1813 and Dp 1196, theta 1.58043 against
Vn1/Vp3 of 1.58292 (0.157 %), in 167.1 us from start to done, inside the
170 us fine conversion budget. The crossing runs are recorded in the crossings
notes.

The noise figure is an estimate from .noise, referred to temperature through
dTheta/dT taken in the same deck, with quantization excluded. Core noise is
integrated from 0.1 Hz (an observation time of 10 s), because the ground
reading does not cancel slow drift of the reference current. Comparator, mux
and ramp noise is integrated from 1/170 us, the fine conversion time, because
the D0 subtraction removes what is slower. Most of the core's noise is noise
of the reference current, which moves Vn1 and Vp3 the same way, so the bench
also runs .noise on vn1, on vp3 and on vn1 - theta vp3 to find how much of it
the two nodes share at each frequency. The shared part cancels in theta only
below about the inverse of the 64 us between the Vn1 and Vp3 decisions. At tt
the shares are 0.042 C from the core (0.049 C if its noise on the two nodes
were independent), 0.045 C from the ramp (mostly core noise reaching the ramp
legs through vbp), 0.011 C from the comparator and 0.0003 C from the mux. The
core and ramp shares are still added as if independent, although the same
reference current drives both.

## Getting started

Two commands do everything on a fresh machine, their own set-up included:

    make convert MODE=fast TEMP=85     # builds the Python environment and the d_cosim library, then converts
    make test                          # pytest, then signoff run on every configuration in signoff/

`make test` needs the tools of the machine image on PATH: ngspice (45, with
XSPICE and d_cosim), Verilator, Icarus Verilog, Yosys with read_slang, and the
SKY130 PDK under `$PDK_ROOT` (sky130A). It also needs `signoff`, the sign-off
tool of the project, which judges every row of the specification. Only a last
line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every miss is on
the pending list (`signoff/pending`), which `make test` prints. `.ci/run` is the
CI entry point and calls `make test`.

| Command | What it does |
|---|---|
| `make sweep CORNER=ss` | DC sweep of Vn1 and Vp3 over temperature and supply, and the headroom of every stack |
| `make convert MODE=fast TEMP=85` | whole-channel conversion in ngspice with the sequencer in d_cosim (Verilator); prints D0, Dn, Dp and Theta |
| `make noise MODE=fine` | the fine-mode .noise estimate referred to temperature, with each block's share |
| `make gmid` | gm/ID tables of the four device types at tt, ss and ff (`build/gmid/summary.txt`) |
| `make rtl-test`, `make rtl-synth` | the sequencer's Icarus benches, and its synthesis to sky130_fd_sc_hd |
| `make sequencer-flow` | the sequencer through the OpenROAD flow, timed at its slow and fast corners |
| `make trim CORNER=ss SEED=3` | the core swept with its loads, then the model's codes and the error after two-point trim across the range; SEED adds one mismatch sample |
| `make crossings` | each block's shortest bench once at the crossings of the specification's ranges (outside sign-off), one job at a time unless `--jobs` is given to the script |
| `make layout` | draws the core with gdstk, then extracts it in Magic and compares it with the schematic in netgen |
| `make layout-png` | redraws the layout picture in `doc/` (needs `$PYTHON_EXE` with the klayout module) |

The Makefile builds its own Python environment in `build/venv` with numpy,
scipy, gdstk and pytest.

`CORNER` is tt, ss or ff, as in the sign-off corners (tt 1.8 V 27 C, ss 1.62 V
-20 C, ff 1.98 V 85 C). `TEMP` overrides the corner's temperature.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one hand-written SPICE subcircuit per block, and the channel top level |
| `benches/` | plain ngspice decks, one per bench |
| `rtl/` | the sequencer, its d_cosim wrapper and its Icarus benches |
| `python/zapthermo/` | gm/ID tables, model loading, sweep, conversion, noise referral, the trim model and the core layout |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `tests/` | pytest, planted faults (`tests/faults/`) and test inputs (`tests/cases/`) |
| `doc/` | datasheet notes, the design review table and the design notes |

Every figure in this repository is from ngspice on the schematic unless it says
otherwise. The core is drawn, and its layout and extracted figures are in the
core layout notes.
