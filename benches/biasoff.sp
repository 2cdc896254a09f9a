bocamp_driver bench with IREF absent

* the supply is up and the reference source is missing
VDD vdd 0 {vdd}
xdut rfin rfout vbo voa iref vdd 0 bocamp_driver
xfix p1 p2 rfin rfout vbo voa vdd 0 bocamp_fixture
RP1 p1 0 50
RP2 p2 0 50

.control
* begin bias-off measure
op
let idd_off_ma = -i(vdd) * 1000
let iref_off_v = v(iref)
let pb_off_v = v(xdut.pb)
let vcg_off_v = v(xdut.vcg)
let vtop_off_v = v(xdut.vtop)
let vrep_off_v = v(xdut.vrep)
let vx_off_v = v(xdut.x1.x)
let vbo_off_v = v(vbo)
print idd_off_ma iref_off_v pb_off_v vcg_off_v vtop_off_v vrep_off_v vx_off_v vbo_off_v
* end bias-off measure

* every node for the device-voltage check
write biasoff.raw
.endc
.end
