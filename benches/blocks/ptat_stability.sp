PTAT stage loop stability

vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* Bias each circuit from its own self-cascode unit leg
.subckt bias_leg vdd pbias
xsource mid pbias vdd vdd sg13_hv_pmos w=2u l=20u ng=1
xcascode pbias pbias mid vdd sg13_hv_pmos w=2u l=2u ng=1
ibias pbias 0 100n
.ends
xbias_stage vdd pbias_stage bias_leg
xbias_code0 vdd pbias_code0 bias_leg
xbias_code16 vdd pbias_code16 bias_leg
xbias_code31 vdd pbias_code31 bias_leg

* Break the ptat_stage loop between vout and fb, load it with the next stage
vin_stage vin_stage 0 0.3
xstage vdd 0 pbias_stage pbias_stage vin_stage out_stage fb_stage vdd ptat_stage
vprobe_stage out_stage fb_stage dc 0 ac 0
iprobe_stage 0 out_stage dc 0 ac 0
xwire_stage out_stage 0 cparasitic c=20f
xnext vdd 0 pbias_stage pbias_stage out_stage out_next out_next vdd ptat_stage

* Break the trim stage loop at codes 0, 16 and 31, loaded by 1 pF and the comparator input
vin_trim vin_trim 0 0.55
vhigh high_drive 0 {dvdd}
rhigh high_drive high 1k
rlow low 0 1k
xcode0 vdd 0 dvdd pbias_code0 pbias_code0 vin_trim out_code0 fb_code0 low low low low low low vdd ptat_trim_stage
xcode16 vdd 0 dvdd pbias_code16 pbias_code16 vin_trim out_code16 fb_code16 high low low low low low vdd ptat_trim_stage
xcode31 vdd 0 dvdd pbias_code31 pbias_code31 vin_trim out_code31 fb_code31 high high high high high low vdd ptat_trim_stage
vprobe_code0 out_code0 fb_code0 dc 0 ac 0
iprobe_code0 0 out_code0 dc 0 ac 0
vprobe_code16 out_code16 fb_code16 dc 0 ac 0
iprobe_code16 0 out_code16 dc 0 ac 0
vprobe_code31 out_code31 fb_code31 dc 0 ac 0
iprobe_code31 0 out_code31 dc 0 ac 0
xload_code0 out_code0 0 cap_cmim w=25.8u l=25.8u
xcomparator_code0 out_code0 0 cap_cmim w=25.8u l=25.8u
xload_code16 out_code16 0 cap_cmim w=25.8u l=25.8u
xcomparator_code16 out_code16 0 cap_cmim w=25.8u l=25.8u
xload_code31 out_code31 0 cap_cmim w=25.8u l=25.8u
xcomparator_code31 out_code31 0 cap_cmim w=25.8u l=25.8u

.option method=gear reltol=1e-4
.control
set num_threads=1

* Inject voltage, then current (Tian)
alter vprobe_stage acmag=1
alter vprobe_code0 acmag=1
alter vprobe_code16 acmag=1
alter vprobe_code31 acmag=1
ac dec 40 1 100meg
alter vprobe_stage acmag=0
alter vprobe_code0 acmag=0
alter vprobe_code16 acmag=0
alter vprobe_code31 acmag=0
alter iprobe_stage acmag=1
alter iprobe_code0 acmag=1
alter iprobe_code16 acmag=1
alter iprobe_code31 acmag=1
ac dec 40 1 100meg

* Combine the two runs into the loop gain of each case
foreach case stage code0 code16 code31
  let ip1 = ac1.i(vprobe_$case)
  let ip2 = ac2.i(vprobe_$case)
  let vp1 = ac1.v(out_$case)
  let vp2 = ac2.v(out_$case)
  let loop_$case = 1 / (1 / (2 * (ip1 * vp2 - vp1 * ip2) + vp1 + ip2) - 1)
  let gain_db_$case = db(loop_$case)
  let phase_$case = 180 / pi * cph(loop_$case)
  meas ac unity_$case when gain_db_$case=0 fall=1
  meas ac phase_at_unity_$case find phase_$case at=unity_$case
  let pm = 180 + phase_at_unity_$case
  let unity_khz = unity_$case / 1000
  let gain_db = gain_db_$case
  let dc_gain = gain_db[0]
  let pm_$case = pm
  echo "pm_deg_$case = $&pm"
  echo "unity_khz_$case = $&unity_khz"
  echo "loop_gain_db_$case = $&dc_gain"
end
let phase_margin_deg = pm_stage
if pm_code0 lt phase_margin_deg
  let phase_margin_deg = pm_code0
end
if pm_code16 lt phase_margin_deg
  let phase_margin_deg = pm_code16
end
if pm_code31 lt phase_margin_deg
  let phase_margin_deg = pm_code31
end
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
