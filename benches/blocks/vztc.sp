vztc of junction and divider
.include netlist/target.spice

vdd vdd 0 {vdd}
xbias vdd 0 pbias pcas kick pbias_cmp pcas_cmp isq_bias

* adopted PMOS divider, its current drawn from vbe
xjp vdd 0 pbias pcas vbe ctat_junction
vidiv vbe vind 0
xdiv vind vout 0 vdiv

* NMOS divider for comparison; vtop stands in for a drain supply
xjn vdd 0 pbias pcas vben ctat_junction
vtop vtop 0 1.5
xnt vtop vben voutn 0 sg13_hv_nmos w=30u l=5u ng=1 m=1
xnb voutn voutn 0 0 sg13_hv_nmos w=30u l=5u ng=1 m=1

* unloaded junction
xjr vdd 0 pbias pcas vber ctat_junction

.csparam vztc_target = {vztc}
.nodeset v(xbias.vg)=0.68 v(pbias)={vdd-0.9} v(pcas)={vdd-1.2}
.option reltol=1e-4

.control
echo "vztc: temperature sweep -40 to 125 C"
dc temp -40 125 1
let tk = vector(166) + 233.15
let i27 = 67

* fit an ideal PTAT term to each divider output
foreach div vout voutn
  echo "vztc: fitting $div"
  let v = v($div)
  let best = 1
  let abest = 0
  let a = 0
  repeat 3001
    let s = v + a * tk
    let box = vecmax(s) - vecmin(s)
    if box < best
      let best = box
      let abest = a
    end
    let a = a + 1e-6
  end
  let a = abest - 1e-6
  repeat 201
    let s = v + a * tk
    let box = vecmax(s) - vecmin(s)
    if box < best
      let best = box
      let abest = a
    end
    let a = a + 1e-8
  end
  let s = v + abest * tk
  let vz = s[i27]
  if $div eq vout
    let vztc_v = vz
    let ptat_slope_mv_per_k = abest * 1e3
    let curvature_mv = best * 1e3
    let curvature_ppm = best / vz / 165 * 1e6
  else
    let vztc_nmos_v = vz
    let ptat_slope_nmos_mv_per_k = abest * 1e3
    let curvature_nmos_ppm = best / vz / 165 * 1e6
  end
end

* junction and divider currents
let vb = v(vbe)
let vbe_v = vb[i27]
let ip = i(vidiv)
let idiv_na = ip[i27] * 1e9
let idiv_cold_na = ip[0] * 1e9
let idiv_hot_na = ip[165] * 1e9
let in = -i(vtop)
let idiv_nmos_na = in[i27] * 1e9
let idiv_nmos_cold_na = in[0] * 1e9
let dvp = abs(v(vber) - v(vbe))
let dvbe_div_uv = vecmax(dvp) * 1e6
let vo = v(vout)
let vdiv_v = vo[i27]
let ratio = vo[i27] / vb[i27]
let vztc_shift_mv = (vztc_v - vztc_target) * 1e3
print vztc_v ptat_slope_mv_per_k curvature_ppm curvature_mv idiv_na idiv_cold_na idiv_hot_na vbe_v vdiv_v ratio dvbe_div_uv
print vztc_nmos_v ptat_slope_nmos_mv_per_k curvature_nmos_ppm idiv_nmos_na idiv_nmos_cold_na vztc_shift_mv
echo "vztc: done"
.endc
.end
