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

## Results

RESULTS_TABLE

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
| `make trim`, `make layout` | not built yet; both exit with an error |

`CORNER` is tt, ss or ff, as in the sign-off corners (tt 1.8 V 27 C, ss 1.62 V
-20 C, ff 1.98 V 85 C). `TEMP` overrides the corner's temperature.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one hand-written SPICE subcircuit per block, and the channel top level |
| `benches/` | plain ngspice decks, one per bench |
| `rtl/` | the sequencer, its d_cosim wrapper and its Icarus benches |
| `python/zapthermo/` | gm/ID tables, model loading, sweep, conversion and noise referral |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `tests/` | pytest, planted faults (`tests/faults/`) and test inputs (`tests/cases/`) |
| `doc/` | datasheet notes, the design review table and the design notes |

Every figure in this repository is from ngspice on the schematic (no block is
drawn yet) unless it says otherwise.
