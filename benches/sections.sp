azulowpass pole frequency and Q of each section in the channel, code 13
.include spice/biquad1.spice
.include spice/biquad2.spice
.include spice/biquad3.spice
.include spice/azulowpass.spice
.include benches/channel.inc
.include benches/wires.inc
.param code=13

.include build/biquad3/biquad3_schematic.spice

vsupply vdd 0 dc {vdd}
ibench vdd ibias dc 20u
vsigp srcp vcm dc 0 ac 0.5
vsign srcn vcm dc 0 ac 0.5 180

* biquad3's schematic beside the channel's biquad3, fed by the same biquad2,
* with the loads that the schematic sections carry (wiring, C1 bottom plates,
* the amplifier's inner wiring and the per-unit MIM excess) and the ADC; like
* the channel's, its outputs are crossed
xref3 xdut.s2p xdut.s2n refn refp refn refp code0 code1 code2 code3 code4 vcm ibref vdd 0 biquad3_schematic
ibref vdd ibref dc 20u
crefp refp 0 {2.2p + output_wiring + amplifier_output_wiring}
crefn refn 0 {2.2p + output_wiring + amplifier_output_wiring}
cwrefgp xref3.gp 0 {vground_wiring}
cwrefgn xref3.gn 0 {vground_wiring}
cwrefap xref3.xnetwork.ap 0 {896*c1_unit_substrate}
cwrefan xref3.xnetwork.an 0 {896*c1_unit_substrate}
xwref xref3.xota.cmo xref3.xota.cmr xref3.xota.cms xref3.xota.cza xref3.xota.czb xref3.xota.dna xref3.xota.dnb xref3.xota.dpa xref3.xota.dpb xref3.xota.e1 xref3.xota.ed xref3.xota.g6a xref3.xota.g6b xref3.xota.gpa xref3.xota.gpb xref3.xota.nb6a xref3.xota.nb6b xref3.xota.nba xref3.xota.nbb xref3.xota.o1a xref3.xota.o1b xref3.xota.om xref3.xota.pb xref3.xota.sbb xref3.xota.se xref3.xota.sea xref3.xota.seb xref3.xota.sn xref3.xota.sp xref3.xota.ssr xref3.xota.sxa xref3.xota.sxb xref3.xota.vbp xref3.xota.vcn xref3.xota.vcp xref3.xota.vnx xref3.xota.vpv xref3.xota.vpx xref3.xota.vst xref3.xota.vtap ota_wiring
cx31pf xref3.xnetwork.an xref3.xnetwork.ap {431*c1_unit_excess}
cx31p0 xref3.xnetwork.xc1p.bit0 xref3.xnetwork.ap {15*c1_unit_excess}
cx31p1 xref3.xnetwork.xc1p.bit1 xref3.xnetwork.ap {30*c1_unit_excess}
cx31p2 xref3.xnetwork.xc1p.bit2 xref3.xnetwork.ap {60*c1_unit_excess}
cx31p3 xref3.xnetwork.xc1p.bit3 xref3.xnetwork.ap {120*c1_unit_excess}
cx31p4 xref3.xnetwork.xc1p.bit4 xref3.xnetwork.ap {240*c1_unit_excess}
cx31nf xref3.xnetwork.ap xref3.xnetwork.an {431*c1_unit_excess}
cx31n0 xref3.xnetwork.xc1n.bit0 xref3.xnetwork.an {15*c1_unit_excess}
cx31n1 xref3.xnetwork.xc1n.bit1 xref3.xnetwork.an {30*c1_unit_excess}
cx31n2 xref3.xnetwork.xc1n.bit2 xref3.xnetwork.an {60*c1_unit_excess}
cx31n3 xref3.xnetwork.xc1n.bit3 xref3.xnetwork.an {120*c1_unit_excess}
cx31n4 xref3.xnetwork.xc1n.bit4 xref3.xnetwork.an {240*c1_unit_excess}
cx32pf xref3.gp refn {29*c2_unit_excess}
cx32p0 xref3.xnetwork.xc2p.bit0 refn {1*c2_unit_excess}
cx32p1 xref3.xnetwork.xc2p.bit1 refn {2*c2_unit_excess}
cx32p2 xref3.xnetwork.xc2p.bit2 refn {4*c2_unit_excess}
cx32p3 xref3.xnetwork.xc2p.bit3 refn {8*c2_unit_excess}
cx32p4 xref3.xnetwork.xc2p.bit4 refn {16*c2_unit_excess}
cx32nf xref3.gn refp {29*c2_unit_excess}
cx32n0 xref3.xnetwork.xc2n.bit0 refp {1*c2_unit_excess}
cx32n1 xref3.xnetwork.xc2n.bit1 refp {2*c2_unit_excess}
cx32n2 xref3.xnetwork.xc2n.bit2 refp {4*c2_unit_excess}
cx32n3 xref3.xnetwork.xc2n.bit3 refp {8*c2_unit_excess}
cx32n4 xref3.xnetwork.xc2n.bit4 refp {16*c2_unit_excess}

.control
ac dec 50 100k 6meg
let in = v(srcp) - v(srcn)
let section1 = (v(xdut.s1p) - v(xdut.s1n)) / in
let section2 = (v(xdut.s2p) - v(xdut.s2n)) / (v(xdut.s1p) - v(xdut.s1n))
let section3 = (v(outp) - v(outn)) / (v(xdut.s2p) - v(xdut.s2n))
let reference3 = (v(refp) - v(refn)) / (v(xdut.s2p) - v(xdut.s2n))
wrdata sections.txt real(section1) imag(section1) real(section2) imag(section2) real(section3) imag(section3) real(reference3) imag(reference3)
.endc
.end
