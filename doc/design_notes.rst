Design notes
============

Each failure met while building the channel, with its cause and the fix
that went in. Figures name the bench and corner that showed them; all but
those of the drawn section are schematic simulations.

Capacitor bank
--------------

Bank switch open at ss_cold
   An nfet_01v8_lvt switch with its body at ground gave 109 kohm um of
   R_on times width with both terminals at vcm (``bank`` bench, ss_cold),
   so the bits went open. The switch is now a native nfet_03v3_nvt
   (2.1 kohm um there), which needs neither deep n-well nor a p-well diode.
   An lvt in an isolated p-well gave 12.6 kohm um and was not taken.

Two-finger native switches
   Drawing each native switch as two fingers raised R_on per um by about
   15%, and the C2 bank reached 0.102 ns at ss_hot with ``wsw`` at 5. The
   switch width per unit is now 6 um in C2 banks and 2.5 um in C1 banks.

OTA
---

Latch with a fixed PMOS tail
   With part of the PMOS tail fixed, low outputs pulled the inputs low and
   starved the NMOS tail, so the amplifier latched. The whole PMOS tail is
   now under common-mode control.

Common-mode relaxation
   The input common mode followed the output common mode through the
   network, the tails' finite output resistance and the coupled PMOS gates,
   closing a positive common-mode path outside the amplifier. An inner
   replica loop (MP5R, MNR, MNRM, MPD) now holds the first-stage common mode,
   and the error amplifier has its own dominant pole.

Error amplifier offset
   The five-transistor error amplifier's output sat at a different level
   from the tail mirror. A pfet transconductor (MPG) at the mirror's current
   density now drives the tail mirror.

Zero did not track the pole
   With a plain bias and a res_high_po Rz the zero-to-pole ratio spread from
   0.65 to 1.77 over the corners. A constant-gm bias for the second stage
   (gm2 inverse to RBT, a res_high_po) holds it within 0.93 to 1.22
   (``ota`` bench). A triode-MOS Rz did not fit the headroom at 1.62 V.

Output mirror error
   At L = 0.15 the MN6 mirror was 50% off through DIBL, so its L is 0.25.

Cascode levels
   Replica-generated cascode biases drifted across the corners and were
   replaced by diode plus I R level shifts (RCN, RCP, RV). At ss_cold a
   regular-Vt PMOS cascode would need its gate below ground, so it is lvt.

Output stage class A at DC
   With MN6 only AC-coupled the output could not swing at DC and the DC
   gain was low. The MPX pair into the MND6 diodes adds a DC path.

Input pairs too wide
   Input pairs of 2000 and 1000 um put the cascode-node poles low and cost
   phase margin. They are 195 and 340 um.

Common-mode margin in the channel
   Measured in the channel with the loop probes at the OTA outputs, the
   common-mode loop of biquads 2 and 3 had only 14 to 33 degrees of margin
   (crossover near 20 MHz, ``stability`` bench, tt), and at tt and 1.62 V the
   common mode of every biquad ran away from a correct operating point
   within 2 us of a transient. The error amplifier's pole capacitor CE went
   from 4 to 16 pF, which gives 63 to 106 degrees at every corner.

Common-mode oscillation through vcm
   After the supply ramp the common mode of every biquad swung rail to rail
   at 3 to 8 MHz and never settled (``startup`` bench, every corner), and
   the cold corners oscillated in the HD3 run. Outside the input pairs'
   range the first stage turned an input common-mode step into an output
   step of the same sign: at low inputs the nfet pair turned off and o1 lost
   its pull-down, and at high inputs the coupled pfet gates took MP4 out of
   its 0.24 V of headroom. Biquad1's input current then moved the vcm port,
   which feeds biquad1's input common mode, and closed the loop. Steering
   pairs now carry each tail into the cascodes when its pair leaves its
   range (MNSA/B, MPSA/B), and the pfet tail has 0.32 V of headroom. A
   steering level taken from vcm went weak while vcm sagged, so its level
   (vst) is self-referenced.

Third harmonic from the replicas
   The square-law replicas of the output pfets turned the differential swing
   at o1 into a common mode at twice the frequency, which the inner loop fed
   back and the output stage mixed into the third harmonic: -45.3 dBc at tt
   and 1.62 V (``hd3`` bench). The replicas now sit on the mean of o1a and
   o1b (400 kohm with 0.2 pF across each), and the output stage idles at
   0.67 mA for biquad2's 250 ohm per side: -65.0 dBc at tt. Without the
   0.2 pF the averaging node put a pole inside the replica loop and the
   channel oscillated from a 10 mV kick, which the OTA bench's common-mode
   reading, taken on the outer loop alone, did not show.

