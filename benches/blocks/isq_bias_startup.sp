isq_bias start-up
.param vstart = 0

* supply ramp, dc value for the operating point
vdd vdd 0 dc {vdd} pwl(0 {vstart} 10u {vdd})

* device under test
xbias vdd 0 pbias pcas kick pbias_cmp pcas_cmp isq_bias

* measured unit leg, its load ramped with the supply
xps mu pbias vdd vdd sg13_hv_pmos w=2u l=20u ng=1 m=1
xpc out pcas mu vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
vout out 0 dc 1.0 pwl(0 0 10u 1.0)

* rest of the chip's legs, 41 units lumped: junction 10, stages 24, comparator 6, spare 1
xpls ml pbias vdd vdd sg13_hv_pmos w=82u l=20u ng=1 m=1
xplc ol pcas ml vdd sg13_hv_pmos w=82u l=2u ng=1 m=1
vol ol 0 dc 1.2 pwl(0 0 10u 1.2)

.option method=gear reltol=1e-4
.save v(pbias) v(pcas) v(xbias.st) v(xbias.pcore) i(vout) i(vol) i(vdd) @n.xbias.xmns1.nsg13_hv_nmos[ids] @n.xbias.xmns2.nsg13_hv_nmos[ids] @n.xbias.xmnk.nsg13_hv_nmos[ids]

.control
echo "isq_bias start-up: operating point at full supply"
op
let op_unit_na = i(vout) * 1e9
let op_st_v = v(xbias.st)
print op_unit_na op_st_v

echo "isq_bias start-up: ramp to vdd in 10 us, 100 us run"
tran 20n 100u

* settle to 2 % of the final unit current
let iunit = i(vout)
let ifinal = iunit[length(iunit) - 1]
let err = abs(iunit / ifinal - 1)
meas tran isq_settle_s when err=0.02 cross=last
meas tran isq_20us_a find i(vout) at=20u
let isq_unit_na = ifinal * 1e9
let isq_settle_us = isq_settle_s * 1e6
let isq_20us_err_pct = (isq_20us_a / ifinal - 1) * 100
let op_vs_tran_pct = (op1.op_unit_na / isq_unit_na - 1) * 100

* start-up branch after settling
let ileak = abs(@n.xbias.xmns1.nsg13_hv_nmos[ids]) + abs(@n.xbias.xmns2.nsg13_hv_nmos[ids])
let startup_leak_na = ileak[length(ileak) - 1] * 1e9
let ipeak = vecmax(ileak)
let startup_peak_na = ipeak * 1e9
let ipull = abs(@n.xbias.xmnk.nsg13_hv_nmos[ids])
let pullup_na = ipull[length(ipull) - 1] * 1e9
let vst = v(xbias.st)
let st_final_v = vst[length(vst) - 1]
let vpb = v(pbias)
let vpc = v(pcas)
let pbias_v = vpb[length(vpb) - 1]
let pcas_v = vpc[length(vpc) - 1]

* supply current of isq_bias alone, the legs taken out
let itot = -i(vdd) - i(vout) - i(vol)
let isq_supply_na = itot[length(itot) - 1] * 1e9

print isq_unit_na isq_settle_us isq_20us_err_pct op_vs_tran_pct startup_leak_na startup_peak_na pullup_na st_final_v pbias_v pcas_v isq_supply_na
echo "isq_bias start-up: done"
.endc
.end
