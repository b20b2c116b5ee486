azulowpass datasheet curves: response at code 12 and the edge at every code, tt
.include spice/biquad1.spice
.include spice/biquad2.spice
.include spice/biquad3.spice
.include spice/azulowpass.spice
.include benches/channel.inc
.include benches/wires.inc
* code 12 is the code that the trim keeps at tt (response bench)
.param code=12

vsupply vdd 0 dc {vdd}
ibench vdd ibias dc 20u
vsigp srcp vcm dc 0 ac 0.5
vsign srcn vcm dc 0 ac 0.5 180

.control
ac dec 50 100k 20meg
let response = db(v(outp) - v(outn))
wrdata curves_response.txt response

* -3 dB edge against the gain at 1 kHz, for every code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  ac dec 200 1k 10meg
  let gain = db(v(outp) - v(outn))
  meas ac passband find gain at=1k
  let attenuation = gain - passband
  meas ac edge when attenuation=-3 fall=1
  let edge_mhz = edge / 1e6
  echo "note: code $code edge $&edge_mhz MHz" >> curves_codes.txt
  destroy all
end
.endc
.end
