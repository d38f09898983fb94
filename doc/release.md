# Release check

`signoff run --release` holds a configuration to the release bars, under which
nothing may stand open. It is run by hand, outside CI, on each configuration.
Both runs below were made on a fresh clone of commit 42268ae, after `make setup
gmid cosim rtl-spice gds`, one after the other on the eight-core machine, with
an empty HOME.

## zapthermo_core

`signoff run signoff/zapthermo_core.toml --release` (drawn and extracted core),
19 s:

```
signoff 1.6c: zapthermo_core (analog, sky130); logs in build/signoff/zapthermo_core
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   lef          no block is handed over with a LEF
PASS  lock         2 of 2 items passed, 0 s
PASS  pex          1 of 1 items passed, 2 s
        note: wire resistance is extracted only where parasitics = "rc"
PASS  lvs          1 of 1 items passed, 2 s
PASS  drc          1 of 1 items passed, 4 s
        note: density rules run only on cells with density = true
        note: antenna rules are not run
PASS  spec         2 of 2 items passed, 16 s
        note: decks with kit devices that are in no layout: startup (51)
        note: mismatch was not simulated
N/A   goals        no [[goal]] has a bound
PASS  faults       1 of 1 items passed, 2 s
figures: zapthermo_core.area_um2=15498
SIGNOFF PASS zapthermo_core: 6 passed; not applicable: lef, rebuilt, goals
```

Nothing is open for the core. What the check left out is in its notes: wire
resistance is not extracted (the core's parasitics are capacitances only),
density and antenna rules are not run, the start-up deck holds 51 kit devices
that are in no layout (the ramp, mux and comparator schematics that load the
core), and mismatch was not simulated in this configuration.

## zapthermo

`signoff run signoff/zapthermo.toml --release` (extracted core, ramp, mux and
comparator as schematics, sequencer as synthesised kit cells), 44 minutes:

```
signoff 1.6c: zapthermo (models, sky130); logs in build/signoff/zapthermo
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: the channel is analog IP with a Python behavioural model, so the rows below judge that model and the transistors
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: the channel is analog IP with a Python behavioural model, so the rows below judge that model and the transistors
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: the channel is analog IP with a Python behavioural model, so the rows below judge that model and the transistors
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: the channel is analog IP with a Python behavioural model, so the rows below judge that model and the transistors
PASS  lock         2 of 2 items passed, 0 s
PASS  spec         18 of 18 items passed, 1674 s
        note: stretch row trim_error_stretch, met: 0.772592 C (at most 1) at ss sample 8; 30 values from 0.29345 to 0.77259
        note: conversion_typical: the fast-mode conversion is also held at the typical corner alone, as the specification asks
        note: sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__buf_1, zapthermo_ramp, zapthermo_mux, zapthermo_comparator: simulated from the SPICE netlist, with no layout extracted
        note: zapthermo_mux, zapthermo_comparator, sky130_fd_sc_hd__buf_1, zapthermo_ramp: simulated from the SPICE netlist, with no layout extracted
        note: stretch row noise_fine_stretch, missed on the schematic: 0.07236 C (at most 0.05) at ff; 3 values from 0.06209 to 0.07236, 3 outside
        note: supply_sensitivity: the bench sweeps the supply from 1.62 V to 1.98 V itself at each corner
        note: zapthermo_ramp, zapthermo_mux, zapthermo_comparator: simulated from the SPICE netlist, with no layout extracted
        note: supply_current_fine: the specification gives the supply current at the typical corner
        note: sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__buf_1, zapthermo_ramp, zapthermo_mux, zapthermo_comparator and 30 more: simulated from the SPICE netlist, with no layout extracted
        note: sequencer_bench: the self-checking RTL bench has no process corner
        note: sequencer_reset: the Icarus reset test has no process corner
        note: sequencer_slack_slow: the flow times its own slow and fast corners with a 5% derate
        note: sequencer_slack_fast: the flow times its own slow and fast corners with a 5% derate
        note: sequencer_route: routing is judged once, on the routed sequencer
        note: zapthermo_comparator, sky130_fd_sc_hd__inv_1: simulated from the SPICE netlist, with no layout extracted
        note: comparator_release_mismatch: a short fixed-seed mismatch run at the typical corner shows the random offset
        note: commands that simulate no corner: sequencer (the Icarus benches of the sequencer RTL have no process corner), sequencer_flow (the flow times its own slow and fast Liberty corners with a 5% derate)
        note: the project's own commands, whose figures are taken as printed: trim, model, sequencer, sequencer_flow
N/A   goals        no [[goal]] has a bound
PASS  faults       4 of 4 items passed, 971 s
SIGNOFF PASS zapthermo: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

The channel passes its release bars. What stays open:

- The noise stretch row, which is printed and gates nothing, is missed:
  0.0667 C at tt, 0.0621 C at ss and 0.0724 C at ff against 0.05 C
  (noise_fine in this run, extracted core, estimate from .noise). It stands on
  the pending list with three recorded attempts on the ramp (0.05005 C,
  0.0472 C and 0.0454 C at tt, schematic ramp with the core extracted, ss and
  ff not run). The best of them is not adopted, for the reasons in the design
  notes, section Ramp, mux and comparator.
- The ramp, mux and comparator are not drawn, so they are simulated from
  their SPICE netlists with estimated wire loads, as the notes of the spec
  check say.

The other stretch row, the error after trim, is met in this run: 0.773 C at
ss sample 8 against 1 C, over the 30 mismatch samples. The longer record
outside CI (`make trim-record`, schematic core, 200 model parts at each corner)
has five of its 600 parts over 1 C, so that stretch is missed there; see the
trim notes, section Record outside CI.
