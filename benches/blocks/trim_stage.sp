PTAT trim stage code sweep

* Bias a self-cascode unit leg from a 100 nA sink
xbias_source bias_mid pbias vdd vdd sg13_hv_pmos w=2u l=20u ng=1
xbias_cascode pbias pbias bias_mid vdd sg13_hv_pmos w=2u l=2u ng=1
ibias pbias 0 100n

* Supplies and the input from stage 3
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vin vin 0 0.55

* Decode a swept code into trim bits, each through 1 kOhm
vcode code 0 0
vhalf drive_half 0 0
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
rhalf drive_half half 1k

xstage vdd 0 dvdd pbias pbias vin vout vout trim4 trim3 trim2 trim1 trim0 half vdd ptat_trim_stage

.option method=gear reltol=1e-4
.control
set num_threads=1

* Step the code at 27 C and 125 C
option temp=27
dc vcode 0 31 1
let vref_27 = v(vout)
let steps_27 = 1000 * (vref_27[1,31] - vref_27[0,30])
option temp=125
dc vcode 0 31 1
let steps_125 = 1000 * (v(vout)[1,31] - v(vout)[0,30])
let monotonic_125 = minimum(steps_125) gt 0
let trim_step_125_mv = mean(steps_125)
let trim_step_ratio_125 = maximum(steps_125) / trim_step_125_mv
let trim_range_125_lo_mv = 1000 * (v(vout)[0] - v(vout)[16])
let trim_range_125_hi_mv = 1000 * (v(vout)[31] - v(vout)[16])
setplot dc1

* Judge steps, monotonicity and range at 27 C
let trim_monotonic = (minimum(steps_27) gt 0) * dc2.monotonic_125
let trim_step_mv = mean(steps_27)
let trim_step_min_mv = minimum(steps_27)
let trim_step_ratio = maximum(steps_27) / trim_step_mv
let trim_range_lo_mv = 1000 * (vref_27[0] - vref_27[16])
let trim_range_hi_mv = 1000 * (vref_27[31] - vref_27[16])
let vref_mid_mv = 1000 * vref_27[16]
print vref_27
echo "trim_monotonic = $&trim_monotonic"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_step_min_mv = $&trim_step_min_mv"
echo "trim_step_ratio = $&trim_step_ratio"
echo "trim_step_125_mv = $&dc2.trim_step_125_mv"
echo "trim_step_ratio_125 = $&dc2.trim_step_ratio_125"
echo "trim_range_lo_mv = $&trim_range_lo_mv"
echo "trim_range_hi_mv = $&trim_range_hi_mv"
echo "trim_range_125_lo_mv = $&dc2.trim_range_125_lo_mv"
echo "trim_range_125_hi_mv = $&dc2.trim_range_125_hi_mv"
echo "vref_mid_mv = $&vref_mid_mv"

* Raise half at midscale
option temp=27
alter vhalf dc = $&v(dvdd)[0]
dc vcode 15 17 1
let half_step_mv = 1000 * (dc1.vref_27[16] - v(vout)[1])
let half_step_ratio = half_step_mv / dc1.trim_step_mv
echo "half_step_mv = $&half_step_mv"
echo "half_step_ratio = $&half_step_ratio"

* Remove DVDD with the bits low
alter vhalf dc = 0
alter vdvdd dc = 0
dc vcode 0 1 1
let dvdd_off_offset_mv = 1000 * (v(vout)[0] - dc1.vref_27[16])
let dvdd_off_in_range = (v(vout)[0] gt dc1.vref_27[0]) * (v(vout)[0] lt dc1.vref_27[31])
echo "dvdd_off_offset_mv = $&dvdd_off_offset_mv"
echo "dvdd_off_in_range = $&dvdd_off_in_range"
.endc
.end
