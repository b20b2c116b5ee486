azulowpass amplifier of each section with that section's own load, at the trimmed code
.include spice/biquad1.spice
.include spice/biquad2.spice
.include spice/biquad3.spice
.include spice/azulowpass.spice
.include benches/channel.inc
.include benches/wires.inc
.param code=13

* the channel, which the trim needs
vsupply vdd 0 dc {vdd}
ibench vdd ibias dc 20u
vsigp srcp vcm dc 0 ac 0.5
vsign srcn vcm dc 0 ac 0.5 180

* each fixture: an amplifier loaded by its own section's network and the next
* stage, driven in turn at its inputs, at its first-stage outputs and at its
* outputs; lb closes the loop at dc only, cb drives the inputs, and the
* network's virtual grounds stay apart from the amplifier's inputs
vdda vdda 0 {vdd}
iba1 0 iba1 dc 20u
iba2 0 iba2 dc 20u
iba3 0 iba3 dc 20u
iba4 0 iba4 dc 20u

* biquad1: the mixer's 100 ohm ahead of R1, biquad2's network behind
xa1 ga1p ga1n oa1p oa1n oa1p oa1n vcm iba1 vdda 0 ota lz={biquad1_lz} wm={biquad1_wm}
xna1 ma1p ma1n oa1p oa1n na1p na1n code0 code1 code2 code3 code4 vdd 0 biquad1_network
xla1 oa1p oa1n vcm vcm vcm vcm code0 code1 code2 code3 code4 vdd 0 biquad2_network
rma1p ma1p vcm 100
rma1n ma1n vcm 100

* biquad2: biquad3's network behind
xa2 ga2p ga2n oa2p oa2n oa2p oa2n vcm iba2 vdd 0 ota lz={biquad2_lz} wm={biquad2_wm}
xna2 vcm vcm oa2p oa2n na2p na2n code0 code1 code2 code3 code4 vdd 0 biquad2_network
xla2 oa2p oa2n vcm vcm vcm vcm code0 code1 code2 code3 code4 vdd 0 biquad3_network

* biquad3: the ADC behind
xa3 ga3p ga3n oa3p oa3n oa3p oa3n vcm iba3 vdd 0 ota lz={biquad3_lz} wm={biquad3_wm}
xna3 vcm vcm oa3p oa3n na3p na3n code0 code1 code2 code3 code4 vdd 0 biquad3_network
cla3p oa3p 0 2.2p
cla3n oa3n 0 2.2p

* wiring, as the schematic sections carry it in the channel
cwa1p oa1p 0 {output_wiring + amplifier_output_wiring}
cwa1n oa1n 0 {output_wiring + amplifier_output_wiring}
cwna1p na1p 0 {vground_wiring}
cwna1n na1n 0 {vground_wiring}
xwa1 xa1.cmo xa1.cmr xa1.cms xa1.cza xa1.czb xa1.dna xa1.dnb xa1.dpa xa1.dpb xa1.e1 xa1.ed xa1.g6a xa1.g6b xa1.gpa xa1.gpb xa1.nb6a xa1.nb6b xa1.nba xa1.nbb xa1.o1a xa1.o1b xa1.om xa1.pb xa1.sbb xa1.se xa1.sea xa1.seb xa1.sn xa1.sp xa1.ssr xa1.sxa xa1.sxb xa1.vbp xa1.vcn xa1.vcp xa1.vnx xa1.vpv xa1.vpx xa1.vst xa1.vtap ota_wiring
cwa2p oa2p 0 {output_wiring + amplifier_output_wiring}
cwa2n oa2n 0 {output_wiring + amplifier_output_wiring}
cwna2p na2p 0 {vground_wiring}
cwna2n na2n 0 {vground_wiring}
xwa2 xa2.cmo xa2.cmr xa2.cms xa2.cza xa2.czb xa2.dna xa2.dnb xa2.dpa xa2.dpb xa2.e1 xa2.ed xa2.g6a xa2.g6b xa2.gpa xa2.gpb xa2.nb6a xa2.nb6b xa2.nba xa2.nbb xa2.o1a xa2.o1b xa2.om xa2.pb xa2.sbb xa2.se xa2.sea xa2.seb xa2.sn xa2.sp xa2.ssr xa2.sxa xa2.sxb xa2.vbp xa2.vcn xa2.vcp xa2.vnx xa2.vpv xa2.vpx xa2.vst xa2.vtap ota_wiring
cwa3p oa3p 0 {output_wiring + amplifier_output_wiring}
cwa3n oa3n 0 {output_wiring + amplifier_output_wiring}
cwna3p na3p 0 {vground_wiring}
cwna3n na3n 0 {vground_wiring}
xwa3 xa3.cmo xa3.cmr xa3.cms xa3.cza xa3.czb xa3.dna xa3.dnb xa3.dpa xa3.dpb xa3.e1 xa3.ed xa3.g6a xa3.g6b xa3.gpa xa3.gpb xa3.nb6a xa3.nb6b xa3.nba xa3.nbb xa3.o1a xa3.o1b xa3.om xa3.pb xa3.sbb xa3.se xa3.sea xa3.seb xa3.sn xa3.sp xa3.ssr xa3.sxa xa3.sxb xa3.vbp xa3.vcn xa3.vcp xa3.vnx xa3.vpv xa3.vpx xa3.vst xa3.vtap ota_wiring

