azulowpass start-up: output common mode of each biquad after a 10 us supply ramp
* at codes 0 and 31, the ends of every corner's trim
.include spice/biquad1.spice
.include spice/biquad2.spice
.include spice/biquad3.spice
.include spice/azulowpass.spice
.include benches/channel.inc
.include benches/wires.inc
.param code=13

* supply, bench current and code bus rise together over 10 us; neither source
* has a DC value, because ngspice would take that for the operating point at
* time zero and start the channel already powered
.param ramp=10u
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
ibench vdd ibias pwl(0 0 {ramp} 20u)
vsigp srcp vcm dc 0
vsign srcn vcm dc 0

.control
foreach code 0 31
  alterparam code = $code
  reset
  tran 5n 20u 0 5n
  meas tran cm1 find v(xdut.s1p) at=20u
  meas tran cn1 find v(xdut.s1n) at=20u
  meas tran cm2 find v(xdut.s2p) at=20u
  meas tran cn2 find v(xdut.s2n) at=20u
  meas tran cm3 find v(outp) at=20u
  meas tran cn3 find v(outn) at=20u
  meas tran reference find v(vcm) at=20u
  let error1 = abs((cm1 + cn1) / 2 - reference) * 1e3
  let error2 = abs((cm2 + cn2) / 2 - reference) * 1e3
  let error3 = abs((cm3 + cn3) / 2 - reference) * 1e3
  echo "cm_error_mv = $&error1"
  echo "cm_error_mv = $&error2"
  echo "cm_error_mv = $&error3"
  echo "note: code $code common-mode error $&error1, $&error2, $&error3 mV in biquads 1, 2, 3"
  destroy all
end
.endc
.end
