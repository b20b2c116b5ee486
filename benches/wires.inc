* estimated wiring of the schematic parts of the channel; biquad3 brings its
* own from its layout extraction

* between the sections and to the output pins
cws1p xdut.s1p 0 100f
cws1n xdut.s1n 0 100f
cws2p xdut.s2p 0 100f
cws2n xdut.s2n 0 100f
cwoutp outp 0 200f
cwoutn outn 0 200f
cwvcm vcm 0 300f

* inside biquad1 and biquad2: virtual grounds and outputs
cw1gp xdut.xbiquad1.gp 0 30f
cw1gn xdut.xbiquad1.gn 0 30f
cw2gp xdut.xbiquad2.gp 0 30f
cw2gn xdut.xbiquad2.gn 0 30f
cw1op xdut.s1p 0 60f
cw1on xdut.s1n 0 60f
cw2op xdut.s2p 0 60f
cw2on xdut.s2n 0 60f