* drives and dc paths
va1p sa1p 0 dc 0 ac 0
va1n sa1n 0 dc 0 ac 0
va2p sa2p 0 dc 0 ac 0
va2n sa2n 0 dc 0 ac 0
va3p sa3p 0 dc 0 ac 0
va3n sa3n 0 dc 0 ac 0
cba1p ga1p sa1p 1
cba1n ga1n sa1n 1
cba2p ga2p sa2p 1
cba2n ga2n sa2n 1
cba3p ga3p sa3p 1
cba3n ga3n sa3n 1
lba1p oa1p ga1n 1meg
lba1n oa1n ga1p 1meg
lba2p oa2p ga2n 1meg
lba2n oa2n ga2p 1meg
lba3p oa3p ga3n 1meg
lba3n oa3n ga3p 1meg

* test currents into the first-stage outputs, reached by their flattened
* names, and into the outputs
ij1a 0 xa1.o1a dc 0 ac 0
ij1b 0 xa1.o1b dc 0 ac 0
ij2a 0 xa2.o1a dc 0 ac 0
ij2b 0 xa2.o1b dc 0 ac 0
ij3a 0 xa3.o1a dc 0 ac 0
ij3b 0 xa3.o1b dc 0 ac 0
io1p 0 oa1p dc 0 ac 0
io1n 0 oa1n dc 0 ac 0
io2p 0 oa2p dc 0 ac 0
io2n 0 oa2n dc 0 ac 0
io3p 0 oa3p dc 0 ac 0
io3n 0 oa3n dc 0 ac 0

* input-referred noise of an amplifier alone: its load is the ADC's
* capacitance only, so that no resistor of a network adds noise
x4 g4p g4n o4p o4n o4p o4n vcm iba4 vdd 0 ota lz={biquad3_lz} wm={biquad3_wm}
va4 a4 0 dc 0 ac 0
cb4p g4p a4 1
cb4n g4n 0 1
lb4p o4p g4n 1meg
lb4n o4n g4p 1meg
cl4p o4p 0 2.2p
cl4n o4n 0 2.2p

.control
alter vsigp acmag = 0
alter vsign acmag = 0

* supply current of one amplifier, and the smallest margin to saturation in
* the signal path of every fixture amplifier
op
let idd_ma = -i(vdda) * 1e3
set s_idd = $&idd_ma
let margin = 10
foreach k 1 2 3
  foreach device xmn0 xmn1a xmn1b xmnca xmncb xmn6a xmn6b
    let here = @m.xa{$k}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xa{$k}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    if here < margin
      let margin = here
      set s_where = "biquad$k $device"
    end
  end
  foreach device xmp4 xmp3a xmp3b xmp5a xmp5b
    let here = @m.xa{$k}.{$device}.msky130_fd_pr__pfet_01v8[vds] - @m.xa{$k}.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
    if here < margin
      let margin = here
      set s_where = "biquad$k $device"
    end
  end
  foreach device xmpca xmpcb
    let here = @m.xa{$k}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xa{$k}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    if here < margin
      let margin = here
      set s_where = "biquad$k $device"
    end
  end
end
let margin_mv = margin * 1e3
set s_sat = $&margin_mv

* loaded open-loop gain of each section's amplifier
foreach k 1 2 3
  alter va{$k}p acmag = 0.5
  alter va{$k}n acmag = -0.5
end
ac dec 20 100 20e9
set gainplot = $curplot
foreach k 1 2 3
  alter va{$k}p acmag = 0
  alter va{$k}n acmag = 0
end

