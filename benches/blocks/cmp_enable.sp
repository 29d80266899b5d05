trim comparator enable and disable at vref
.option method=gear reltol=1e-4

* supplies, the bias leg on its own source
Vdd vdd 0 {vdd}
Vdv dvdd 0 {dvdd}
Vdb vddb 0 {vdd}
Ibias pb 0 100n
XBA nbx pb vddb vddb sg13_hv_pmos w=2u l=20u ng=1 m=1
XBB pb pb nbx vddb sg13_hv_pmos w=2u l=2u ng=1 m=1

* inp as the last stage's output behind 300 kohm and 1 pF, inn as VTRIM behind 1 kohm
.param vref=0.52 vtrim=0.515
Vp inps 0 {vref}
Rp inps inp 300k
Cp inp 0 1p
Vn inns 0 {vtrim}
Rn inns inn 1k

* enable from 20 us to 100 us, seven clocks from 30 us as the search sends them
.param tp=10u ton=20u toff=100u
Ven ens 0 pwl(0 0 {ton} 0 {ton+10n} {dvdd} {toff} {dvdd} {toff+10n} 0)
Ren ens en 1k
Vclk clks 0 pulse(0 {dvdd} {ton+tp} 10n 10n {0.5*tp-10n} {tp} 7)
Rclk clks clk 1k

XDUT vdd 0 dvdd pb pb inp inn clk en out trim_comparator

.control
set num_threads=1
let cases = vector(2)
let cases[0] = 0.52
let cases[1] = 0.51
let enable_kick = 0
let enable_residue = 0
let disable_kick = 0
let disable_residue = 0
let connect_kick = 0
let strobe_kick = 0
let strobe_error = 0
let errors = 0
let idx = 0
repeat 2
  let vrefnow = cases[idx]
  alterparam vref = $&vrefnow
  reset
  echo "running enable transient with inp at $&vrefnow V"
  tran 10n 150u
  let half = v(dvdd)[0] / 2
  let expect = vrefnow gt 0.515

  * measure the en edges against the undisturbed source value
  meas tran top max v(inp) from=20u to=21u
  meas tran bottom min v(inp) from=20u to=21u
  let kick = max(abs(top - vrefnow), abs(bottom - vrefnow)) * 1e3
  let enable_kick = max(enable_kick, kick)
  meas tran vlate find v(inp) at=25u
  let enable_residue = max(enable_residue, abs(vlate - vrefnow) * 1e3)
  meas tran top max v(inp) from=100u to=101u
  meas tran bottom min v(inp) from=100u to=101u
  let kick = max(abs(top - vrefnow), abs(bottom - vrefnow)) * 1e3
  let disable_kick = max(disable_kick, kick)
  meas tran vlate find v(inp) at=105u
  let disable_residue = max(disable_residue, abs(vlate - vrefnow) * 1e3)

  * measure the first clock edge, where inp joins the pair
  meas tran top max v(inp) from=30u to=31u
  meas tran bottom min v(inp) from=30u to=31u
  let kick = max(abs(top - vrefnow), abs(bottom - vrefnow)) * 1e3
  let connect_kick = max(connect_kick, kick)

  * check each strobe and the decision read at the next rising edge
  let k = 0
  repeat 7
    let tstrobe = 35u + k * 10u
    let tend = tstrobe + 1u
    let tread = tstrobe + 5u - 50n
    meas tran vstrobe find v(inp) at=$&tstrobe
    meas tran top max v(inp) from=$&tstrobe to=$&tend
    meas tran bottom min v(inp) from=$&tstrobe to=$&tend
    let error = abs(vstrobe - vrefnow) * 1e3
    let kick = max(abs(top - vrefnow), abs(bottom - vrefnow)) * 1e3
    let strobe_error = max(strobe_error, error)
    let strobe_kick = max(strobe_kick, kick)
    meas tran vread find v(out) at=$&tread
    let got = vread gt half
    if abs(got - expect) > 0.5
      let errors = errors + 1
      echo "wrong decision at strobe $&k, out $&vread V"
    end
    echo "strobe $&k: error $&error mV, kick $&kick mV"
    let k = k + 1
  end

  meas tran idd_off avg i(vdd) from=130u to=150u
  meas tran out_off find v(out) at=149u
  let idd_off_na = -idd_off * 1e9
  echo "idd_off_na = $&idd_off_na"
  echo "out_off_v = $&out_off"
  let idx = idx + 1
end
echo "enable_kick_mv = $&enable_kick"
echo "enable_residue_mv = $&enable_residue"
echo "disable_kick_mv = $&disable_kick"
echo "disable_residue_mv = $&disable_residue"
echo "connect_kick_mv = $&connect_kick"
echo "strobe_kick_mv = $&strobe_kick"
echo "strobe_error_mv = $&strobe_error"
echo "cmp_errors = $&errors"
.endc
.end
