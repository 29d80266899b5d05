PTAT stage headroom and slope

* Bias a self-cascode unit leg from a 100 nA sink
xbias_source bias_mid pbias vdd vdd sg13_hv_pmos w=2u l=20u ng=1
xbias_cascode pbias pbias bias_mid vdd sg13_hv_pmos w=2u l=2u ng=1
ibias pbias 0 100n

* Drive stage 1 and load it with stage 2
vdd vdd 0 {vdd}
vin vin 0 0.3
xstage vdd 0 pbias pbias vin vout vout vdd ptat_stage
xload vdd 0 pbias pbias vout vout2 vout2 vdd ptat_stage

* Copy the bias of M11, M12, MD1 and MT2 onto replica devices
* Extraction renumbers the stage's devices, so the margins are read from these copies.
* They sit at the same terminal voltages and draw no current from the stage.
bm11_drain m11_drain 0 v=v(xstage.mirror)
bm11_source m11_source 0 v=v(xstage.common)
bm12_drain m12_drain 0 v=v(vout)
bdiode diode 0 v=v(xstage.mirror)
bmt2_drain mt2_drain 0 v=v(xstage.common)
bmt2_source mt2_source 0 v=v(xstage.tail)
xm11_copy m11_drain vin m11_source m11_source sg13_hv_pmos w=30u l=13u ng=2
xm12_copy m12_drain m12_drain m11_source m11_source sg13_hv_pmos w=30u l=13u ng=2
xmd1_copy diode diode 0 0 sg13_hv_nmos w=4u l=25u ng=1
xmt2_copy mt2_drain pbias mt2_source vdd sg13_hv_pmos w=12u l=2u ng=6

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let margin_m11 = 1000 * (abs(@n.xm11_copy.nsg13_hv_pmos[vds]) - @n.xm11_copy.nsg13_hv_pmos[vdss])
let margin_m12 = 1000 * (abs(@n.xm12_copy.nsg13_hv_pmos[vds]) - @n.xm12_copy.nsg13_hv_pmos[vdss])
let margin_diode = 1000 * (@n.xmd1_copy.nsg13_hv_nmos[vds] - @n.xmd1_copy.nsg13_hv_nmos[vdss])
let margin_tail = 1000 * (abs(@n.xmt2_copy.nsg13_hv_pmos[vds]) - @n.xmt2_copy.nsg13_hv_pmos[vdss])
let tail = 1e6 * @n.xmt2_copy.nsg13_hv_pmos[ids]
let m12_current = 1e9 * @n.xm12_copy.nsg13_hv_pmos[ids]
let corner_dv = 1000 * (v(vout) - v(vin))
echo "margin_m11_mv = $&margin_m11"
echo "margin_m12_mv = $&margin_m12"
echo "margin_diode_mv = $&margin_diode"
echo "margin_tail_mv = $&margin_tail"
echo "tail_ua = $&tail"
echo "m12_current_na = $&m12_current"
echo "corner_dv_mv = $&corner_dv"

* Repeat the operating point with stage 1 input at its low end
alter vin dc=0.2
op
let margin_m11_low = 1000 * (abs(@n.xm11_copy.nsg13_hv_pmos[vds]) - @n.xm11_copy.nsg13_hv_pmos[vdss])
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