Common-mode actuator on the output stage
   Driving the MN6 bias from the error amplifier, in place of the tail,
   crossed the common-mode loop over near 12 MHz, above the coupling and
   output poles, and the channel oscillated. It was dropped.

Sense taken ahead of the loop probes
   With the sense resistors on the OTA's own output pins, the stability
   bench's probes at the outputs did not break the common-mode loop, which
   ran entirely inside the OTA. The OTA now takes its output common mode
   from its own pins senp and senn, tied beyond the probes in each biquad.

Common-mode crossover moved by mismatch
   The common-mode loop gain of biquads 2 and 3 lay near 0 dB from 2 to
   10 MHz, so mismatch moved the crossover between 1.9 and 10.9 MHz and five
   of six samples at ss_cold fell under 45 degrees. Two paths share the loop:
   the error amplifier through the tail, and the network's own positive path
   (output common mode through C2 and R2 to the inputs, and through the tails'
   output resistance to o1), which the replica loop holds to about -7 dB in
   the MHz range. The error amplifier's transconductance is now lowered by
   10 kohm of source degeneration on a 6 uA tail, so the loop crosses once
   near 1 to 2 MHz with 94 to 114 degrees at ss_cold (``stability``
   bench) and 102 degrees or more in six mismatch samples there
   (``stability_cm_mismatch``).

Degeneration too strong for HD3
   With 60 kohm on a 4 uA tail the loop crossed near 0.4 MHz and every sample
   held, but the second harmonic at 2 MHz met the network's positive path
   unopposed and HD3 at ss_cold and 1.62 V fell from -61.9 to -48.5 dBc
   (``hd3`` bench). 45 kohm on the 10 uA tail also left the tail nfet in
   triode at ss_cold (its drain 59 mV above ground). 10 kohm on 6 uA gives
   -57.3 dBc there.

Isolating the direct pull-ups did not help
   A 100 kohm resistor between cmo and the gates of MPJA and MPJB, meant to
   take their 2.2 pF off the replica loop, gave a resonance near 6 MHz and a
   second crossover with 5 to 11 degrees at ss_cold. It was not kept.
   Doubling the diode MPD with MNRM and MPG moved the common-mode response by
   less than 1 dB.

Cascode headroom at the fast and hot corner
   The pfet cascodes had 19 mV to saturation at ff_hot, because the output
   pfet's source-gate voltage, which sets o1, falls to 0.83 V there while the
   stack above o1 (tail, pair and cascode) needs about 0.75 V. The cascodes
   were doubled in width (MPCA 480 um, MNCA 188 um), the tail's headroom was
   lowered from 0.32 to 0.27 V (RVA 7.5 kohm), the level shifts were
   rebalanced (RCP 9.75 kohm, RCN 10.8 kohm) and the output pfets went to
   300 um, which raises o1 at ss_cold. Every signal-path device now has at
   least 105 mV at the five corners (``ota`` bench, ``ota_saturation``).

Level shifts against the resistor corner
   The cascode and tail levels are a 20 uA copy of the bench current times a
   res_high_po, so they move by +14 and -15% with the resistor corner, about
   40 to 65 mV, while the bench current does not. At the crossed corners
   where the passives go against the transistors the margin falls to 8 mV
   (pfet cascode, ff with res and cap high, 1.62 V, 85 C) and 66 mV (nfet
   pair, ss with res and cap low, -40 C). Widening the pfet cascode again
   (960 um) moved its own replica level and gained nothing (``make
   crossings`` and the runs recorded in ``doc/crossings.txt``). A level that
   holds over the resistor corner needs a bias current referred to a
   res_high_po, which the bias cell does not have; the misses are listed in
   ``signoff/pending``.

Zero left below the pole in biquads 1 and 2
   With the Miller resistor set for biquad3's load, the zero sat at 0.48 to
   0.54 of the output pole with biquad1's and biquad2's lighter loads. The
   Miller resistor's length is now a parameter of the amplifier set in each
   biquad (0.60, 0.51 and 1.34 um), which gave 0.89 to 1.07 in all three
   sections at the five corners (``ota`` bench, each section's own load at
   the trimmed code).

