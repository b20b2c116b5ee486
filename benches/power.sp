azulowpass idle power after trim
.include spice/biquad1.spice
.include spice/biquad2.spice
.include spice/biquad3.spice
.include spice/azulowpass.spice
.include benches/channel.inc
.include benches/wires.inc
.param code=13

vsupply vdd 0 dc {vdd}
ibench vdd ibias dc 20u

vsigp srcp vcm dc 0 ac 0.5
vsign srcn vcm dc 0 ac 0.5 180

.control
* a transient and not an operating point gives the idle current, because a
* failed operating point falls back to a transient one without saying so
tran 2n 2u
let drawn = -v(vdd) * i(vsupply)
meas tran power avg drawn from=1u to=2u
let power_mw = power * 1e3
echo "power_mw = $&power_mw"
.endc
.end
