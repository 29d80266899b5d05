trim comparator with dvdd absent
.option method=gear reltol=1e-4

* supplies, vdd and the bias leg ramp together, dvdd stays at 0
.param tramp=10u dvddlost=0 tlost=60u
Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vdb vddb 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vdv dvdd 0 dc 0 pwl(0 0 {tramp} {dvddlost*dvdd} {tlost} {dvddlost*dvdd} {tlost+1u} 0)
Ibias pb 0 100n
XBA nbx pb vddb vddb sg13_hv_pmos w=2u l=20u ng=1 m=1
XBB pb pb nbx vddb sg13_hv_pmos w=2u l=2u ng=1 m=1

* inp as the last stage's output behind 300 kohm and 1 pF, inn as VTRIM behind 1 kohm
.param vref=0.52 vtrim=0.515
Vp inps 0 {vref}
Rp inps inp 300k
Cp inp 0 1p
Vn inns 0 {vtrim}
Rn inns inn 1k

* logic inputs at 0, or connected and left high when dvdd is lost
Ven ens 0 dc 0 pwl(0 0 {tramp} {dvddlost*dvdd} {tlost} {dvddlost*dvdd} {tlost+1u} 0)
Ren ens en 1k
Vclk clks 0 dc 0 pwl(0 0 {tramp+10u} 0 {tramp+10.01u} {dvddlost*dvdd} {tlost} {dvddlost*dvdd} {tlost+1u} 0)
Rclk clks clk 1k

XDUT vdd 0 dvdd pb pb inp inn clk en out trim_comparator

.control
set num_threads=1

* run the operating point with vdd up
echo "running operating point with dvdd at 0"
op
let op_inp_mv = abs(v(inp) - 0.52) * 1e3
let op_idd_na = -i(vdd) * 1e9
echo "dvdd_absent_op_inp_mv = $&op_inp_mv"
echo "dvdd_absent_op_idd_na = $&op_idd_na"

* ramp vdd with dvdd at 0
echo "running vdd ramp with dvdd at 0"
tran 10n 100u
meas tran top max v(inp) from=20u to=100u
meas tran bottom min v(inp) from=20u to=100u
meas tran idd avg i(vdd) from=80u to=100u
let inp_mv = max(abs(top - 0.52), abs(bottom - 0.52)) * 1e3
let idd_na = -idd * 1e9
echo "dvdd_absent_inp_mv = $&inp_mv"
echo "dvdd_absent_idd_na = $&idd_na"

* lose dvdd while inp is joined to the pair
echo "running dvdd loss after inp joined"
alterparam dvddlost = 1
reset
tran 10n 150u
meas tran vjoined find v(inp) at=59u
meas tran top max v(inp) from=110u to=150u
meas tran bottom min v(inp) from=110u to=150u
meas tran idd avg i(vdd) from=130u to=150u
let joined_mv = abs(vjoined - 0.52) * 1e3
let lost_mv = max(abs(top - 0.52), abs(bottom - 0.52)) * 1e3
let lost_idd_na = -idd * 1e9
echo "inp offset while joined: $&joined_mv mV"
echo "dvdd_lost_inp_mv = $&lost_mv"
echo "dvdd_lost_idd_na = $&lost_idd_na"
.endc
.end