Zero above the pole after the om capacitor
   CAA and CAB load the first stage's outputs for the differential signal
   too (om is a common-mode node), and with the larger Miller capacitors the
   output pole fell to 420 to 750 MHz at tt; the zero-to-pole ratio rose to
   1.22, 1.56 and 1.49 in biquads 1 to 3 and to 1.64 at ff_hot (sign-off run
   of 75ba008). The Miller resistors went to 0.77, 0.90 and 2.09 um, which
   gave 0.94 to 1.10 at the five corners (``ota`` bench, one run a corner,
   biquad3 extracted). At the crossed corners biquad1's ratio then spanned
   0.725 (ss, passives high, 1.98 V, -40 C) to 1.423 (ff, passives low,
   1.62 V, 85 C), a span of 1.96 against the window's 2.0, so its resistor
   went to 0.785 um to centre it: 0.716 to 1.398 at the crossings and 0.94
   to 1.10 at the five corners (``ota`` bench runs of the crossings and of
   the corners). The wider steering pairs (second common-mode state, below)
   took it to 1.405 at ff with the passives low, and the resistor went to
   0.80 um: 0.712 to 1.383 at the crossings (``ota`` bench, on 490497e).

Loop gain at 3 MHz
   Biquad3's loop gain at 3 MHz stays 13 to 19 dB against the project's 20 dB
   row for HD3 (``stability`` bench). Halving the Miller capacitor
   (2.5 to 1.5 pF) added 3.9 dB but left 43 degrees of margin at ss_hot.
   Two amplifiers in parallel in biquad3, each with half the Miller
   capacitor, added 1.4 dB. With the first attempt (the Miller-compensated
   amplifier itself), these are the three attempts behind the row's listing.
   HD3 meets -50 dBc at every corner without it.

Sense resistors below twenty times R2
   Biquad1's feedback resistor rose to 3.46 kohm when its C1 went to an even
   LSB, which left the 60 kohm sense resistors at 17 times R2. They are now
   72 kohm.

Second common-mode state at 1.62 V
   At 1.62 V the channel had a second state beside its operating point, a
   rail-to-rail common-mode oscillation near 2.9 MHz. Supply ramps of 100 ns
   and 1 us reached it at ff_cold, the same ramps on one of six mismatch
   samples at tt, and a full-scale 1 MHz tone on samples at -40 C, where one
   sample at each of tt and ss_cold stayed in it after the tone (``ramps``
   and ``recovery`` benches, biquad3 extracted, run of 8df0b0e). The output
   common mode returns to the amplifier's inputs through C2 and R2, and the
   coupled pfet gates follow it. With the gates pulled up, sp rose to within
   a few tens of mV of vdd, MP4 left saturation and the first stage lost
   pull-up current, which the replica loop replaced only in part through
   MPJA and MPJB, so o1 fell and the outputs rose further. The pfet steering
   pair that should carry the tail past its pair was a quarter of MP3's
   width, and its level vtap rose with the gate current through RBA and RBB.
   With e1 and the pfet gates held at their operating levels and one common
   mode applied to inputs and outputs, as C2 couples them at high frequency,
   the amplifier's common-mode current fell with a rising common mode over
   part of the range, so it had a second stable level near 1.45 V (a one-off
   DC sweep of the amplifier alone on the schematic, ff_cold at 1.62 V). The
   ``cmcurve`` bench, which takes that current's least slope, read -2.17 to
   -0.83 mS on that amplifier at tt, ss_cold and ff_cold at 1.62 and 1.98 V
   (schematic). MPSA and MPSB are now as wide as MP3, MNSA and MNSB as wide
   as MN1, and vtap and vbp come from an 80 uA leg (MPV, MNP2, RVA and RVB
   scaled by four). The least slope is now 0.42 to 0.92 mS at the five
   corners at 1.62 and 1.98 V, and the ramps and recovery benches find no
   second state (sign-off run of ea22c28). The pfet steering pair now
   carries part of the tail at the operating point, and the amplifier's
   unity-gain frequency with biquad3's load fell from 512 to 493 MHz at tt
   and from 412 to 389 MHz at ss_hot (``ota`` bench, same run). Because that
   share also sets sp, the margin to saturation of biquad2's pfet cascode at
   the crossing of fast transistors with the passives high, 1.62 V and 85 C,
   a listed miss, fell from 7.8 to 4.2 mV (``make crossings`` on 490497e).

