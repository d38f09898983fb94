* ideal comparator for the block bench: trips when the ramp is offset_low above vin at 0 V, offset_high at 0.5 V

.subckt zapthermo_comparator vdd vss ibias ramp vin cmp pd
bcmp cmp vss v = {vdd} / 2 * (1 + tanh((v(ramp) - v(vin) - offset_low - (offset_high - offset_low) * v(vin) / 0.5) / 0.2m))
rbias ibias vss 1meg
.ends zapthermo_comparator

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
rinput A VGND 1meg
routput Y VGND 1meg
.ends sky130_fd_sc_hd__inv_1
