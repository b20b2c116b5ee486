azulowpass loop stability of each biquad, at the trimmed code and at codes 0 and 31
.include spice/biquad1.spice
.include spice/biquad2.spice
.include spice/biquad3.spice
.include benches/channel.inc
.include benches/wires.inc
.param code=13

* the bench's own top in place of spice/azulowpass.spice: the product's top
* with a 0 V probe between each amplifier's outputs and its network's outputs,
* and the same instance and net names, so that the wiring estimates land alike
.subckt azulowpass inp inn outp outn code0 code1 code2 code3 code4 ibias vcm vdd vss
xbias ibias ib1 ib2 ib3 vcm vdd vss bias
xbiquad1 inp inn s1p s1n o1p o1n code0 code1 code2 code3 code4 vcm ib1 vdd vss biquad1
xbiquad2 s1p s1n s2p s2n o2p o2n code0 code1 code2 code3 code4 vcm ib2 vdd vss biquad2
xbiquad3 s2p s2n outn outp o3p o3n code0 code1 code2 code3 code4 vcm ib3 vdd vss biquad3
vloop1p o1p s1p dc 0
vloop1n o1n s1n dc 0
vloop2p o2p s2p dc 0
vloop2n o2n s2n dc 0
vloop3p o3p outn dc 0
vloop3n o3n outp dc 0
.ends azulowpass

vsupply vdd 0 dc {vdd}
ibench vdd ibias dc 20u
* the trim reads its response from this source, which is off for the loops
vsigp srcp vcm dc 0 ac 0.5
vsign srcn vcm dc 0 ac 0.5 180

* current injection at each network's outputs, beyond its probe; biquad3 is
* taken crossed at the top level
iinj1p 0 xdut.s1p dc 0 ac 0
iinj1n 0 xdut.s1n dc 0 ac 0
iinj2p 0 xdut.s2p dc 0 ac 0
iinj2n 0 xdut.s2n dc 0 ac 0
iinj3p 0 outn dc 0 ac 0
iinj3n 0 outp dc 0 ac 0

.control
* Middlebrook's double injection at the loop probe of each OTA output:
* a voltage run gives Tv, a current run Ti, and T = (Tv Ti - 1)/(Tv + Ti + 2).
* The differential loop is driven in antiphase, the common-mode loop in phase.
* The first pass keeps the code that the trim held (-1 stands for it).
foreach code -1 0 31
  if $code >= 0
    alterparam code = $code
    reset
  end
  alter @vsigp[acmag] = 0
  alter @vsign[acmag] = 0
  foreach section 1 2 3
    if $section = 1
      set yp = xdut.s1p
      set yn = xdut.s1n
    end
    if $section = 2
      set yp = xdut.s2p
      set yn = xdut.s2n
    end
    if $section = 3
      set yp = outn
      set yn = outp
    end
    set xp = xdut.o{$section}p
    set xn = xdut.o{$section}n
    set probep = v.xdut.vloop{$section}p
    set proben = v.xdut.vloop{$section}n
    foreach phase 180 0
      if $phase = 180
        set mode = dm
      else
        set mode = cm
      end
      destroy all

      alter @{$probep}[acmag] = 0.5
      alter @{$proben}[acmag] = 0.5
      alter @{$proben}[acphase] = $phase
      ac dec 20 1k 10g
      alter @{$probep}[acmag] = 0
      alter @{$proben}[acmag] = 0
      alter @iinj{$section}p[acmag] = 0.5
      alter @iinj{$section}n[acmag] = 0.5
      alter @iinj{$section}n[acphase] = $phase
      ac dec 20 1k 10g
      alter @iinj{$section}p[acmag] = 0
      alter @iinj{$section}n[acmag] = 0

      if $phase = 180
        let vx = ac1.v($xp) - ac1.v($xn)
        let vy = ac1.v($yp) - ac1.v($yn)
        let ix = -(i($probep) - i($proben))
        let iy = 1 + i($probep) - i($proben)
      else
        let vx = ac1.v($xp) + ac1.v($xn)
        let vy = ac1.v($yp) + ac1.v($yn)
        let ix = -(i($probep) + i($proben))
        let iy = 1 + i($probep) + i($proben)
      end
      let tv = -vx / vy
      let ti = ix / iy
      let loop = (tv * ti - 1) / (tv + ti + 2)
      let loop_mag = mag(loop)
      let loop_phase = cph(loop) * 180 / pi
      meas ac crossover when loop_mag=1 fall=last
      meas ac phase_at find loop_phase at=crossover
      meas ac loop_dc find loop_mag at=1k
      meas ac loop_3m find loop_mag at=3meg
      let margin = 180 + phase_at
      let loop_dc_db = 20 * log10(loop_dc)
      let loop_3m_db = 20 * log10(loop_3m)
      let crossover_mhz = crossover / 1e6
      echo "{$mode}_margin_deg = $&margin"
      echo "{$mode}_loop_dc_db = $&loop_dc_db"
      if $section = 3
        if $code < 0
          echo "{$mode}_loop_3mhz_db = $&loop_3m_db"
        end
      end
      echo "note: biquad$section code $code ($mode) loop gain $&loop_dc_db dB at 1 kHz, $&loop_3m_db dB at 3 MHz, crossover $&crossover_mhz MHz"
    end
  end
end
.endc
.end
