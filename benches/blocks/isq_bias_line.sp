isq_bias line sensitivity

vdd vdd 0 dc {vdd}

* device under test
xbias vdd 0 pbias pcas kick pbias_cmp pcas_cmp isq_bias

* measured unit legs, drains at 1.0 V, 0.5 V and vdd - 0.6 V
xps mu pbias vdd vdd sg13_hv_pmos w=2u l=20u ng=1 m=1
xpc out pcas mu vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
vout out 0 dc 1.0
xpsl mul pbias vdd vdd sg13_hv_pmos w=2u l=20u ng=1 m=1
xpcl outl pcas mul vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
vlow outl 0 dc 0.5
xpsh muh pbias vdd vdd sg13_hv_pmos w=2u l=20u ng=1 m=1
xpch outh pcas muh vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
vhigh outh vdd dc -0.6

* rest of the chip's legs, 39 units lumped
xpls ml pbias vdd vdd sg13_hv_pmos w=78u l=20u ng=1 m=1
xplc ol pcas ml vdd sg13_hv_pmos w=78u l=2u ng=1 m=1
vol ol 0 dc 1.2

.option method=gear reltol=1e-4
.save i(vout) i(vlow) i(vhigh) i(vol) i(vdd) v(pbias) v(pcas) v(xbias.st)

.control
echo "isq_bias line: dc sweep of vdd from 2.2 to 3.6 V"
dc vdd 2.2 3.6 0.05

* measure the change over the sweep as a percent of the mean
let imid = i(vout)
let isq_line_pct = (vecmax(imid) - vecmin(imid)) / mean(imid) * 100
let isq_line_end_pct = (imid[length(imid) - 1] - imid[0]) / mean(imid) * 100
let ilow = i(vlow)
let isq_line_low_pct = (vecmax(ilow) - vecmin(ilow)) / mean(ilow) * 100
let ihigh = i(vhigh)
let isq_line_high_pct = (vecmax(ihigh) - vecmin(ihigh)) / mean(ihigh) * 100

* measure unit and supply current at 3.3 V
* The leg at vdd - 0.6 V returns its current to vdd through vhigh, so the supply figure leaves it out.
meas dc isq_unit_a find i(vout) at=3.3
let itot = -i(vdd) - i(vout) - i(vlow) - i(vol)
meas dc isq_supply_a find itot at=3.3
let isq_unit_na = isq_unit_a * 1e9
let isq_supply_na = isq_supply_a * 1e9

* check that the start-up branch stays released
let vst = v(xbias.st)
let st_max_v = vecmax(vst)
let iunit_min_na = vecmin(imid) * 1e9

print isq_line_pct isq_line_end_pct isq_line_low_pct isq_line_high_pct isq_unit_na isq_supply_na st_max_v iunit_min_na
echo "isq_bias line: done"
.endc
.end
