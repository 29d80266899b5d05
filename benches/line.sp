rumtrimref line sensitivity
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

* DC sink on VREF for its output resistance
isink VREF 0 dc 0

.control
save VREF
dc vvdd 3.6 2.2 -0.05
wrdata line.dat v(VREF)
dc isink 0 10n 5n
wrdata line_sink.dat v(VREF)
.endc
.end
