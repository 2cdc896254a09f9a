bocamp_driver dc bench

VDD vdd 0 {vdd}
IREF vdd iref 100u
xdut rfin rfout vbo voa iref vdd 0 bocamp_driver
* M1 current probe
VFEED vdd vfeed 0
xfix p1 p2 rfin rfout vbo voa vfeed 0 bocamp_fixture
* guess the bias node, since an extracted sample can otherwise settle in a false operating point
.nodeset v(vbo)=0.75 v(voa)=0.75
RP1 p1 0 50
RP2 p2 0 50

.control
* begin dc measure
op
let idd_ma = -i(vdd) * 1000
let im1_ma = i(vfeed) * 1000
let vx = v(xdut.x1.x)
let vcg = v(xdut.vcg)
let vbo = v(vbo)
print idd_ma im1_ma vx vcg vbo
* end dc measure

* every node for the device-voltage check
write dc.raw
.endc
.end