* second-stage zero and the output pole that it cancels, from the two-port
* seen at o1 and at the output: one run with currents into o1, one with
* currents into the output; the pole is read where it equals the frequency
foreach k 1 2 3
  alter ij{$k}a acmag = 0.5
  alter ij{$k}b acmag = -0.5
end
ac dec 40 100e6 4e9
set o1plot = $curplot
foreach k 1 2 3
  alter ij{$k}a acmag = 0
  alter ij{$k}b acmag = 0
  alter io{$k}p acmag = 0.5
  alter io{$k}n acmag = -0.5
end
ac dec 40 100e6 4e9
set outplot = $curplot
foreach k 1 2 3
  alter io{$k}p acmag = 0
  alter io{$k}n acmag = 0
end

foreach k 1 2 3
  setplot $gainplot
  let ag = (v(oa{$k}p) - v(oa{$k}n)) / (v(ga{$k}p) - v(ga{$k}n))
  let agm = mag(ag)
  let agp = cph(ag) * 180 / pi
  meas ac ft when agm=1 fall=1 > /dev/null
  meas ac phft find agp at=ft > /dev/null
  meas ac a1k find agm at=1e3 > /dev/null
  let ft_mhz = ft / 1e6
  let gain_db = 20 * log10(a1k)
  let ol_pm_deg = 180 + phft
  set s_gain = $&gain_db
  set s_ft = $&ft_mhz
  set s_pm = $&ol_pm_deg

  setplot $outplot
  let z12 = v(xa{$k}.o1a) - v(xa{$k}.o1b)
  let z22 = v(oa{$k}p) - v(oa{$k}n)
  setplot $o1plot
  let z11 = v(xa{$k}.o1a) - v(xa{$k}.o1b)
  let z21 = v(oa{$k}p) - v(oa{$k}n)
  let z12 = {$outplot}.z12
  let z22 = {$outplot}.z22
  let det = z11 * z22 - z12 * z21
  let y11 = z22 / det
  let y12 = -z12 / det
  let y21 = -z21 / det
  let y22 = z11 / det
  let w = 2 * pi * real(frequency)
  let gm2 = real(y21 - y12)
  let rz = real(-1 / y12)
  let cc = -1 / (w * imag(-1 / y12))
  let g1 = real(y11 + y12)
  let c1 = imag(y11 + y12) / w
  let g2 = real(y22 + y12)
  let c2 = imag(y22 + y12) / w
  let zero = 1 / (cc * (rz - 1 / gm2))
  let pole = (g1 * c2 + g2 * c1 + cc * (g1 + g2 + gm2)) / (c1 * c2 + cc * (c1 + c2))
  let dpole = pole / (2 * pi) - real(frequency)
  let ratio = zero / pole
  meas ac fpole when dpole=0 > /dev/null
  meas ac ratio_at find ratio at=fpole > /dev/null
  meas ac zrad find zero at=fpole > /dev/null
  let pole_mhz = fpole / 1e6
  let zero_mhz = zrad / (2 * pi * 1e6)

  echo "gain_db = $s_gain"
  echo "ft_mhz = $s_ft"
  echo "ol_pm_deg = $s_pm"
  echo "zero_pole_ratio = $&ratio_at"
  echo "note: biquad$k amplifier: gain $s_gain dB, f_t $s_ft MHz, zero $&zero_mhz MHz, pole $&pole_mhz MHz"
end

* input-referred noise per side, all of the amplifier and without the bias
* resistors of the pfet gates
alter va4 acmag = 1
noise v(o4p, o4n) va4 dec 10 1e3 10e6 1
setplot previous
let gain = onoise_spectrum / inoise_spectrum
let rbn = sqrt(onoise_r.x4.xrba.rbody^2 + onoise_r.x4.xrba.rhead^2 + onoise_r.x4.xrbb.rbody^2 + onoise_r.x4.xrbb.rhead^2) / gain
let side = inoise_spectrum / sqrt(2) * 1e9
let amp = sqrt(inoise_spectrum^2 - rbn^2) / sqrt(2) * 1e9
let n10k = side[10]
let n1m = side[30]
let a10k = amp[10]
let a1m = amp[30]

echo "idd_ma = $s_idd"
echo "saturation_margin_mv = $s_sat"
echo "note: smallest margin to saturation in $s_where"
echo "noise_nv = $&n10k"
echo "noise_1m_nv = $&n1m"
echo "noise_amp_nv = $&a10k"
echo "noise_amp_1m_nv = $&a1m"
.endc
.end
