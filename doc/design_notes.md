# zapthermo design notes

Each entry is a failure met while building the channel, with its cause and the
fix that went in. Figures are from ngspice on the schematic unless an entry says
otherwise.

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

**Comparisons inside an indexed expression do not parse.** In a control block,
`(v(x)[n] > 0.9)` is rejected. The decks copy the point into a vector first
and compare with `gt`.
