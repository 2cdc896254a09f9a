bocamp_driver dc bench

VDD vdd 0 {vdd}
IREF vdd iref 100u
xdut rfin rfout vbo vrep iref vdd 0 bocamp_driver
* M1 current probe
VFEED vdd vfeed 0
xfix p1 p2 rfin rfout vbo vrep vfeed 0 bocamp_fixture
RP1 p1 0 50
RP2 p2 0 50

.control
op
let idd_ma = -i(vdd) * 1000
let im1_ma = i(vfeed) * 1000
let vx = v(xdut.x1.x)
let vcg = v(xdut.vcg)
let vbo = v(vbo)
print idd_ma im1_ma vx vcg vbo
.endc
.end
