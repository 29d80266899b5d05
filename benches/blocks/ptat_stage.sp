PTAT stage headroom and slope

* Bias a self-cascode unit leg from a 100 nA sink
xbias_source bias_mid pbias vdd vdd sg13_hv_pmos w=2u l=20u ng=1
xbias_cascode pbias pbias bias_mid vdd sg13_hv_pmos w=2u l=2u ng=1
ibias pbias 0 100n

* Drive stage 1 and load it with stage 2
vdd vdd 0 {vdd}
vin vin 0 0.3
xstage vdd 0 pbias pbias vin vout vout ptat_stage
xload vdd 0 pbias pbias vout vout2 vout2 ptat_stage

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let margin_m11 = 1000 * (abs(@n.xstage.xm11.nsg13_hv_pmos[vds]) - @n.xstage.xm11.nsg13_hv_pmos[vdss])
let margin_m12 = 1000 * (abs(@n.xstage.xm12.nsg13_hv_pmos[vds]) - @n.xstage.xm12.nsg13_hv_pmos[vdss])
let margin_diode = 1000 * (@n.xstage.xmd1.nsg13_hv_nmos[vds] - @n.xstage.xmd1.nsg13_hv_nmos[vdss])
let m11_source_area = 1e12 * @n.xstage.xm11.nsg13_hv_pmos[as]
let margin_tail = 1000 * (abs(@n.xstage.xmt2.nsg13_hv_pmos[vds]) - @n.xstage.xmt2.nsg13_hv_pmos[vdss])
let tail = 1e6 * @n.xstage.xmt2.nsg13_hv_pmos[ids]
let m12_current = 1e9 * @n.xstage.xm12.nsg13_hv_pmos[ids]
let corner_dv = 1000 * (v(vout) - v(vin))
echo "margin_m11_mv = $&margin_m11"
echo "margin_m12_mv = $&margin_m12"
echo "margin_diode_mv = $&margin_diode"
echo "margin_tail_mv = $&margin_tail"
echo "tail_ua = $&tail"
echo "m12_current_na = $&m12_current"
echo "corner_dv_mv = $&corner_dv"
echo "m11_source_area_um2 = $&m11_source_area"

* Repeat the operating point with stage 1 input at its low end
alter vin dc=0.2
op
let margin_m11_low = 1000 * (abs(@n.xstage.xm11.nsg13_hv_pmos[vds]) - @n.xstage.xm11.nsg13_hv_pmos[vdss])
echo "margin_m11_vin200_mv = $&margin_m11_low"
alter vin dc=0.3

* Sweep temperature for the step and its slope
dc temp -40 125 1
let dv = 1000 * (v(vout) - v(vin))
meas dc stage_dv_mv find dv at=27
meas dc dv_cold find dv at=-40
meas dc dv_hot find dv at=125
let slope = 1000 * (dv_hot - dv_cold) / 165
echo "stage_slope_uv_per_k = $&slope"
.endc
.end
