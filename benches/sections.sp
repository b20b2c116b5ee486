azulowpass pole frequency and Q of each section in the channel, code 13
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
ac dec 50 100k 6meg
let in = v(srcp) - v(srcn)
let section1 = (v(xdut.s1p) - v(xdut.s1n)) / in
let section2 = (v(xdut.s2p) - v(xdut.s2n)) / (v(xdut.s1p) - v(xdut.s1n))
let section3 = (v(outp) - v(outn)) / (v(xdut.s2p) - v(xdut.s2n))
wrdata sections.txt real(section1) imag(section1) real(section2) imag(section2) real(section3) imag(section3)
.endc
.end
