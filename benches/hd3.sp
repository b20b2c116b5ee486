azulowpass third harmonic of a 1 MHz tone at 1.0 Vppd, after trim
.include spice/biquad1.spice
.include spice/biquad2.spice
.include spice/biquad3.spice
.include spice/azulowpass.spice
.include benches/channel.inc
.include benches/wires.inc
.param code=13

vsupply vdd 0 dc {vdd}
ibench vdd ibias dc 20u

* differential input amplitude, set below for 0.5 V peak at the output
.param amplitude=0.0625
vsigp srcp vcm dc 0 ac 0.5 sin(0 {amplitude/2} 1meg)
vsign srcn vcm dc 0 ac 0.5 180 sin(0 {-amplitude/2} 1meg)

.control
* input level for 1.0 Vppd out at this corner
ac lin 1 1meg 1meg
let gain = abs(v(outp) - v(outn))
let level = 0.5 / gain
alterparam amplitude = $&level
reset

* the filter settles in about 5 us; four whole periods are kept after 6 us
tran 1n 10u 6u 1n
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata hd3_output.txt vout
shell python3 $ROOT/benches/harmonics.py hd3_output.txt hd3_dbc 3e6 1e6
.endc
.end
