azulowpass start-up at four supply ramps, each followed by a tone, after trim
.include spice/biquad1.spice
.include spice/biquad2.spice
.include spice/biquad3.spice
.include spice/azulowpass.spice
.include benches/channel.inc
.include benches/wires.inc
.param code=13

* supply and bench current rise together from 0 V; their DC values serve the
* trim's AC analyses only, because every transient here starts from zero (uic)
.param ramp=10u
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
ibench vdd ibias dc 20u pwl(0 0 {ramp} 20u)

* 1 MHz tone from 10 us after the ramp, at 0.5 Vppd out
.param amplitude=0.03
.param tone={ramp + 10u}
vsigp srcp vcm dc 0 ac 0.5 sin(0 {amplitude/2} 1meg {tone})
vsign srcn vcm dc 0 ac 0.5 180 sin(0 {-amplitude/2} 1meg {tone})

.control
* input level from the gain at 1 MHz
ac lin 1 1meg 1meg
let gain = abs(v(outp) - v(outn))
let level = 0.25 / gain
alterparam amplitude = $&level
destroy all

* the common mode is read over the last microsecond before the tone, so that
* an oscillation cannot pass for a settled level; the tone is read over two
* periods from 4 us after its start, once biquad3 has settled
save v(outp) v(outn) v(vcm) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n)
foreach ramp 1e-7 1e-6 1e-5 1e-4
  alterparam ramp = $ramp
  reset
  let settled = $ramp + 9e-6
  let start = $ramp + 10e-6
  let window = $ramp + 14e-6
  let stop = $ramp + 16e-6
  tran 20n $&stop 0 20n uic

  let error1 = abs((v(xdut.s1p) + v(xdut.s1n)) / 2 - v(vcm))
  let error2 = abs((v(xdut.s2p) + v(xdut.s2n)) / 2 - v(vcm))
  let error3 = abs((v(outp) + v(outn)) / 2 - v(vcm))
  meas tran high1 max error1 from=$&settled to=$&start
  meas tran high2 max error2 from=$&settled to=$&start
  meas tran high3 max error3 from=$&settled to=$&start
  let worst1 = 1e3 * high1
  let worst2 = 1e3 * high2
  let worst3 = 1e3 * high3
  echo "cm_error_mv = $&worst1"
  echo "cm_error_mv = $&worst2"
  echo "cm_error_mv = $&worst3"

  let output = v(outp) - v(outn)
  meas tran swing pp output from=$&window to=$&stop
  let tone_db = 20 * log10(swing / 0.5)
  echo "tone_error_db = $&tone_db"
  echo "note: ramp $ramp s, common-mode error $&worst1, $&worst2, $&worst3 mV in biquads 1, 2, 3; tone $&tone_db dB from its AC gain"
  destroy all
end
.endc
.end
