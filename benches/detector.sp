rumtrimref supply-low detector trips
.option method=gear reltol=1e-4 cshunt=1e-15

* VDD ramps at 1 mV/us from {vdd} to 1.2 V and back, inside 2.03 ms from 2.2 V
.param vlow=1.2 rate=1k
vvdd VDD 0 dc {vdd} pwl(0 {vdd} 5u {vdd} {5u + (vdd - vlow) / rate} {vlow} {15u + (vdd - vlow) / rate} {vlow}
+ {15u + 2 * (vdd - vlow) / rate} {vdd} {25u + 2 * (vdd - vlow) / rate} {vdd})

* isq_bias alone: the detector's replica and comparator take their current from pbias_diode, which
* the stage and junction legs do not load
xbias VDD 0 pbias pcas kick pbias_cmp pcas_cmp isq_bias

* Guide Newton to the settled state, as the benches of the whole reference do
.nodeset v(xbias.supply_low)=0.07 v(xbias.release)={vdd} v(xbias.bypass_gate)={vdd} v(kick)={vdd} v(xbias.st)=0
+ v(xbias.bypass)=0

.control
save VDD xbias.supply_low
* Steps of at most 0.5 us: with 2 us, one mismatch sample stopped with timestep too small on md
* just after the rising trip
tran 2u 2030u 0 0.5u
let half = v(xbias.supply_low) - 0.5 * v(VDD)
let start_margin = -half[0]
meas tran fall_time when half=0 rise=1
meas tran rise_time when half=0 fall=1
meas tran fall_trip_v find v(VDD) at=fall_time
meas tran rise_trip_v find v(VDD) at=rise_time
let hysteresis = 1000 * (rise_trip_v - fall_trip_v)
echo "start_margin_v = $&start_margin"
echo "hysteresis_mv = $&hysteresis"
.endc
.end
