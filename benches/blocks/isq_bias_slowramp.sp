isq_bias slow ramp

* supply ramp of 1 ms, too slow for the kick
vdd vdd 0 pwl(0 0 1m {vdd})

* device under test
xbias vdd 0 pbias pcas kick pbias_cmp pcas_cmp isq_bias

* measured unit leg and the rest of the chip's legs
xps mu pbias vdd vdd sg13_hv_pmos w=2u l=20u ng=1 m=1
xpc out pcas mu vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
vout out 0 pwl(0 0 1m 1.0)
xpls ml pbias vdd vdd sg13_hv_pmos w=82u l=20u ng=1 m=1
xplc ol pcas ml vdd sg13_hv_pmos w=82u l=2u ng=1 m=1
vol ol 0 pwl(0 0 1m 1.2)

.csparam vfinal = {vdd}
.option method=gear reltol=1e-4
.save i(vout) v(xbias.st)

.control
echo "isq_bias slow ramp: 1 ms ramp, 1.2 ms run"
tran 1u 1.2m 0 1u

* unit current at the end, start-up released
let iunit = i(vout)
let slow_unit_na = iunit[length(iunit) - 1] * 1e9
let vst = v(xbias.st)
let slow_st_v = vst[length(vst) - 1]
meas tran slow_start_s when i(vout)=20n rise=1
let slow_start_vdd = slow_start_s / 1m * vfinal
print slow_unit_na slow_st_v slow_start_vdd
echo "isq_bias slow ramp: done"
.endc
.end
