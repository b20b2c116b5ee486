azulowpass biquad3 alone: differential loop margin with its 2 pF load, codes 0, 13 and 31
.include spice/biquad3.spice
.param code=13

.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}

vsupply vdd 0 dc {vdd}
ibench vdd ibias dc 20u
vref vcm 0 dc {0.55*vdd}

* biquad2's amplifier ahead, a low-impedance source at vcm
vinp inp vcm dc 0
vinn inn vcm dc 0

* the section with a 0 V probe between its amplifier's outputs and its
* network's outputs, and the ADC's 2 pF with the pin wiring behind
xdut inp inn outp outn otap otan code0 code1 code2 code3 code4 vcm ibias vdd 0 biquad3
vloopp otap outp dc 0
vloopn otan outn dc 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0
cadcp outp 0 2.2p
cadcn outn 0 2.2p

* static code bus through 1 kohm
bcode0 codes0 0 v = {bit0} * v(vdd)
bcode1 codes1 0 v = {bit1} * v(vdd)
bcode2 codes2 0 v = {bit2} * v(vdd)
bcode3 codes3 0 v = {bit3} * v(vdd)
bcode4 codes4 0 v = {bit4} * v(vdd)
rcode0 codes0 code0 1k
rcode1 codes1 code1 1k
rcode2 codes2 code2 1k
rcode3 codes3 code3 1k
rcode4 codes4 code4 1k

.control
* Middlebrook's double injection at the probes, driven in antiphase
foreach code 0 13 31
  alterparam code = $code
  reset
  alter @vloopp[acmag] = 0.5
  alter @vloopn[acmag] = 0.5
  alter @vloopn[acphase] = 180
  ac dec 20 1k 10g
  alter @vloopp[acmag] = 0
  alter @vloopn[acmag] = 0
  alter @iinjp[acmag] = 0.5
  alter @iinjn[acmag] = 0.5
  alter @iinjn[acphase] = 180
  ac dec 20 1k 10g
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0
  let vx = ac1.v(otap) - ac1.v(otan)
  let vy = ac1.v(outp) - ac1.v(outn)
  let ix = -(i(vloopp) - i(vloopn))
  let iy = 1 + i(vloopp) - i(vloopn)
  let tv = -vx / vy
  let ti = ix / iy
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_phase = cph(loop) * 180 / pi
  meas ac crossover when loop_mag=1 fall=last
  meas ac phase_at find loop_phase at=crossover
  let margin = 180 + phase_at
  let crossover_mhz = crossover / 1e6
  echo "dm_margin_deg = $&margin"
  echo "note: code $code margin $&margin deg at $&crossover_mhz MHz"
  destroy all
end
.endc
.end
