bocamp_driver gate-bias impedance bench

* unit AC current into RFIN, ports terminated
VDD vdd 0 {vdd}
IREF vdd iref 100u
xdut rfin rfout vbo voa iref vdd 0 bocamp_driver
xfix p1 p2 rfin rfout vbo voa vdd 0 bocamp_fixture
* guess the bias node, since an extracted sample can otherwise settle in a false operating point
.nodeset v(vbo)=0.75 v(voa)=0.75
RP1 p1 0 50
RP2 p2 0 50
IZ 0 rfin dc 0 ac 1

.control
* check the operating point against the rails
op
write zbias_op.raw

* begin impedance measure
ac lin 1 10e6 10e6
let z10m_ohm = mag(v(rfin))
print z10m_ohm
* end impedance measure
.endc
.end
