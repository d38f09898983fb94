# Release check

`signoff run --release` holds a configuration to the release bars, under which
nothing may stand open. It is run by hand, outside CI, on each configuration.

## zapthermo_core

Run on commit d7451e4 with `signoff run signoff/zapthermo_core.toml --release`
(drawn and extracted core):

```
PASS  lock         2 of 2 items passed, 0 s
N/A   lef          no block is handed over with a LEF
N/A   rebuilt      no [[rebuilt]] view is listed
PASS  pex          1 of 1 items passed, 6 s
        note: wire resistance is extracted only where parasitics = "rc"
PASS  lvs          1 of 1 items passed, 6 s
PASS  drc          1 of 1 items passed, 24 s
        note: density rules run only on cells with density = true
        note: antenna rules are not run
PASS  spec         2 of 2 items passed, 92 s
        note: decks with kit devices that are in no layout: startup (51)
        note: mismatch was not simulated
N/A   goals        no [[goal]] has a bound
PASS  faults       1 of 1 items passed, 29 s
figures: zapthermo_core.area_um2=15498
SIGNOFF PASS zapthermo_core: 6 passed; not applicable: lef, rebuilt, goals
```

Nothing is open for the core.

## zapthermo

The release check of the whole channel has not been run on this version. A
full run of this configuration takes close to two hours on the eight-core
machine, most of it in the benches that simulate the extracted core on one
thread, and it has not yet been repeated with `--release` after the CI run.
The item stays on the pending list (`release_check`) until its output is
recorded here.

What is known to stand open from the pending list is the noise stretch row,
which is printed and gates nothing: 0.067 C at tt, 0.062 C at ss and 0.072 C at
ff against 0.05 C (noise_fine, extracted core, estimate, from `.ci/run` on
commit d7451e4, where the ordinary run of this configuration ended in SIGNOFF
PASS).
