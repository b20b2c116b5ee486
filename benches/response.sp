azulowpass response after trim
.include spice/biquad1.spice
.include spice/biquad2.spice
.include spice/biquad3.spice
.include spice/azulowpass.spice
.include benches/channel.inc
.include benches/wires.inc
.param code=13

vsupply vdd 0 dc {vdd}
ibench vdd ibias dc 20u

* 1 V differential around vcm
vsigp srcp vcm dc 0 ac 0.5
vsign srcn vcm dc 0 ac 0.5 180

.control
* differential output offset with no input, for the datasheet
op
let offset_mv = (v(outp) - v(outn)) * 1e3
echo "offset_mv = $&offset_mv"

ac dec 100 1k 20meg
let response = db(v(outp) - v(outn))
meas ac passband find response at=1k
let attenuation = response - passband
meas ac edge when attenuation=-3 fall=1
meas ac peak max response from=1k to=3meg
meas ac valley min response from=1k to=3meg
meas ac stopband find response at=5.25meg

let edge_mhz = edge / 1e6
let ripple = peak - valley
let rejection = passband - stopband
echo "gain_db = $&passband"
echo "edge_mhz = $&edge_mhz"
echo "ripple_db = $&ripple"
echo "rejection_db = $&rejection"
.endc
.end
