rumtrimref output noise
.include netlist/rumtrimref.spice
.include netlist/target.spice
.option method=gear reltol=1e-4 cshunt=1e-15

* supplies
vvdd VDD 0 {vdd} ac 1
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

* integrate 10 Hz to 100 kHz
.control

* check that the bias has started
* A reference left in its zero-current state is nearly silent, so its noise is not reported.
set started = 0
op
let vref_op_mv = 1e3 * v(VREF)
let start_error = abs(v(VREF) - v(VTRIM)) / v(VTRIM)
echo "vref_op_mv = $&vref_op_mv"
if start_error < 0.1
  set started = 1
end

noise v(VREF) vvdd dec 20 10 100k
setplot noise2
let vn_uvrms = 1e6 * onoise_total
if $started = 1
  echo "vn_uvrms = $&vn_uvrms"
else
  echo "noise bench: VREF is off the trim target by over 10% at the operating point, no noise figure"
end

* write the output noise density
setplot noise1
wrdata noise_density.dat onoise_spectrum

* write the supply transfer to VREF
save VREF
ac dec 20 10 10meg
wrdata supply_transfer.dat v(VREF)
.endc
.end
