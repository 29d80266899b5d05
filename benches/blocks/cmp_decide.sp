trim comparator decisions
.option method=gear reltol=1e-4

* supplies, the bias leg on its own source
Vdd vdd 0 {vdd}
Vdv dvdd 0 {dvdd}
Vdb vddb 0 {vdd}
Ibias pb 0 100n
XBA nbx pb vddb vddb sg13_hv_pmos w=2u l=20u ng=1 m=1
XBB pb pb nbx vddb sg13_hv_pmos w=2u l=2u ng=1 m=1

* differential input steps at each rising clock edge, in mV
* The first step comes four clocks after enable, because the pair wells on the tail
* node take tens of microseconds to charge.
.param cm=0.5
.param d0=20 d1=-0.3 d2=0.3 d3=-1 d4=1 d5=-20 d6=0.3 d7=-0.3 d8=1 d9=-1
.param tp=10u te=10n
Vd vd 0 pwl(0 0 {4*tp} 0 {4*tp+te} {d0*1m} {5*tp} {d0*1m} {5*tp+te} {d1*1m} {6*tp} {d1*1m}
+ {6*tp+te} {d2*1m} {7*tp} {d2*1m} {7*tp+te} {d3*1m} {8*tp} {d3*1m} {8*tp+te} {d4*1m} {9*tp} {d4*1m}
+ {9*tp+te} {d5*1m} {10*tp} {d5*1m} {10*tp+te} {d6*1m} {11*tp} {d6*1m} {11*tp+te} {d7*1m} {12*tp} {d7*1m}
+ {12*tp+te} {d8*1m} {13*tp} {d8*1m} {13*tp+te} {d9*1m} {14*tp} {d9*1m})
Bp inps 0 v = cm + v(vd)/2
Bn inns 0 v = cm - v(vd)/2
Rp inps inp 1k
Rn inns inn 1k

* clock and enable at dvdd through 1 kohm, enable drops after the last read
Vclk clks 0 pulse(0 {dvdd} 0 10n 10n {0.5*tp-10n} {tp})
Rclk clks clk 1k
Ven ens 0 pwl(0 0 2u 0 {2u+te} {dvdd} {15.5*tp} {dvdd} {15.5*tp+te} 0)
Ren ens en 1k

XDUT vdd 0 dvdd pb pb inp inn clk en out trim_comparator

.control
set num_threads=1
let errors = 0
let cases = vector(2)
let cms = vector(2)
let cms[0] = 0.5
let cms[1] = 0.65
let idx = 0
repeat 2
  let cmnow = cms[idx]
  alterparam cm = $&cmnow
  reset
  echo "running common mode $&cmnow V"
  tran 10n 190u
  let half = v(dvdd)[0] / 2
  let expect = vector(10)
  let expect[0] = 1
  let expect[1] = 0
  let expect[2] = 1
  let expect[3] = 0
  let expect[4] = 1
  let expect[5] = 0
  let expect[6] = 1
  let expect[7] = 0
  let expect[8] = 1
  let expect[9] = 0
  let k = 0
  repeat 10
    let tread = (k + 5) * 10u - 50n
    meas tran vread find v(out) at=$&tread
    let got = vread gt half
    let miss = abs(got - expect[k])
    if miss > 0.5
      let errors = errors + 1
      echo "wrong decision in cycle $&k at $&cmnow V, out $&vread V"
    end
    let k = k + 1
  end
  meas tran idd_on avg i(vdd) from=100u to=110u
  meas tran idd_off avg i(vdd) from=170u to=190u
  meas tran idvdd_off avg i(vdv) from=170u to=190u
  meas tran out_off find v(out) at=189u
  let idd_on_ua = -idd_on * 1e6
  let idd_off_na = -idd_off * 1e9
  let idvdd_off_na = -idvdd_off * 1e9
  echo "idd_on_ua = $&idd_on_ua"
  echo "idd_off_na = $&idd_off_na"
  echo "idvdd_off_na = $&idvdd_off_na"
  echo "out_off_v = $&out_off"
  let idx = idx + 1
end
echo "cmp_errors = $&errors"
.endc
.end
