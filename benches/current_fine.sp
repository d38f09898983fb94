* zapthermo supply current in a fine-mode window: select, reset and 10 us of ramp
.include ../circuit/zapthermo_channel.spice
.include channel_stimulus.inc
.model sequencer d_cosim simulation="$ROOT/build/cosim/zapthermo_sequencer_cosim.so"
.param tstart=40u

* fine mode, one start pulse on a clock edge
vstart start_src 0 pwl(0 0 {tstart} 0 {tstart+2n} {vdd} {tstart+302n} {vdd} {tstart+304n} 0)
vmode mode_src 0 {vdd}

.save i(vsupply) v(start_pin) v(ramp_fine) v(ramp_reset) v(xchannel.vn1) v(xchannel.vp3)

.control
tran 2n 54u

* 265 whole clock periods from the start edge: 65 of select and reset, 200 of ramp
meas tran fine_on find v(ramp_fine) at=53u
meas tran vn1_level find v(xchannel.vn1) at=53u
meas tran vp3_level find v(xchannel.vp3) at=53u
meas tran channel_current avg i(vsupply) from=40u to=53.25u
let channel_supply_ua = -channel_current * 1e6
print fine_on vn1_level vp3_level channel_supply_ua

* The row's figure needs the sequencer as kit cells in this window, which
* d_cosim does not give, so only the channel's own current is printed.
echo "note: sequencer current not included; supply_ua is not printed"
.endc

.end
