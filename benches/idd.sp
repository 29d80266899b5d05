rumtrimref supply current
.include netlist/rumtrimref.spice
.include netlist/target.spice
.option method=gear reltol=1e-4 cshunt=1e-15

* supplies
vvdd VDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
vtrim_pin VTRIM 0 {vztc}

* fuse levels at midscale, comparator powered down
vtrim4 TRIM4 0 {dvdd}
vtrim3 TRIM3 0 0
vtrim2 TRIM2 0 0
vtrim1 TRIM1 0 0
vtrim0 TRIM0 0 0
vhalf HALF 0 0
vcmp_clk CMP_CLK 0 0
vcmp_en CMP_EN 0 0

xreference VDD DVDD 0 VREF VTRIM CMP_CLK CMP_EN CMP_OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF rumtrimref
cload VREF 0 1p

* settle, then average the supply currents
.control
save i(vvdd) i(vdvdd) VREF
tran 100n 300u
meas tran idd_avg avg i(vvdd) from=250u to=300u
meas tran idvdd_avg avg i(vdvdd) from=250u to=300u
meas tran vref_settled avg v(VREF) from=250u to=300u
let idd_ua = -1e6 * idd_avg
let idd_dvdd_ua = -1e6 * idvdd_avg
let vref_idle_mv = 1e3 * vref_settled
echo "idd_ua = $&idd_ua"
echo "idd_dvdd_ua = $&idd_dvdd_ua"
echo "vref_idle_mv = $&vref_idle_mv"
.endc
.end
