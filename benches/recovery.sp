azulowpass common mode after a full-scale 1 MHz tone, after trim
.include spice/biquad1.spice
.include spice/biquad2.spice
.include spice/biquad3.spice
.include spice/azulowpass.spice
.include benches/channel.inc
.include benches/wires.inc
.param code=13

vsupply vdd 0 dc {vdd}
ibench vdd ibias dc 20u

* 1 MHz tone at 1.0 Vppd out for ten periods; the second source of each side
* starts at 10 us in antiphase and cancels the first from then on
.param amplitude=0.0625
vsigp srcp midp dc 0 ac 0.5 sin(0 {amplitude/2} 1meg)
vstopp midp vcm dc 0 sin(0 {amplitude/2} 1meg 10u 0 180)
vsign srcn midn dc 0 ac 0.5 180 sin(0 {-amplitude/2} 1meg)
vstopn midn vcm dc 0 sin(0 {-amplitude/2} 1meg 10u 0 180)

.control
* input level from the gain at 1 MHz
ac lin 1 1meg 1meg
let gain = abs(v(outp) - v(outn))
let level = 0.5 / gain
alterparam amplitude = $&level
reset

* the tone over two periods once settled; the common mode over the last
* microsecond, 9 to 10 us after the tone stopped
save v(outp) v(outn) v(vcm) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n)
tran 20n 20u 0 20n
let output = v(outp) - v(outn)
meas tran swing pp output from=6u to=8u
let tone_db = 20 * log10(swing / 1.0)
echo "tone_error_db = $&tone_db"

let error1 = abs((v(xdut.s1p) + v(xdut.s1n)) / 2 - v(vcm))
let error2 = abs((v(xdut.s2p) + v(xdut.s2n)) / 2 - v(vcm))
let error3 = abs((v(outp) + v(outn)) / 2 - v(vcm))
meas tran high1 max error1 from=19u to=20u
meas tran high2 max error2 from=19u to=20u
meas tran high3 max error3 from=19u to=20u
let worst1 = 1e3 * high1
let worst2 = 1e3 * high2
let worst3 = 1e3 * high3
echo "cm_error_mv = $&worst1"
echo "cm_error_mv = $&worst2"
echo "cm_error_mv = $&worst3"
echo "note: tone $&tone_db dB from its AC gain; common-mode error 10 us after it stopped $&worst1, $&worst2, $&worst3 mV in biquads 1, 2, 3"
.endc
.end
