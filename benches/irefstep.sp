bocamp_driver IREF step bench

* IREF steps 10 % at 1 us
VDD vdd 0 {vdd}
IREF vdd iref pwl(0 100u 1u 100u 1.001u 110u)
xdut rfin rfout vbo voa iref vdd 0 bocamp_driver

* feed the fixture through a probe
* At bias-loop speeds all of i(vfeed) is M1's drain current, because the output inductor feeds only the
* cascode and the feedback branch is coupled through a capacitor.
VFEED vdd vfeed 0
xfix p1 p2 rfin rfout vbo voa vfeed 0 bocamp_fixture
* guess the bias node, since an extracted sample can otherwise settle in a false operating point
.nodeset v(vbo)=0.75 v(voa)=0.75
RP1 p1 0 50
RP2 p2 0 50

.control
* check the operating point against the rails
op
write irefstep_op.raw

tran 2n 4u
let step_time = 1u
let end_time = 4u

* Keep the measure between these markers: tests/irefstep.test runs the same lines on known waveforms.
* begin overshoot measure
let im1_ma = i(vfeed) * 1000

* settled values and extremes
meas tran im1_before_ma FIND im1_ma AT=$&step_time
meas tran im1_after_ma FIND im1_ma AT=$&end_time
meas tran im1_high_ma MAX im1_ma FROM=$&step_time TO=$&end_time
meas tran im1_low_ma MIN im1_ma FROM=$&step_time TO=$&end_time
let im1_step_ma = im1_after_ma - im1_before_ma
let im1_step_pct = 100 * im1_step_ma / im1_before_ma

* excursion past the final value
if im1_step_ma > 0
  let im1_beyond_ma = im1_high_ma - im1_after_ma
else
  let im1_beyond_ma = im1_after_ma - im1_low_ma
end

* scale by the step
* A step under 1 % of the initial current divides by zero here, which voids the run rather than
* print a ratio of rounding errors.
let usable = abs(im1_step_pct) ge 1
let overshoot_pct = 100 * im1_beyond_ma / (abs(im1_step_ma) * usable)
print im1_step_pct overshoot_pct
* end overshoot measure
.endc
.end
