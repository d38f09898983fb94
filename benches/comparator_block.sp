* zapthermo comparator alone: trip offset at 0 V and 0.5 V input

vsupply vdd 0 {vdd}

* The core gives ibias 0.92 uA at tt (comparator bench, channel configuration).
ibias_source 0 ibias dc 0.92u

xdut vdd 0 ibias ramp vin cmp 0 zapthermo_comparator
xload cmp 0 0 vdd vdd load sky130_fd_sc_hd__inv_1

* ramp at 5 mV/us, close to the fine-mode slope
* The ground input is read from 10 us and the 0.5 V input from 37 us, each after the ramp has been low.
vramp ramp 0 pwl(0 0 10u 0 30u 0.1 31u 0 32u 0 33u 0.44 37u 0.44 61u 0.56)
vinput vin 0 pwl(0 0 31.4u 0 31.5u 0.5)

.save v(ramp) v(vin) v(cmp)

.option klu

.control
* The output edge is faster than a 10 ns step, which put the trips on a grid of 0.05 mV of ramp. A 2 ns
* step gives the figure within 1 uV of a 1 ns step.
tran 2n 61u

meas tran trip_0v when v(cmp)=0.9 rise=1 from=10u to=30u
meas tran trip_500mv when v(cmp)=0.9 rise=1 from=37u to=61u
meas tran ramp_trip_0v find v(ramp) at=trip_0v
meas tran vin_trip_0v find v(vin) at=trip_0v
meas tran ramp_trip_500mv find v(ramp) at=trip_500mv
meas tran vin_trip_500mv find v(vin) at=trip_500mv
let offset_0v_mv = 1000 * (ramp_trip_0v - vin_trip_0v)
let offset_500mv_mv = 1000 * (ramp_trip_500mv - vin_trip_500mv)
* The limit is on the size of the difference, so its magnitude is printed.
let offset_difference_mv = abs(offset_500mv_mv - offset_0v_mv)
print offset_0v_mv offset_500mv_mv offset_difference_mv
.endc

.end
