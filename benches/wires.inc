* wiring of the schematic parts of the channel: biquad1 and biquad2 carry
* what the extraction of the drawn biquad3 gives for the same nets, and
* biquad3 brings its own
.include benches/layout_loads.inc

* between the sections and to the output pins
cws1p xdut.s1p 0 100f
cws1n xdut.s1n 0 100f
cws2p xdut.s2p 0 100f
cws2n xdut.s2n 0 100f
cwoutp outp 0 200f
cwoutn outn 0 200f
cwvcm vcm 0 300f

* biquad1: virtual grounds, outputs with the amplifier's, C1 bottom plates
cw1gp xdut.xbiquad1.gp 0 {vground_wiring}
cw1gn xdut.xbiquad1.gn 0 {vground_wiring}
cw1op xdut.s1p 0 {output_wiring + amplifier_output_wiring}
cw1on xdut.s1n 0 {output_wiring + amplifier_output_wiring}
cw1ap xdut.xbiquad1.xnetwork.ap 0 {120*c1_unit_substrate}
cw1an xdut.xbiquad1.xnetwork.an 0 {120*c1_unit_substrate}
xw1 xdut.xbiquad1.xota.cmo xdut.xbiquad1.xota.cmr xdut.xbiquad1.xota.cms xdut.xbiquad1.xota.cza xdut.xbiquad1.xota.czb xdut.xbiquad1.xota.dna xdut.xbiquad1.xota.dnb xdut.xbiquad1.xota.dpa xdut.xbiquad1.xota.dpb xdut.xbiquad1.xota.e1 xdut.xbiquad1.xota.ed xdut.xbiquad1.xota.g6a xdut.xbiquad1.xota.g6b xdut.xbiquad1.xota.gpa xdut.xbiquad1.xota.gpb xdut.xbiquad1.xota.nb6a xdut.xbiquad1.xota.nb6b xdut.xbiquad1.xota.nba xdut.xbiquad1.xota.nbb xdut.xbiquad1.xota.o1a xdut.xbiquad1.xota.o1b xdut.xbiquad1.xota.om xdut.xbiquad1.xota.pb xdut.xbiquad1.xota.sbb xdut.xbiquad1.xota.se xdut.xbiquad1.xota.sea xdut.xbiquad1.xota.seb xdut.xbiquad1.xota.sn xdut.xbiquad1.xota.sp xdut.xbiquad1.xota.ssr xdut.xbiquad1.xota.sxa xdut.xbiquad1.xota.sxb xdut.xbiquad1.xota.vbp xdut.xbiquad1.xota.vcn xdut.xbiquad1.xota.vcp xdut.xbiquad1.xota.vnx xdut.xbiquad1.xota.vpv xdut.xbiquad1.xota.vpx xdut.xbiquad1.xota.vst xdut.xbiquad1.xota.vtap ota_wiring

* biquad1: plate-to-plate excess of each MIM unit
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

* biquad2: virtual grounds, outputs with the amplifier's, C1 bottom plates
cw2gp xdut.xbiquad2.gp 0 {vground_wiring}
cw2gn xdut.xbiquad2.gn 0 {vground_wiring}
cw2op xdut.s2p 0 {output_wiring + amplifier_output_wiring}
cw2on xdut.s2n 0 {output_wiring + amplifier_output_wiring}
cw2ap xdut.xbiquad2.xnetwork.ap 0 {179*c1_unit_substrate}
cw2an xdut.xbiquad2.xnetwork.an 0 {179*c1_unit_substrate}
xw2 xdut.xbiquad2.xota.cmo xdut.xbiquad2.xota.cmr xdut.xbiquad2.xota.cms xdut.xbiquad2.xota.cza xdut.xbiquad2.xota.czb xdut.xbiquad2.xota.dna xdut.xbiquad2.xota.dnb xdut.xbiquad2.xota.dpa xdut.xbiquad2.xota.dpb xdut.xbiquad2.xota.e1 xdut.xbiquad2.xota.ed xdut.xbiquad2.xota.g6a xdut.xbiquad2.xota.g6b xdut.xbiquad2.xota.gpa xdut.xbiquad2.xota.gpb xdut.xbiquad2.xota.nb6a xdut.xbiquad2.xota.nb6b xdut.xbiquad2.xota.nba xdut.xbiquad2.xota.nbb xdut.xbiquad2.xota.o1a xdut.xbiquad2.xota.o1b xdut.xbiquad2.xota.om xdut.xbiquad2.xota.pb xdut.xbiquad2.xota.sbb xdut.xbiquad2.xota.se xdut.xbiquad2.xota.sea xdut.xbiquad2.xota.seb xdut.xbiquad2.xota.sn xdut.xbiquad2.xota.sp xdut.xbiquad2.xota.ssr xdut.xbiquad2.xota.sxa xdut.xbiquad2.xota.sxb xdut.xbiquad2.xota.vbp xdut.xbiquad2.xota.vcn xdut.xbiquad2.xota.vcp xdut.xbiquad2.xota.vnx xdut.xbiquad2.xota.vpv xdut.xbiquad2.xota.vpx xdut.xbiquad2.xota.vst xdut.xbiquad2.xota.vtap ota_wiring

* biquad2: plate-to-plate excess of each MIM unit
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
