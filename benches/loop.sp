bocamp_driver bias loop-gain bench

* Tian's probe between the op-amp output VOA and VBO, where every path of the
* bias loop passes: one copy with a series voltage, one with a shunt current
VDD vdd 0 {vdd}
IREF vdd iref 100u
xdut rfin rfout vbo voa iref vdd 0 bocamp_driver
xfix p1 p2 rfin rfout vbo vdd 0 bocamp_fixture_break
RP1 p1 0 50
RP2 p2 0 50
VPR vbo voa dc 0 ac 1

VDDB vddb 0 {vdd}
IREFB vddb irefb 100u
xdutb rfinb rfoutb vbob voab irefb vddb 0 bocamp_driver
xfixb p1b p2b rfinb rfoutb vbob vddb 0 bocamp_fixture_break
RP1B p1b 0 50
RP2B p2b 0 50
VPRB vbob voab dc 0 ac 0
IPRB 0 voab dc 0 ac 1

* guess the bias node, since an extracted sample can otherwise settle in a false operating point
.nodeset v(vbo)=0.75 v(voa)=0.75 v(vbob)=0.75 v(voab)=0.75

.control
* check the operating point against the rails
op
write loop_op.raw

* Sweep past the bias inductor's resonance with the gate near 1.3 GHz.
ac dec 40 1e3 10e9
let vxr = real(v(voa))
let vxi = imag(v(voa))
let vyr = real(v(vbo))
let vyi = imag(v(vbo))
let ipr = real(i(vprb))
let ipi = imag(i(vprb))
set wr_singlescale
wrdata loop.txt vxr vxi vyr vyi ipr ipi
.endc
.end
