azulowpass function: 1 MHz wanted tone over a 5.25 MHz blocker, after trim
.include spice/biquad1.spice
.include spice/biquad2.spice
.include spice/biquad3.spice
.include spice/azulowpass.spice
.include benches/channel.inc
.include benches/wires.inc
.param code=13

vsupply vdd 0 dc {vdd}
ibench vdd ibias dc 20u

* equal input levels, 50 mV peak differential each
vwantp srcp midp dc 0 ac 0.5 sin(0 25m 1meg)
vblockp midp vcm dc 0 sin(0 25m 5.25meg)
vwantn srcn midn dc 0 ac 0.5 180 sin(0 -25m 1meg)
vblockn midn vcm dc 0 sin(0 -25m 5.25meg)

.control
* headroom of biquad1's NMOS tail with its input common mode taken from vcm
op
let tail = v(xdut.xbiquad1.xota.sn)
echo "tail_vds_v = $&tail"

* 4 us holds whole periods of both tones (4 and 21)
tran 1n 10u 6u 1n
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata function_output.txt vout
shell python3 $ROOT/benches/harmonics.py function_output.txt selectivity_db 1e6 5.25e6
.endc
.end
