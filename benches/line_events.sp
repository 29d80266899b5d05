rumtrimref supply steps and droop
.include netlist/rumtrimref.spice
.include netlist/target.spice
.option method=gear reltol=1e-4 cshunt=1e-15

.param fuse_level=0

* Edges from the settled state at {vdd}, the low end of the range: steps to 3.6 V of 1 us and
* 100 ns, then a droop from 3.3 V. The edge times are repeated in benches/line_events_post.py.
.param vhigh=3.6 vdroop=3.3
vvdd VDD 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 11u {vhigh} 80u {vhigh} 81u {vdd} 150u {vdd} 150.1u {vhigh}
+ 220u {vhigh} 220.1u {vdd} 290u {vdd} 291u {vdroop} 360u {vdroop} 361u {vdd} 366u {vdd} 367u {vdroop}
+ 440u {vdroop})
vdvdd DVDD 0 {dvdd}
vtrim_pin VTRIM 0 0

* fuse block outputs, all bits at fuse_level, through 1 kohm
vfuse fuse 0 {fuse_level*dvdd}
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

* Guide Newton to the settled state: without it the operating point at slow_cold falls back
* to the transient one, which costs about as much as a millisecond of the transient itself.
.nodeset v(xreference.xbias.supply_low)=0.07 v(xreference.xbias.release)={vdd} v(xreference.xbias.bypass_gate)={vdd}
+ v(xreference.kick)={vdd} v(xreference.xbias.st)=0 v(xreference.xbias.bypass)=0

.control
* Run each analysis from a reset circuit: an operating point at -40 C that starts from the
* sweep's last solution fails here.
save VREF xreference.kick xreference.xbias.bypass_gate xreference.xbias.supply_low
dc vvdd 2.2 3.6 0.05
wrdata line_events_dc_code0.dat v(VREF)
reset
tran 1u 440u
wrdata line_events_code0.dat v(VREF) v(xreference.kick) v(xreference.xbias.bypass_gate) v(xreference.xbias.supply_low)
alterparam fuse_level=1
reset
dc vvdd 2.2 3.6 0.05
wrdata line_events_dc_code31.dat v(VREF)
reset
tran 1u 440u
wrdata line_events_code31.dat v(VREF) v(xreference.kick) v(xreference.xbias.bypass_gate) v(xreference.xbias.supply_low)
.endc
.end
