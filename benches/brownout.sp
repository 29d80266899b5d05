rumtrimref brown-outs of several depths
.include netlist/rumtrimref.spice
.include netlist/target.spice
* trtol=1 holds the local truncation error to its limit rather than seven times it: with the
* default, the return from a dip stopped with timestep too small in one run in six, a different
* one as the order of the extracted capacitors or the largest step changed
.option method=gear reltol=1e-4 cshunt=1e-15 trtol=1

.param fuse_level=0 dip_level=0.8

* Each dip starts from the settled state at {vdd}: VDD falls in 1 us at 5 us, stays 20 us at
* dip_level and ramps back in 10 us. The edge times are repeated in benches/brownout_post.py.
vvdd VDD 0 dc {vdd} pwl(0 {vdd} 5u {vdd} 6u {dip_level} 26u {dip_level} 36u {vdd} 150u {vdd})

* A copy of isq_bias on a ramp of 10 mV/us from {vdd} finds the detector's falling trip during
* the first dip. A ramp of 20 mV/us read it 25 mV low at fast_hot, so the dip meant to miss it by
* 50 mV sat at the threshold, and copies started below {vdd} failed Newton at slow_cold.
vramp ramp 0 dc {vdd} pwl(0 {vdd} 5u {vdd} {5u + (vdd - 1.2) * 100u} 1.2)
xdetect ramp 0 pbias_r pcas_r kick_r pbias_cmp_r pcas_cmp_r isq_bias
xjunction_r ramp 0 pbias_r pcas_r vbe_r ctat_junction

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

* Steps of at most 0.5 us: with 1 us, the return from the 1.2 V dip at tt and 2.2 V once
* stopped with timestep too small as the detector released
.control
save VREF VDD ramp xreference.kick xreference.xbias.bypass_gate xreference.xbias.supply_low xdetect.supply_low

* Dip to 0.8 V at code 0, with the ramp that finds the falling trip
alterparam dip_level=0.8
reset
tran 1u 250u 0 0.5u
let half = v(xdetect.supply_low) - 0.5 * v(ramp)
meas tran trip_time when half=0 rise=1
meas tran trip_v find v(ramp) at=trip_time
let missed = trip_v + 0.05
echo "detector_fall_v = $&trip_v"
echo "missed_dip_v = $&missed"
set missed_level = $&missed
wrdata brownout_code0_dip0.dat v(VREF) v(VDD) v(xreference.kick) v(xreference.xbias.bypass_gate) v(xreference.xbias.supply_low)

* The other dips at code 0, the last just above the falling trip

alterparam dip_level=1.2
reset
tran 1u 150u 0 0.5u
wrdata brownout_code0_dip1.dat v(VREF) v(VDD) v(xreference.kick) v(xreference.xbias.bypass_gate) v(xreference.xbias.supply_low)

alterparam dip_level=1.6
reset
tran 1u 150u 0 0.5u
wrdata brownout_code0_dip2.dat v(VREF) v(VDD) v(xreference.kick) v(xreference.xbias.bypass_gate) v(xreference.xbias.supply_low)

alterparam dip_level=$missed_level
reset
tran 1u 150u 0 0.5u
wrdata brownout_code0_dip3.dat v(VREF) v(VDD) v(xreference.kick) v(xreference.xbias.bypass_gate) v(xreference.xbias.supply_low)

* The same dips at code 31
alterparam fuse_level=1

alterparam dip_level=0.8
reset
tran 1u 150u 0 0.5u
wrdata brownout_code31_dip0.dat v(VREF) v(VDD) v(xreference.kick) v(xreference.xbias.bypass_gate) v(xreference.xbias.supply_low)

alterparam dip_level=1.2
reset
tran 1u 150u 0 0.5u
wrdata brownout_code31_dip1.dat v(VREF) v(VDD) v(xreference.kick) v(xreference.xbias.bypass_gate) v(xreference.xbias.supply_low)

alterparam dip_level=1.6
reset
tran 1u 150u 0 0.5u
wrdata brownout_code31_dip2.dat v(VREF) v(VDD) v(xreference.kick) v(xreference.xbias.bypass_gate) v(xreference.xbias.supply_low)

alterparam dip_level=$missed_level
reset
tran 1u 150u 0 0.5u
wrdata brownout_code31_dip3.dat v(VREF) v(VDD) v(xreference.kick) v(xreference.xbias.bypass_gate) v(xreference.xbias.supply_low)
.endc
.end