Bias cell
---------

Mirror in strong inversion
   With nfet 4/2 and pfet 4/2 mirrors, MN1 went into triode at ss_cold and
   ib fell to 18.5 uA. The mirrors are now 5 uA units of nfet 5/4 and
   pfet 20/4.

lvt pfet mirror
   An lvt pfet for the ib mirror put its diode 0.7 V from the nfet diode at
   ff and gave 7% more ib. The mirror is pfet_01v8 with L = 4.

Dead band of the vcm buffer
   After the mirrors were resized the extra pull-down on the nfet output's
   gate fell to 0.2 uA, below the mirror errors. The gate floated to 0.69 V
   and both output devices conducted (2.1 mA at ff_hot). The pull-down is
   now sized for 1.5 uA (W 1.5, L 4).

Buffer phase margin
   Lengthening the gate mirrors to L = 4 for offset put their poles near
   20 MHz, and the phase margin with no load and 20 pF fell to 30 degrees at
   ff_hot. The Miller capacitors went from 1.8 to 3.5 pF and their series
   resistors to 6.7 kohm, for 66 degrees at worst.

vcm port soft at MHz
   The buffer's output impedance rose like an inductor above 20 kHz
   (230 ohm at 1.6 MHz, tt), and the channel's input network loads the port.
   A 98 pF MIM now decouples vcm. With it the buffer's output device had too
   little gm at no load and the margin fell to 37.5 degrees at ff_hot. The
   bleed went from 100 to 300 uA and the Miller resistors to 9.75 kohm, for
   63 to 78 degrees at every corner (``bias`` bench). A 500 uA bleed starved
   the nfet output with 1.4 kohm to vdd and was not taken.

Channel sections
----------------

Q pre-distortion against the MFB bound
   The OTA and the C1 switches lowered biquad3's Q by 7.6% at tt. Pre-
   distorting for it took the design Q of biquad3 to within 0.2% of the
   multiple-feedback bound C1/C2 = 4 Q^2 (1 + G), where the resistors move
   fast with any error. The C1 switches went from 2.5 to 6 um per unit (R_on C
   from 0.9 to 0.37 ns at tt) and biquad3's C1 LSB from 27 to 30 units, which
   leaves 17% of margin after pre-distortion.

Lopsided C1 banks
   Every C1 bank had all its bottom plates on one A node and every switch on
   the other, which put about 9 pF of bottom-plate capacitance on biquad3's
   ap alone. Each C1 is now two half banks of opposite orientation, which
   needs an even LSB: biquad1 went from 5 to 4 units and biquad2 from 7 to 6
   (C1/C2 at 1.20 and 1.15 times the multiple-feedback bound).

Drawn biquad3
-------------

Bit nets coupled to the switched plate
   In the extraction, the bit nets of every bank (the switched units' top
   plates with their straps, buses and trunks) coupled to the plate that
   their switches connect to and to the other bits, 120 fF per C2 bank and
   2.2 pF per C1 half. With a bit off, that coupling sits in series with the
   bit's units across the bank, so the drawn section's pole frequency read
   1.2% below its schematic's (``sections`` bench, tt). A vss line now runs
   in every row gap between the bit strap and the next row's fixed strap,
   vss lines separate the buses and the trunks, the C2 bit buses run on
   metal2 under a vss plane, and li and metal1 tied to the gate strap cover
   every gate of the native switches. The coupling fell to 12 fF per C2 bank
   and 0.2 pF per C1 half, and the shift to -0.20% at tt, -0.25% at ss_hot
   and -0.15% at ff_cold (``sections`` bench, one run a corner). With the
   amplifier changes that followed it is -0.09 to -0.32% over the five
   corners (sign-off runs of ca3c0ac and ea22c28). Most of what remains
   comes from the amplifier's inner wiring, which the schematic sections
   carry as capacitance to ground.

Wiring on the common-mode actuator node
   With the section drawn, about 80 fF of wiring on the amplifier's om node
   (the first stage's output common mode, sensed by RAA and RAB, which drives
   the output-stage replica of the common-mode loop) gave that loop a
   resonance between 6 and 10 MHz; the extracted channel's common-mode margin
   fell to 9 degrees and start-up latched at ss_cold (``stability`` and
   ``startup`` benches, CI run of 22e53fe). CAA and CAB, 1 pF each from o1a
   and o1b to om, now set that node's pole well above the wiring; the margin
   at ss_cold came back above 75 degrees and the start-up error to about 2 mV.

