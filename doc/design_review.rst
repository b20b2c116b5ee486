Design review
=============

The architecture was reviewed before design work by reading and
calculation, a second set of cases was found by reading it against the
specification, and the first landing of the channel and the plan of the
drawn biquad3 were reviewed by reading the netlists and by short
simulations. Every fault that held is listed here with the fix that went into
the design and the test or run that covers it. A fault that is not fixed
names the row of ``signoff/pending`` that holds it open. The channel has no
logic (the trim code is a static pin bus), so no logic bench, flow or logic
fault applies.

Review of the architecture
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 28 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - fatal
     - Noise. R3 and the OTA's input noise see each section's noise gain, which
       peaks with Q (about 120 at 3.7 MHz in biquad3). At the first draft's
       impedances (4 to 24 kohm) the three R3 pairs alone gave 200 uVrms at tt
       against 100 uVrms.
     - Impedance level lowered (R 330 ohm to 3.5 kohm, about 2.3 nF of MIM),
       all the gain in biquad1, PMOS coupling capacitors of 10 pF. The OTA's
       input noise is 17.2 nV/rtHz at 10 kHz at tt (``ota`` bench, sign-off run
       of ea22c28) per side, far above the 1.5 nV/rtHz that was budgeted,
       mostly the coupling networks' kT/C; the channel meets its noise row with
       it (85.2 uVrms at ss_hot, same run).
     - ``noise`` row at every corner (tt and ss_hot included). The noise bench
       prints its largest contributors by device.
   * - R2
     - serious
     - Bank switches at ss_cold and 1.62 V. At vcm an nfet_01v8_lvt with its
       body at ground has Vth near its gate drive and the pfet is off, so the
       bits go open or lossy and the edge, rejection or ripple fail.
     - Native nfet_03v3_nvt switches, R_on C at ss_cold at most 0.1 ns in C2
       banks and 2 ns in C1 banks.
     - ``bank`` block bench (R_on C of every bit, printed at every corner);
       edge, ripple and rejection rows at ss_cold.
   * - R3
     - serious
     - Finite OTA gain and bandwidth shift biquad3's f0 far more than the
       others', and one shared code cannot realign them.
     - Section values pre-distorted for the OTA measured at tt. The OTA reaches
       389 MHz (sign-off run of ea22c28) at ss_hot with biquad3's load, short
       of the 1 GHz that was budgeted, and the response rows hold at every
       corner with it.
     - ``ota`` block bench at every corner (f_t, loaded gain, zero-to-pole
       ratio per section); ``sections`` bench (``biquad3_f0_layout``, biquad3
       extracted over its schematic with the wiring estimate); ripple
       and edge rows at ss_hot.
   * - R4
     - serious
     - The worst stability case is biquad1 (light load, feedback factor near
       0.8), and the common-mode loop has an unplanned pole at the sense node.
     - Both margins checked in every biquad at codes 0 and 31; sense resistors
       shunted by MIM; a dominant pole in the common-mode loop.
     - ``stability_dm`` and ``stability_cm`` rows, all three biquads, codes 0
       and 31, every corner.
   * - R5
     - serious
     - Small MIM units move more at the capacitor corners, so a C2 built from
       small units shifts biquad3's f0 against the others.
     - Every C2 of the channel is built from one 7.2 um unit and every C1 from
       one 20 um unit, so the shift is common and trimmed out.
     - Response rows at ff_cold and ss_cold; ``trim_code`` at every corner.
   * - R6
     - minor
     - A five-step binary search ends next to the crossing, not on the nearer
       code, which costs up to a whole step.
     - The trim tester compares the codes either side of the crossing and keeps
       the nearer.
     - ``tester/test_trim.py`` (crossing 0.8 of a step from a code, both
       orders); edge rows at ss_cold and ss_hot.
   * - R7
     - minor
     - A slow C2 switch puts a pole inside biquad3's loop.
     - C2 bank R_on C at most 0.1 ns.
     - ``stability_dm`` at code 31; ``bank`` block bench.
   * - R8
     - minor
     - With the input common mode at vdd/2 against vcm at 0.55 vdd, biquad1's
       NMOS tail is left with 0.12 to 0.14 V at ss_cold.
     - Every bench takes its input common mode from the vcm port; NMOS tail
       Vdsat at most 0.1 V.
     - The ``function`` bench prints biquad1's tail voltage at every corner.
   * - R9
     - minor
     - CPU time: the start-up bench is the longest run, and at 1 ns steps the
       whole sign-off took about 72 CPU minutes.
     - Start-up at 5 ns steps.
     - Wall and CPU time of the whole CI run, recorded in the README.
   * - R10
     - fatal
     - With its first-stage pole cancelled the OTA is a single transconductance
       into a resistive load, so biquad3's loop gain at 3 MHz would be near -10
       dB and 23 dB at DC, and biquad3 could not realise its f0 or Q.
     - The OTA has a real dominant pole (Miller capacitor across the second
       stage) and the second stage's left-half-plane zero is placed on the
       remaining pole. Biquad3's loop gain at 3 MHz stays below the project's
       20 dB row (10.6 dB at ss_hot to 17.2 dB at ff_cold, sign-off run of
       ea22c28); after three recorded attempts (``doc/attempts/``) the row
       stands out of reach.
     - The project's own ``loop_gain_dc`` and ``loop_gain_3mhz`` rows
       (``stability`` bench); ``loop_gain_3mhz`` is in ``signoff/pending``.
   * - R11
     - serious
     - vcm feeds the input common mode through the mixer, so at power-up with
       biquad1's outputs at 0 V an unbuffered divider collapses and holds the
       channel off, while a bench with an ideal copy of vcm passes.
     - vcm is buffered by a transistor amplifier that sources and sinks 1 mA
       and is decoupled by 98 pF; every bench takes its input common mode from
       the port itself. Steering pairs let each OTA tail keep control outside
       its input range.
     - ``startup`` row; the project's own ``vcm_source`` and ``vcm_sink`` rows
       (``bias`` bench); ``function`` at every corner.
   * - R12
     - serious
     - No configuration held biquad3's layout to DRC, LVS and extraction, so a
       layout fault, or a build that quietly uses the schematic, passed every
       row.
     - ``signoff/biquad3.toml`` of kind analog (DRC, LVS, its own stability
       row), and every channel bench simulates biquad3's merged extraction
       through its layout key in ``signoff/azulowpass.toml``.
     - ``signoff run signoff/biquad3.toml``; the layout fault (the via2 from
       each C2 unit strap to its bit bus left out), caught there by LVS. The
       channel's run cannot take it: signoff refuses to simulate an extraction
       that does not match its schematic.

