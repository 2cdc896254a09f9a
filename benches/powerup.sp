bocamp_driver power-up bench

* supply ramps in 1 us, IREF arrives 2 us after the ramp ends
VDD vdd 0 pwl(0 0 1u {vdd})
IREF vdd iref pwl(0 0 3u 0 3.01u 100u)
xdut rfin rfout vbo voa iref vdd 0 bocamp_driver
xfix p1 p2 rfin rfout vbo voa vdd 0 bocamp_fixture
RP1 p1 0 50
RP2 p2 0 50

.control
tran 2n 6u

* begin power-up measure
* peaks on the thin-oxide devices, all sources at VSS
meas tran m1_gate_max_v MAX v(rfin)
meas tran m1_drain_max_v MAX v(xdut.x1.x)
meas tran m1r_gate_max_v MAX v(xdut.vrep)
meas tran m1r_drain_max_v MAX v(xdut.xr)
let gate_drain = abs(v(xdut.x1.x) - v(rfin))
meas tran m1_gate_drain_max_v MAX gate_drain
meas tran vx_settled_v FIND v(xdut.x1.x) AT=5.9u
* end power-up measure

* every node for the device-voltage check
write powerup.raw
.endc
.end