Output wiring against the differential margin
   The outputs and virtual grounds carry about 0.8 pF and 0.35 pF of wiring
   in the drawn section. With one Miller capacitor for all three sections,
   biquad1 and biquad2 fell to 37 degrees of differential margin at ff_cold
   (``stability`` bench, CI run of 22e53fe). The Miller capacitor is now a
   parameter of the amplifier set in each section (4.5, 3.5 and 3.0 pF),
   with the Miller resistor retuned for the zero; the differential margin
   is now 54.8 degrees worst, at ss_cold (sign-off run of ea22c28).

Larger capacitors in the amplifier's floor plan
   A 1 pF CAA drawn square widened the first band past the amplifier's
   riser lanes, and the 3 pF Miller capacitor widened the side column by
   3.3 um a side. CAA and CAB are drawn 11 by 44 um, which fits the band's
   height; the amplifier is 3.3 um wider a side, and the flank risers of
   the section now keep their clearance from its edge instead of from fixed
   offsets. LVS then found CSB's bottom plate open: it had reached the
   sense node only by overlapping the riser that the wider floor plan
   moved, and now has its own drop on the comb.

A failed layout run left the old GDS
   Magic exits with status 0 after an error in its script, so a layout
   script that stopped at its own spacing check left the previous GDS in
   place and make went on to extract it. The Makefile removes the GDS and
   the extraction before each run and fails when a run ends without writing
   them.

Input pair dummies on signal nets
   The input pairs' end dummies shared the pairs' diffusion with every
   terminal on sn or on dpa and dpb. Magic gave one dummy of each group the
   whole node's source and drain area, and the merged extraction multiplied
   it by the group's size, which put several pF of junction on sn and about
   2 pF on dpa and dpb. Each group is now a device of its own, one poly
   pitch out from the pair, with every terminal on vss (nfet) or sp (pfet).
   Magic still gives each group its supply node's whole area, a junction
   with no voltage across it.

Wider steering parts against fixed lanes
   Spreading the wider steering pairs and the vbp diode along their rows
   moved the riser lanes beside them into fixed spines (nb6a met the o1a
   spine), and a wider p2 row would have pushed the gpa and gpb lanes into
   CMA. The added fingers are stacked as further parts of 17 (MPSA), 10
   (MNSA) and 4 (MPV) fingers, which makes the amplifier 31.6 um taller and
   2.1 um wider a side, and MPCR moved under the MPCA block. LVS then found
   vpx open, because its trunk still ended where MPCR had been; it now
   reaches the moved device.

Testbenches
-----------

Ramped sources start powered
   ngspice takes a source's DC value, not its transient value at time zero,
   for the operating point ahead of a transient, so a supply with both a DC
   value and a ramp starts the channel already powered. The start-up bench
   gives its supply and bench current no DC value, and the code bus follows
   the supply through a driver instead of carrying DC values of its own.

Measures in pipe mode
   In ngspice's pipe mode, which the trim tester uses, ``meas`` refuses
   spaces around ``=`` (``at = 1k``) that batch mode accepts. The benches
   write ``at=1k``.

Crossover of a high-Q section
   Biquad3's loop gain dips near its own f0, so the first downward crossing
   of 0 dB can lie at a few MHz. The stability bench takes the last crossing.

Bench measures read as figures
   ngspice prints each ``meas`` result as ``name = value``, which signoff
   reads as a figure. Block benches send those lines to ``/dev/null`` or give
   them names that no row uses.

Stale loads in the OTA bench
   The OTA bench carried copies of biquad3's first-cut resistors and C1
   (about 10% light) after the section values had moved. It now builds each
   fixture from the biquad netlists' own networks at the trimmed code, and
   ``tests/test_sections.py`` holds the netlists to ``design/sections.py``.

Slow operating point with the fixtures
   With two fixture amplifiers per section and their networks, every
   operating point of the OTA bench needed dynamic gmin stepping of about
   660 iterations, 14 s each at tt. One fixture per section, driven in turn
   at its inputs, at o1 and at its outputs, halves that.
