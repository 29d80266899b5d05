trim comparator offset
.option method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9

* supplies, the bias leg on its own source
Vdd vdd 0 {vdd}
Vdv dvdd 0 {dvdd}
Vdb vddb 0 {vdd}
Ibias pb 0 100n
XBA nbx pb vddb vddb sg13_hv_pmos w=2u l=20u ng=1 m=1
XBB pb pb nbx vddb sg13_hv_pmos w=2u l=2u ng=1 m=1

* inputs about 0.5 V, with a staircase on inn for the clocked run
.param tp=10u te=10n
Vp inp 0 dc 0.5
Vn inn vd dc 0.5
Vstep vd 0 pwl(0 0 {4*tp} 0 {4*tp+te} -0.15m {5*tp} -0.15m {5*tp+te} -0.125m {6*tp} -0.125m
+ {6*tp+te} -0.1m {7*tp} -0.1m {7*tp+te} -0.075m {8*tp} -0.075m {8*tp+te} -0.05m {9*tp} -0.05m
+ {9*tp+te} -0.025m {10*tp} -0.025m {10*tp+te} 0m {11*tp} 0m {11*tp+te} 0.025m {12*tp} 0.025m
+ {12*tp+te} 0.05m {13*tp} 0.05m {13*tp+te} 0.075m {14*tp} 0.075m {14*tp+te} 0.1m {15*tp} 0.1m
+ {15*tp+te} 0.125m {16*tp} 0.125m {16*tp+te} 0.15m {17*tp} 0.15m)

* clock held high for the operating points, so that the latch pair drives the reset switches
Vclk clk 0 dc {dvdd} pulse(0 {dvdd} 0 10n 10n {0.5*tp-10n} {tp})
Ven en 0 dc {dvdd} pwl(0 0 2u 0 2.01u {dvdd})

XDUT vdd 0 dvdd pb pb inp inn clk en out trim_comparator

.control
set num_threads=1

* nominal balance, from inputs of +1 mV and -1 mV
alter vp dc = 0.5005
alter vn dc = 0.4995
op
let imbalance = v(xdut.b1) - v(xdut.b2)
set hi = "$&imbalance"
alter vp dc = 0.4995
alter vn dc = 0.5005
op
let imbalance = v(xdut.b1) - v(xdut.b2)
set lo = "$&imbalance"
let balance = 1e-3 - 2e-3 * ($hi) / (($hi) - ($lo))
set nominal = "$&balance"
let nominal_mv = $nominal * 1e3
echo "systematic_offset_mv = $&nominal_mv"
set total = 0

* shift xmp1 by its sigma, 4.5 mV um over 75 um x 20 um
alter @n.xdut.xmp1.nsg13_hv_pmos[delvto] = 0.0001162
alter vp dc = 0.5005
alter vn dc = 0.4995
op
let imbalance = v(xdut.b1) - v(xdut.b2)
set hi = "$&imbalance"
alter vp dc = 0.4995
alter vn dc = 0.5005
op
let imbalance = v(xdut.b1) - v(xdut.b2)
set lo = "$&imbalance"
let shift = 1e-3 - 2e-3 * ($hi) / (($hi) - ($lo)) - ($nominal)
let sum = $total + shift * shift
set total = "$&sum"
let shift_mv = shift * 1e3
echo "xmp1 adds $&shift_mv mV"
alter @n.xdut.xmp1.nsg13_hv_pmos[delvto] = 0

* shift xmp2 by its sigma, 4.5 mV um over 75 um x 20 um
alter @n.xdut.xmp2.nsg13_hv_pmos[delvto] = 0.0001162
alter vp dc = 0.5005
alter vn dc = 0.4995
op
let imbalance = v(xdut.b1) - v(xdut.b2)
set hi = "$&imbalance"
alter vp dc = 0.4995
alter vn dc = 0.5005
op
let imbalance = v(xdut.b1) - v(xdut.b2)
set lo = "$&imbalance"
let shift = 1e-3 - 2e-3 * ($hi) / (($hi) - ($lo)) - ($nominal)
let sum = $total + shift * shift
set total = "$&sum"
let shift_mv = shift * 1e3
echo "xmp2 adds $&shift_mv mV"
alter @n.xdut.xmp2.nsg13_hv_pmos[delvto] = 0

* shift xmn3s by its sigma, 7 mV um over 6.4 um x 100 um
alter @n.xdut.xmn3s.nsg13_hv_nmos[delvto] = 0.0002767
alter vp dc = 0.5005
alter vn dc = 0.4995
op
let imbalance = v(xdut.b1) - v(xdut.b2)
set hi = "$&imbalance"
alter vp dc = 0.4995
alter vn dc = 0.5005
op
let imbalance = v(xdut.b1) - v(xdut.b2)
set lo = "$&imbalance"
let shift = 1e-3 - 2e-3 * ($hi) / (($hi) - ($lo)) - ($nominal)
let sum = $total + shift * shift
set total = "$&sum"
let shift_mv = shift * 1e3
echo "xmn3s adds $&shift_mv mV"
alter @n.xdut.xmn3s.nsg13_hv_nmos[delvto] = 0

