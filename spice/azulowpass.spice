* azulowpass: I-path channel filter, sixth-order 0.5 dB Chebyshev low-pass,
* 18 dB, -3 dB edge at 3.8 MHz after trim
* the benches include biquad1.spice, biquad2.spice and biquad3.spice beside it

.subckt azulowpass inp inn outp outn code0 code1 code2 code3 code4 ibias vcm vdd vss

xbias ibias ib1 ib2 ib3 vcm vdd vss bias

* each section's amplifier outputs join its network outputs here
xbiquad1 inp inn s1p s1n s1p s1n code0 code1 code2 code3 code4 vcm ib1 vdd vss biquad1
xbiquad2 s1p s1n s2p s2n s2p s2n code0 code1 code2 code3 code4 vcm ib2 vdd vss biquad2

* every section inverts, so the last one is taken crossed to keep outp in
* phase with inp
xbiquad3 s2p s2n outn outp outn outp code0 code1 code2 code3 code4 vcm ib3 vdd vss biquad3

.ends azulowpass
