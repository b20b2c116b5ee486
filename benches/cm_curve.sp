azulowpass amplifier's common-mode current against one common mode on its inputs and outputs, outer loop held
.include spice/biquad3.spice

vsupply vdd 0 dc {vdd}
ibench vdd ibias dc 20u
xbias ibias ib1 ib2 ib3 vcm vdd 0 bias

* operating point: the amplifier in unity feedback about vcm, on a supply of
* its own that is switched off for the sweep, which would otherwise solve it
* again at every point
vsupplyop vddop 0 dc {vdd}
xop gop gon oop oon oop oon vcm ib1 vddop 0 ota lz={biquad3_lz} wm={biquad3_wm}
rinp vcm gon 2k
rfbp oop gon 2k
rinn vcm gop 2k
rfbn oon gop 2k

* the same amplifier with its inputs and outputs on one swept common mode,
* as the C2 capacitors of a section couple them at high frequency; e1 and the
* coupled pfet gates are held at the operating point's levels, because the
* error amplifier and the coupling networks are too slow to follow
xcm vx vx outp outn outp outn vcm ib2 vdd 0 ota lz={biquad3_lz} wm={biquad3_wm}
vsweep vx 0 dc 0.9
voutp outp vx dc 0
voutn outn vx dc 0
vhold xcm.e1 0 dc 0.5
vgatep vx xcm.gpa dc 0.6
vgaten vx xcm.gpb dc 0.6

.control
op
let level = v(xop.e1)
let shift = v(gon) - v(xop.gpa)
let top = v(vdd)
alter vhold dc = $&level
alter vgatep dc = $&shift
alter vgaten dc = $&shift
alter vsupplyop dc = 0
echo "note: e1 held at $&level V, pfet gates $&shift V below the inputs"

* current that the amplifier sinks from its outputs; a restoring amplifier
* sinks more as the common mode rises
dc vsweep 0 $&top 10m
let sunk = -(i(voutp) + i(voutn))
let slope = deriv(sunk) * 1e3
meas dc least min slope
echo "cm_slope_ms = $&least"
.endc
.end