* shift xmn4s by its sigma, 7 mV um over 6.4 um x 100 um
alter @n.xdut.xmn4s.nsg13_hv_nmos[delvto] = 0.0002767
alter vp dc = 0.5005
alter vn dc = 0.4995
op
let imbalance = v(xdut.b1) - v(xdut.b2)
set hi = "$&imbalance"
alter vp dc = 0.4995
alter vn dc = 0.5005
op
let imbalance = v(xdut.b1) - v(xdut.b2)
set lo = "$&imbalance"
let shift = 1e-3 - 2e-3 * ($hi) / (($hi) - ($lo)) - ($nominal)
let sum = $total + shift * shift
set total = "$&sum"
let shift_mv = shift * 1e3
echo "xmn4s adds $&shift_mv mV"
alter @n.xdut.xmn4s.nsg13_hv_nmos[delvto] = 0

* shift xmn3d by its sigma, 7 mV um over 4 um x 45 um
alter @n.xdut.xmn3d.nsg13_hv_nmos[delvto] = 0.0005217
alter vp dc = 0.5005
alter vn dc = 0.4995
op
let imbalance = v(xdut.b1) - v(xdut.b2)
set hi = "$&imbalance"
alter vp dc = 0.4995
alter vn dc = 0.5005
op
let imbalance = v(xdut.b1) - v(xdut.b2)
set lo = "$&imbalance"
let shift = 1e-3 - 2e-3 * ($hi) / (($hi) - ($lo)) - ($nominal)
let sum = $total + shift * shift
set total = "$&sum"
let shift_mv = shift * 1e3
echo "xmn3d adds $&shift_mv mV"
alter @n.xdut.xmn3d.nsg13_hv_nmos[delvto] = 0

* shift xmn4d by its sigma, 7 mV um over 4 um x 45 um
alter @n.xdut.xmn4d.nsg13_hv_nmos[delvto] = 0.0005217
alter vp dc = 0.5005
alter vn dc = 0.4995
op
let imbalance = v(xdut.b1) - v(xdut.b2)
set hi = "$&imbalance"
alter vp dc = 0.4995
alter vn dc = 0.5005
op
let imbalance = v(xdut.b1) - v(xdut.b2)
set lo = "$&imbalance"
let shift = 1e-3 - 2e-3 * ($hi) / (($hi) - ($lo)) - ($nominal)
let sum = $total + shift * shift
set total = "$&sum"
let shift_mv = shift * 1e3
echo "xmn4d adds $&shift_mv mV"
alter @n.xdut.xmn4d.nsg13_hv_nmos[delvto] = 0

* shift xmp5 by its sigma, 4.5 mV um over 10 um x 10 um
alter @n.xdut.xmp5.nsg13_hv_pmos[delvto] = 0.00045
alter vp dc = 0.5005
alter vn dc = 0.4995
op
let imbalance = v(xdut.b1) - v(xdut.b2)
set hi = "$&imbalance"
alter vp dc = 0.4995
alter vn dc = 0.5005
op
let imbalance = v(xdut.b1) - v(xdut.b2)
set lo = "$&imbalance"
let shift = 1e-3 - 2e-3 * ($hi) / (($hi) - ($lo)) - ($nominal)
let sum = $total + shift * shift
set total = "$&sum"
let shift_mv = shift * 1e3
echo "xmp5 adds $&shift_mv mV"
alter @n.xdut.xmp5.nsg13_hv_pmos[delvto] = 0

* shift xmp6 by its sigma, 4.5 mV um over 10 um x 10 um
alter @n.xdut.xmp6.nsg13_hv_pmos[delvto] = 0.00045
alter vp dc = 0.5005
alter vn dc = 0.4995
op
let imbalance = v(xdut.b1) - v(xdut.b2)
set hi = "$&imbalance"
alter vp dc = 0.4995
alter vn dc = 0.5005
op
let imbalance = v(xdut.b1) - v(xdut.b2)
set lo = "$&imbalance"
let shift = 1e-3 - 2e-3 * ($hi) / (($hi) - ($lo)) - ($nominal)
let sum = $total + shift * shift
set total = "$&sum"
let shift_mv = shift * 1e3
echo "xmp6 adds $&shift_mv mV"
alter @n.xdut.xmp6.nsg13_hv_pmos[delvto] = 0

let preamp_sigma_mv = sqrt($total) * 1e3
echo "preamp_sigma_mv = $&preamp_sigma_mv"
set preamp = "$&preamp_sigma_mv"

* shift the cross pair by its sigma both ways and find where out falls, to 25 uV
* The cross pair acts only while it regenerates, so it needs the clocked run.
alter vp dc = 0.5
alter vn dc = 0.5
set thresholds = 0
foreach shift 7e-4 -7e-4
  alter @n.xdut.xmn7.nsg13_hv_nmos[delvto] = $shift
  echo "running clocked staircase, cross pair shifted by $shift V"
  tran 10n 185u
  let k = 0
  let found = 0
  let threshold = 0
  repeat 13
    let tread = (k + 6) * 10u - 50n
    meas tran vread find v(out) at=$&tread
    echo "step $&k out $&vread V"
    if vread lt 0.6
      if found eq 0
        let threshold = -1.625e-4 + 2.5e-5 * k
        let found = 1
      end
    end
    let k = k + 1
  end
  let spread = $thresholds - threshold
  set thresholds = "$&spread"
end
alter @n.xdut.xmn7.nsg13_hv_nmos[delvto] = 0

* add both cross devices, which move the threshold by equal amounts
let cross_mv = abs($thresholds) / 2 * 1e3
echo "cross_pair_mv = $&cross_mv"
let offset_sigma_mv = sqrt(($preamp) ^ 2 + 2 * cross_mv ^ 2)
echo "offset_sigma_mv = $&offset_sigma_mv"
echo "method: delvto sensitivity of each device times its Pelgrom sigma, summed in quadrature"
.endc
.end
