bank block bench
.param vcm={0.55*vdd}

vdd vdd 0 {vdd}

* code pins through 1 kohm, as from the channel's bus
vcode0 drive0 0 0
vcode1 drive1 0 0
vcode2 drive2 0 0
vcode3 drive3 0 0
vcode4 drive4 0 0
rcode0 drive0 code0 1k
rcode1 drive1 code1 1k
rcode2 drive2 code2 1k
rcode3 drive3 code3 1k
rcode4 drive4 code4 1k

* bottom plates driven, each top-plate side held at vcm through its own ammeter
vtop top 0 dc {vcm} ac 1
vbotc2 botc2 0 dc {vcm} ac 0
vbotc1 botc1 0 dc {vcm} ac 0

xc2 top botc2 code0 code1 code2 code3 code4 vdd 0 bank wu=7.2 lu=7.2 nl=3 nfix=86 wsw=6
xc1 top botc1 code0 code1 code2 code3 code4 vdd 0 bank wu=20 lu=20 nl=15 nfix=431 wsw=6

* probes into the largest bit nodes, idle (0 A) except in the leakage run
iprobec2 0 xc2.bit4 dc 0 ac 0
iprobec1 0 xc1.bit4 dc 0 ac 0

.control
op
let supply = v(vdd)
set vddv = $&supply

* capacitance from the transadmittance at 1 MHz
foreach code 0 13 31
  foreach k 0 1 2 3 4
    let level = $vddv * (floor($code / 2^$k) - 2 * floor($code / 2^($k + 1)))
    alter vcode{$k} dc = $&level
  end
  ac lin 1 1e6 1e6
  let cap2 = imag(i(vbotc2)) / (2 * pi * 1e6) * 1e12
  let cap1 = imag(i(vbotc1)) / (2 * pi * 1e6) * 1e12
  echo "c2_code{$code}_pf = $&cap2"
  echo "c1_code{$code}_pf = $&cap1"
end

* shunt at the top-plate side (virtual ground of a C2 bank), code 31
alter vtop acmag = 0
alter vbotc2 acmag = 1
ac lin 1 1e6 1e6
let shunt = (-imag(i(vbotc2)) - imag(i(vtop))) / (2 * pi * 1e6) * 1e12
echo "c2_bot_shunt_pf = $&shunt"
alter vbotc2 acmag = 0
alter vtop acmag = 1

* off leakage of bit 4, code 0: a 1 A probe into the bit node at 1 mHz
foreach k 0 1 2 3 4
  alter vcode{$k} dc = 0
end
op
let offset2 = (v(xc2.bit4) - v(botc2)) * 1e3
let offset1 = (v(xc1.bit4) - v(botc1)) * 1e3
echo "c2_offbit4_mv = $&offset2"
echo "c1_offbit4_mv = $&offset1"
alter vtop acmag = 0
alter iprobec2 acmag = 1
alter iprobec1 acmag = 1
ac lin 1 1e-3 1e-3
let roff2 = real(v(xc2.bit4) / i(vbotc2)) * 1e-9
let roff1 = real(v(xc1.bit4) / i(vbotc1)) * 1e-9
echo "c2_roff_bit4_gohm = $&roff2"
echo "c1_roff_bit4_gohm = $&roff1"
alter iprobec2 acmag = 0
alter iprobec1 acmag = 0
alter vtop acmag = 1

* R_on C per bit: the on bit adds Y = jwC/(1 + jw R_on C) against code 0
ac lin 1 10e6 10e6
let re2 = real(i(vbotc2))
let im2 = imag(i(vbotc2))
let re1 = real(i(vbotc1))
let im1 = imag(i(vbotc1))
set re2v = $&re2
set im2v = $&im2
set re1v = $&re1
set im1v = $&im1
foreach k 0 1 2 3 4
  alter vcode{$k} dc = $vddv
  ac lin 1 10e6 10e6
  let tau2 = (real(i(vbotc2)) - $re2v) / (imag(i(vbotc2)) - $im2v) / (2 * pi * 10e6) * 1e9
  let tau1 = (real(i(vbotc1)) - $re1v) / (imag(i(vbotc1)) - $im1v) / (2 * pi * 10e6) * 1e9
  echo "c2_ronc_bit{$k}_ns = $&tau2"
  echo "c1_ronc_bit{$k}_ns = $&tau1"
  echo "c2_ronc_ns = $&tau2"
  echo "c1_ronc_ns = $&tau1"
  alter vcode{$k} dc = 0
end
.endc
.end
