trim comparator kickback
.option method=gear reltol=1e-4

* supplies, the bias leg on its own source
Vdd vdd 0 {vdd}
Vdv dvdd 0 {dvdd}
Vdb vddb 0 {vdd}
Ibias pb 0 100n
XBA nbx pb vddb vddb sg13_hv_pmos w=2u l=20u ng=1 m=1
XBB pb pb nbx vddb sg13_hv_pmos w=2u l=2u ng=1 m=1

* inp as VREF behind 500 kohm and 1 pF, inn as VTRIM behind 1 kohm
Vp inps 0 0.5
Rp inps inp 500k
Cp inp 0 1p
Vn inns 0 0.5005
Rn inns inn 1k

* clock and enable at dvdd through 1 kohm
.param tp=10u
Vclk clks 0 pulse(0 {dvdd} 0 10n 10n {0.5*tp-10n} {tp})
Rclk clks clk 1k
Ven ens 0 pwl(0 0 2u 0 2.01u {dvdd})
Ren ens en 1k

XDUT vdd 0 dvdd pb pb inp inn clk en out trim_comparator

.control
set num_threads=1
echo "running kickback transient"
tran 5n 62u

* measure around the strobe at 55 us and the reset edge at 60 us
meas tran base find v(inp) at=54.9u
meas tran top max v(inp) from=55u to=56u
meas tran bottom min v(inp) from=55u to=56u
meas tran after find v(inp) at=56u
meas tran rbase find v(inp) at=59.9u
meas tran rtop max v(inp) from=60u to=61u
meas tran rbottom min v(inp) from=60u to=61u
let kickback_mv = max(abs(top - base), abs(bottom - base)) * 1e3
let kickback_residue_mv = abs(after - base) * 1e3
let kickback_reset_mv = max(abs(rtop - rbase), abs(rbottom - rbase)) * 1e3
echo "kickback_mv = $&kickback_mv"
echo "kickback_residue_mv = $&kickback_residue_mv"
echo "kickback_reset_mv = $&kickback_reset_mv"
.endc
.end