Review of the first landing and of the drawn core
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 28 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R13
     - serious
     - 0 V loop probes and ideal wire capacitors sat inside the IP's
       subcircuits, which a drawn block's LVS refuses, and with biquad3
       extracted the stability bench could no longer open its loops.
     - No ideal element in any subcircuit. Each biquad brings its amplifier
       outputs (otap, otan) and its network outputs (outp, outn) out as a port
       pair that the top joins by net; the stability bench builds its own top
       with its probes between the pairs. Wire estimates are bench includes
       (``benches/wires.inc``, ``benches/layout_loads.inc``).
     - ``stability_dm``, ``stability_cm`` and ``loop_gain_dc`` on the channel
       with the extracted biquad3; biquad3's LVS.
   * - R14
     - serious
     - The planted circuit fault crossed code bits in biquad3, which the
       channel no longer simulates from its netlist once biquad3 is drawn.
     - The circuit fault crosses code1 and code3 of biquad2's C2 banks (125 to
       107 units at code 13); the layout fault is a patch to the layout script
       that leaves out the via2 from each C2 unit strap to its bit bus.
     - Both ``[[fault]]`` entries, caught in CI (ripple 2.30 dB at tt in the
       channel's run; LVS in biquad3's run; sign-off run of ea22c28).
   * - R15
     - serious
     - With biquad1's load the zero sat at 0.48 to 0.54 of the output pole; the
       row judged biquad3's load only, on a load about 10% stale.
     - The Miller resistor's length is a parameter set in each biquad (0.80,
       0.90 and 2.09 um); the OTA bench builds each fixture from the biquad
       netlists' own networks at the trimmed code, and
       ``tests/test_sections.py`` holds the netlists to ``design/sections.py``.
     - ``ota_zero_pole``, every section at every corner (0.95 to 1.11 in the
       sign-off run of 490497e; 0.71 to 1.38 at the crossed corners,
       ``make crossings`` on 490497e).
   * - R16
     - moderate
     - Every C1 bank had its bottom plates on one A node and its switch
       junctions on the other.
     - Each C1 is two half banks of opposite orientation (biquad1 and biquad2
       moved to even LSBs of 4 and 6 units).
     - ``tests/test_sections.py``; biquad3's LVS (431 fixed units each way);
       response rows.
   * - R17
     - moderate
     - The pfet cascodes sat 19 mV from triode at ff_hot.
     - Wider cascodes, rebalanced level shifts, a lower tail headroom and a
       wider output pfet give every signal-path device at least 100 mV at the
       five corners. At the crossed corners where the passives go against the
       transistors the level shifts, a fixed bench current times a res_high_po,
       move by about 15% and the margin falls to 4.2 mV (biquad2's pfet
       cascode, ff with the passives high, 1.62 V, 85 C; 7.8 mV before the
       steering pairs of R27) and 69 mV (biquad1's nfet pair, ss with the
       passives low, 1.62 V, -40 C). After three
       recorded attempts (``doc/attempts/``) that miss stands in
       ``signoff/pending``; a level that holds there needs a bias current
       referred to a res_high_po.
     - ``ota_saturation`` (the ``ota`` bench prints the smallest margin and the
       device), every corner; ``make crossings``.
   * - R18
     - moderate
     - A strip contact of one length adds more to a small unit than to a large
       one, so the extraction would move biquad3 against the schematic
       sections.
     - Strips of one plate fraction, no strap over a plate, and the schematic
       sections carry the drawn section's per-unit excess and wiring
       (``benches/layout_loads.inc``, written from the extraction and held
       equal to it by signoff). The first extraction read 1.2% low at tt; with
       vss shields on the bit buses, trunks and row gaps the shift is -0.09 to
       -0.32% over the five corners (sign-off run of ea22c28).
     - ``biquad3_f0_layout`` (biquad3 extracted over its schematic carrying
       the wiring estimate, within 0.5% at every corner); ripple rows.
   * - R19
     - moderate
     - Magic extracts every finger as its own device, which would make the
       transient benches many times slower.
     - The channel takes biquad3 from a merged extraction (``ext2spice merge
       aggressive``, 1,644 fingers merged, 174 transistors left), each bit's
       switch is one wide device, and the layout fault is one that LVS catches.
     - CI wall and CPU time in the README.
   * - R20
     - moderate
     - Crossed corners: biquad1's DC loop gain was 36 dB at ff with the
       passives high, 1.62 V and 85 C.
     - Mended by the cascode and output-stage changes (42.0 dB at ff with the
       passives high, 1.62 V and 85 C, ``make crossings`` on 490497e). In the
       same record every channel row holds at the crossings (gain 17.50 dB
       worst, at ss with the passives low, 1.62 V and -40 C; HD3 -51.8 dBc
       worst); biquad1's Miller resistor centres the zero-to-pole ratio over
       them (0.71 to 1.38). The amplifier's margin to saturation (4.2 mV worst)
       and biquad3's loop gain at 3 MHz (11.1 dB worst) miss there. The
       crossings are run once outside CI (``make crossings``, recorded in
       ``doc/crossings.txt``); the locked corners stay.
     - ``doc/crossings.txt``; its misses, each with three recorded attempts,
       are listed in ``signoff/pending``.
   * - R21
     - minor
     - The start-up bench held code 13 at every corner.
     - Start-up at codes 0 and 31, the ends of every corner's trim.
     - ``startup`` row.
   * - R22
     - serious
     - Common-mode loops under mismatch: five of six samples at ss_cold fell
       under 45 degrees, because the loop gain lay near 0 dB from 2 to 10 MHz.
     - The error amplifier is degenerated (10 kohm, 6 uA tail), so each loop
       crosses once near 1 to 2 MHz; the network's own positive common-mode
       path stays below -5 dB.
     - The project's ``stability_cm_mismatch`` row (six samples at ss_cold,
       58.6 deg worst, sample 2, sign-off run of ea22c28).
   * - R23
     - minor
     - Output offset: biquad1 dominates, about 31 mV 3-sigma differential at
       tt, with no row.
     - Stated with its run; DC-offset correction is later work.
     - The ``response`` bench prints the differential output offset with no
       input; its ten mismatch samples at tt give -10.2 to +26.3 mV, standard
       deviation 11.2 mV (sign-off run of ea22c28).
   * - R24
     - moderate
     - The xschem sheets of ota, bank and bias were labelled netlists written
       by a script (82 devices, 287 labels and no wire in ota.sch), which
       nobody could edit as schematics.
     - The three sheets are drawn as schematics (branches stacked from vdd to
       vss, the signal path left to right, wires where the current flows, each
       device's sizing note beside it) and are the source; the script and the
       ``[[rebuilt]]`` entries of the sheets are gone.
     - The netlists from the sheets pass biquad3's LVS device for device
       (``signoff run signoff/biquad3.toml``) and every channel bench.
   * - R25
     - minor
     - Documents: the review cited a bench that no row ran, several files cited
       a plan the project does not hold, the pending list called the worst
       figure the best, ``make response`` failed with ``PDK_ROOT`` unset, CI
       did not install NumPy, and a wall time named no machine.
     - Figures given in place of the plan; pending rows give the worst figure;
       the Makefile defaults ``PDK_ROOT`` as CI does and the README lists the
       prerequisites ahead of its two commands; CI installs NumPy; the README's
       times name the machine and its load.
     - The ``sections`` bench runs in every sign-off through
       ``biquad3_f0_layout``; ``.ci/run`` on a clean clone.
   * - R26
     - moderate
     - The noise bench's logarithmic sweep ended at 3.548 MHz, so its integral
       left out the band up to 3.8 MHz, where the input-referred density is
       highest; figures read about a quarter low.
     - A linear sweep of 10 kHz steps ending on 3.8 MHz.
     - ``noise`` row at every corner.
   * - R27
     - serious
     - At 1.62 V a rail-to-rail common-mode oscillation was a second state,
       reached by fast and slow supply ramps and by full-scale tones on
       mismatch samples.
     - Steering pairs as wide as the input pairs, their level from an 80 uA
       leg.
     - ``startup_ramps``, ``cm_recovery`` and ``cm_restoring`` rows.
