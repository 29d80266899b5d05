PTAT stage loop gain

vdd vdd 0 {vdd}

* Bias the stages from a self-cascode unit leg
xbias_source bias_mid pbias vdd vdd sg13_hv_pmos w=2u l=20u ng=1
xbias_cascode pbias pbias bias_mid vdd sg13_hv_pmos w=2u l=2u ng=1
ibias pbias 0 100n

* Break the loop between vout and fb, load it with the next stage
vin vin 0 0.3
xstage vdd 0 pbias pbias vin out fb vdd ptat_stage
vprobe out fb dc 0 ac 0
iprobe 0 out dc 0 ac 0
xwire out 0 cparasitic c=20f
xnext vdd 0 pbias pbias out out_next out_next vdd ptat_stage

.option method=gear reltol=1e-4
.control
set num_threads=1

* Inject voltage, then current (Tian)
alter vprobe acmag=1
ac dec 40 1 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 100meg

* Combine the two runs into the loop gain
let ip1 = ac1.i(vprobe)
let ip2 = ac2.i(vprobe)
let vp1 = ac1.v(out)
let vp2 = ac2.v(out)
let loop = 1 / (1 / (2 * (ip1 * vp2 - vp1 * ip2) + vp1 + ip2) - 1)
let gain_db = db(loop)
let phase = 180 / pi * cph(loop)
meas ac unity when gain_db=0 fall=1
meas ac phase_at_unity find phase at=unity
let phase_margin_deg = 180 + phase_at_unity
let unity_khz = unity / 1000
let loop_gain_db = gain_db[0]
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_khz = $&unity_khz"
echo "loop_gain_db = $&loop_gain_db"
.endc
.end
