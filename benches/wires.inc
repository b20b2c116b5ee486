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

* plate-to-plate excess of the drawn MIM units (top-plate contact strip and
* straps), per unit, as biquad3's extraction gives it; the schematic sections
* carry the same, so that a shift common to all sections is trimmed out
.param c1_unit_excess = 4.4f
.param c2_unit_excess = 1.4f

* biquad1
cx11pf xdut.xbiquad1.xnetwork.an xdut.xbiquad1.xnetwork.ap {58*c1_unit_excess}
cx11p0 xdut.xbiquad1.xnetwork.xc1p.bit0 xdut.xbiquad1.xnetwork.ap {2*c1_unit_excess}
cx11p1 xdut.xbiquad1.xnetwork.xc1p.bit1 xdut.xbiquad1.xnetwork.ap {4*c1_unit_excess}
cx11p2 xdut.xbiquad1.xnetwork.xc1p.bit2 xdut.xbiquad1.xnetwork.ap {8*c1_unit_excess}
cx11p3 xdut.xbiquad1.xnetwork.xc1p.bit3 xdut.xbiquad1.xnetwork.ap {16*c1_unit_excess}
cx11p4 xdut.xbiquad1.xnetwork.xc1p.bit4 xdut.xbiquad1.xnetwork.ap {32*c1_unit_excess}
cx11nf xdut.xbiquad1.xnetwork.ap xdut.xbiquad1.xnetwork.an {58*c1_unit_excess}
cx11n0 xdut.xbiquad1.xnetwork.xc1n.bit0 xdut.xbiquad1.xnetwork.an {2*c1_unit_excess}
cx11n1 xdut.xbiquad1.xnetwork.xc1n.bit1 xdut.xbiquad1.xnetwork.an {4*c1_unit_excess}
cx11n2 xdut.xbiquad1.xnetwork.xc1n.bit2 xdut.xbiquad1.xnetwork.an {8*c1_unit_excess}
cx11n3 xdut.xbiquad1.xnetwork.xc1n.bit3 xdut.xbiquad1.xnetwork.an {16*c1_unit_excess}
cx11n4 xdut.xbiquad1.xnetwork.xc1n.bit4 xdut.xbiquad1.xnetwork.an {32*c1_unit_excess}
cx12pf xdut.xbiquad1.gp xdut.s1p {86*c2_unit_excess}
cx12p0 xdut.xbiquad1.xnetwork.xc2p.bit0 xdut.s1p {3*c2_unit_excess}
cx12p1 xdut.xbiquad1.xnetwork.xc2p.bit1 xdut.s1p {6*c2_unit_excess}
cx12p2 xdut.xbiquad1.xnetwork.xc2p.bit2 xdut.s1p {12*c2_unit_excess}
cx12p3 xdut.xbiquad1.xnetwork.xc2p.bit3 xdut.s1p {24*c2_unit_excess}
cx12p4 xdut.xbiquad1.xnetwork.xc2p.bit4 xdut.s1p {48*c2_unit_excess}
cx12nf xdut.xbiquad1.gn xdut.s1n {86*c2_unit_excess}
cx12n0 xdut.xbiquad1.xnetwork.xc2n.bit0 xdut.s1n {3*c2_unit_excess}
cx12n1 xdut.xbiquad1.xnetwork.xc2n.bit1 xdut.s1n {6*c2_unit_excess}
cx12n2 xdut.xbiquad1.xnetwork.xc2n.bit2 xdut.s1n {12*c2_unit_excess}
cx12n3 xdut.xbiquad1.xnetwork.xc2n.bit3 xdut.s1n {24*c2_unit_excess}
cx12n4 xdut.xbiquad1.xnetwork.xc2n.bit4 xdut.s1n {48*c2_unit_excess}

* biquad2
cx21pf xdut.xbiquad2.xnetwork.an xdut.xbiquad2.xnetwork.ap {86*c1_unit_excess}
cx21p0 xdut.xbiquad2.xnetwork.xc1p.bit0 xdut.xbiquad2.xnetwork.ap {3*c1_unit_excess}
cx21p1 xdut.xbiquad2.xnetwork.xc1p.bit1 xdut.xbiquad2.xnetwork.ap {6*c1_unit_excess}
cx21p2 xdut.xbiquad2.xnetwork.xc1p.bit2 xdut.xbiquad2.xnetwork.ap {12*c1_unit_excess}
cx21p3 xdut.xbiquad2.xnetwork.xc1p.bit3 xdut.xbiquad2.xnetwork.ap {24*c1_unit_excess}
cx21p4 xdut.xbiquad2.xnetwork.xc1p.bit4 xdut.xbiquad2.xnetwork.ap {48*c1_unit_excess}
cx21nf xdut.xbiquad2.xnetwork.ap xdut.xbiquad2.xnetwork.an {86*c1_unit_excess}
cx21n0 xdut.xbiquad2.xnetwork.xc1n.bit0 xdut.xbiquad2.xnetwork.an {3*c1_unit_excess}
cx21n1 xdut.xbiquad2.xnetwork.xc1n.bit1 xdut.xbiquad2.xnetwork.an {6*c1_unit_excess}
cx21n2 xdut.xbiquad2.xnetwork.xc1n.bit2 xdut.xbiquad2.xnetwork.an {12*c1_unit_excess}
cx21n3 xdut.xbiquad2.xnetwork.xc1n.bit3 xdut.xbiquad2.xnetwork.an {24*c1_unit_excess}
cx21n4 xdut.xbiquad2.xnetwork.xc1n.bit4 xdut.xbiquad2.xnetwork.an {48*c1_unit_excess}
cx22pf xdut.xbiquad2.gp xdut.s2p {86*c2_unit_excess}
cx22p0 xdut.xbiquad2.xnetwork.xc2p.bit0 xdut.s2p {3*c2_unit_excess}
cx22p1 xdut.xbiquad2.xnetwork.xc2p.bit1 xdut.s2p {6*c2_unit_excess}
cx22p2 xdut.xbiquad2.xnetwork.xc2p.bit2 xdut.s2p {12*c2_unit_excess}
cx22p3 xdut.xbiquad2.xnetwork.xc2p.bit3 xdut.s2p {24*c2_unit_excess}
cx22p4 xdut.xbiquad2.xnetwork.xc2p.bit4 xdut.s2p {48*c2_unit_excess}
cx22nf xdut.xbiquad2.gn xdut.s2n {86*c2_unit_excess}
cx22n0 xdut.xbiquad2.xnetwork.xc2n.bit0 xdut.s2n {3*c2_unit_excess}
cx22n1 xdut.xbiquad2.xnetwork.xc2n.bit1 xdut.s2n {6*c2_unit_excess}
cx22n2 xdut.xbiquad2.xnetwork.xc2n.bit2 xdut.s2n {12*c2_unit_excess}
cx22n3 xdut.xbiquad2.xnetwork.xc2n.bit3 xdut.s2n {24*c2_unit_excess}
cx22n4 xdut.xbiquad2.xnetwork.xc2n.bit4 xdut.s2n {48*c2_unit_excess}
