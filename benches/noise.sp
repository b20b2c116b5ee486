azulowpass input-referred noise after trim
.include spice/biquad1.spice
.include spice/biquad2.spice
.include spice/biquad3.spice
.include spice/azulowpass.spice
.include benches/channel.inc
.include benches/wires.inc
.param code=13

vsupply vdd 0 dc {vdd}
ibench vdd ibias dc 20u

* the input reference drives one side; the circuit's common-mode rejection
* makes that the same as a balanced drive of the same differential level
vsigp srcp vcm dc 0 ac 1
vsign srcn vcm dc 0

.control
* a linear sweep of 10 kHz steps ends on 3.8 MHz exactly; ngspice integrates
* only to a sweep's last point, and over a logarithmic one it read several
* percent high near the edge, where the input-referred density is steepest
noise v(outp, outn) vsigp lin 380 10k 3.8meg 1
setplot noise2
let noise_uvrms = inoise_total * 1e6
echo "noise_uvrms = $&noise_uvrms"

* largest contributors, as notes
print all > noise_by_device.txt
shell python3 $ROOT/benches/noise_top.py noise_by_device.txt
.endc
.end
