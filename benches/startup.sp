rumtrimref start-up
.include netlist/rumtrimref.spice
.include netlist/target.spice
.option method=gear reltol=1e-4 cshunt=1e-15

* DVDD and the fuse levels are valid 40 us after VDD starts
.param dvdd_start=30u dvdd_valid=40u fuse_level=0

* Brown-out: VDD falls to 0.5 V at 800 us for 20 us, then ramps back in 10 us
* The dip comes after the bias filter's bypass has opened at every corner, so that the dip
* also empties the filter.
.param dip_level=0.5 dip_start=800u

* supplies: DC values for the operating point, ramps for the transient
vvdd VDD 0 dc {vdd} pwl(0 0 10u {vdd} {dip_start} {vdd} {dip_start+1u} {dip_level} {dip_start+21u} {dip_level} {dip_start+31u} {vdd})
vdvdd DVDD 0 dc {dvdd} pwl(0 0 {dvdd_start} 0 {dvdd_valid} {dvdd})
vtrim_pin VTRIM 0 0

* fuse block outputs, all bits at fuse_level, through 1 kohm
vfuse fuse 0 dc {fuse_level*dvdd} pwl(0 0 {dvdd_start} 0 {dvdd_valid} {fuse_level*dvdd})
rtrim4 fuse TRIM4 1k
rtrim3 fuse TRIM3 1k
rtrim2 fuse TRIM2 1k
rtrim1 fuse TRIM1 1k
rtrim0 fuse TRIM0 1k
vhalf HALF 0 0
vcmp_clk CMP_CLK 0 0
vcmp_en CMP_EN 0 0

xreference VDD DVDD 0 VREF VTRIM CMP_CLK CMP_EN CMP_OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF rumtrimref
cload VREF 0 1p

* Take the final value from operating points stepped down from 125 C and read at the corner's
* temperature, because an operating point found from scratch when cold can land on a false state.
.control
save VREF xreference.xbias.bypass_gate
dc temp 125 -40 -5
wrdata startup_op_code0.dat v(VREF)
tran 50n 950u 0 250n
wrdata startup_code0.dat v(VREF) v(xreference.xbias.bypass_gate)
alterparam fuse_level=1
reset
dc temp 125 -40 -5
wrdata startup_op_code31.dat v(VREF)
tran 50n 950u 0 250n
wrdata startup_code31.dat v(VREF) v(xreference.xbias.bypass_gate)
.endc
.end
