bocamp_driver S-parameter bench

* matched stage between 50 ohm ports
VDD vdd 0 {vdd}
IREF vdd iref 100u
xdut rfin rfout vbo voa iref vdd 0 bocamp_driver
xfix p1 p2 rfin rfout vbo voa vdd 0 bocamp_fixture
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50

* second copy: RFIN driven by a unit AC current, input match left off
VDDB vddb 0 {vdd}
IREFB vddb irefb 100u
xdutb rfinb rfoutb vbob voab irefb vddb 0 bocamp_driver
xfixb p2b rfinb rfoutb vbob voab vddb 0 bocamp_fixture_open
RP2B p2b 0 50
IIN 0 rfinb dc 0 ac 1

* guess the bias node, since an extracted sample can otherwise settle in a false operating point
.nodeset v(vbo)=0.75 v(voa)=0.75 v(vbob)=0.75 v(voab)=0.75

.control
* check the operating point against the rails
op
write sp_op.raw

* least gain in the band
sp lin 101 1.8e9 2.3e9
let s21db = db(S_2_1)
meas sp gain_min_db MIN s21db from=1.8e9 to=2.3e9

* stability over the sweep
sp dec 50 1e8 1e10
* stability figures
let delta = S_1_1 * S_2_2 - S_1_2 * S_2_1
let delta_magnitude = mag(delta)
let k = (1 - mag(S_1_1) * mag(S_1_1) - mag(S_2_2) * mag(S_2_2) + mag(delta) * mag(delta)) / (2 * mag(S_1_2 * S_2_1))
let mu = (1 - mag(S_1_1) * mag(S_1_1)) / (mag(S_2_2 - delta * conj(S_1_1)) + mag(S_1_2 * S_2_1))
* Measure over the whole sweep, because its last point lands a little above 1e10 Hz
* and to=1e10 would drop it.
meas sp k_min MIN k
meas sp delta_max MAX delta_magnitude
meas sp mu_min MIN mu
* end of stability figures

* least input conductance at RFIN, from the unit-current copy
ac dec 50 1e8 1e10
let gin = real(1 / v(rfinb)) * 1000
meas ac gin_min_ms MIN gin
.endc
.end
