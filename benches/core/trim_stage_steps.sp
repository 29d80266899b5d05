PTAT trim stage output against code

vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vin vin 0 0.55

* Bias a self-cascode unit leg from a 100 nA sink
xbias_source bias_mid pbias vdd vdd sg13_hv_pmos w=2u l=20u ng=1
xbias_cascode pbias pbias bias_mid vdd sg13_hv_pmos w=2u l=2u ng=1
ibias pbias 0 100n

* Decode a swept code into trim bits, each through 1 kOhm
vcode code 0 0
bdrive4 drive4 0 v=v(dvdd)*(floor(v(code)/16+1e-3)-2*floor(v(code)/32+1e-3))
bdrive3 drive3 0 v=v(dvdd)*(floor(v(code)/8+1e-3)-2*floor(v(code)/16+1e-3))
bdrive2 drive2 0 v=v(dvdd)*(floor(v(code)/4+1e-3)-2*floor(v(code)/8+1e-3))
bdrive1 drive1 0 v=v(dvdd)*(floor(v(code)/2+1e-3)-2*floor(v(code)/4+1e-3))
bdrive0 drive0 0 v=v(dvdd)*(floor(v(code)/1+1e-3)-2*floor(v(code)/2+1e-3))
rtrim4 drive4 trim4 1k
rtrim3 drive3 trim3 1k
rtrim2 drive2 trim2 1k
rtrim1 drive1 trim1 1k
rtrim0 drive0 trim0 1k
rhalf half 0 1k

xstage vdd 0 dvdd pbias pbias vin vout vout trim4 trim3 trim2 trim1 trim0 half vdd ptat_trim_stage

.option method=gear reltol=1e-4
.control
set num_threads=1

* Step the code at 27 C and 125 C
option temp=27
dc vcode 0 31 1
let steps_27 = 1000 * (v(vout)[1,31] - v(vout)[0,30])
let trim_step_27_mv = mean(steps_27)
let trim_step_min_27_mv = minimum(steps_27)
option temp=125
dc vcode 0 31 1
let steps_125 = 1000 * (v(vout)[1,31] - v(vout)[0,30])
let trim_step_125_mv = mean(steps_125)
let trim_step_min_125_mv = minimum(steps_125)

* Judge both sweeps
let trim_monotonic = (dc1.trim_step_min_27_mv gt 0) * (trim_step_min_125_mv gt 0)
echo "trim_step_27_mv = $&dc1.trim_step_27_mv"
echo "trim_step_min_27_mv = $&dc1.trim_step_min_27_mv"
echo "trim_step_125_mv = $&trim_step_125_mv"
echo "trim_step_min_125_mv = $&trim_step_min_125_mv"
echo "trim_monotonic = $&trim_monotonic"
.endc
.end
