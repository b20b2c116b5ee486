azulowpass datasheet
====================

azulowpass is a fully differential sixth-order Chebyshev low-pass with
0.5 dB design ripple and 18 dB of gain for the I path of a CMMB tuner. Its
-3 dB edge, taken against the DC gain, is trimmed to 3.8 MHz once at 27 C and
1.8 V. Figures measured on the channel are in the results table of the
README, each with the run that made it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - inp, inn
     - in
     - differential input; the common mode must be taken from vcm
   * - outp, outn
     - out
     - differential output, in phase with the input, for 2 pF per side
   * - code0 to code4
     - in
     - trim code (code0 is the LSB), 1.8 V static logic shared by every bank
   * - ibias
     - in
     - 20 uA into a diode-connected nfet
   * - vcm
     - out
     - common-mode reference, 0.55 vdd, buffered and decoupled (98 pF); it
       sources and sinks 1 mA within 30 mV
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

Operation
---------

The channel is three multiple-feedback biquads in cascade: biquad1
(f0 1.44 MHz, Q 0.684, gain 8), biquad2 (f0 2.79 MHz, Q 1.81, gain 1) and
biquad3 (f0 3.67 MHz, Q 6.51, gain 1). All the gain sits in biquad1, so no
inner node swings more than the 1.0 Vppd output at 1 MHz. Each section's
capacitors are C(code) = (nfix + code nl) units, built from a 7.2 um unit for
every C2 and a 20 um unit for every C1, so a shift of the capacitor corner is
common to all sections and the trim removes it. The section values are
pre-distorted for the OTA as simulated at tt (``design/sections.py``).

The mixer must take its input common mode from vcm. The OTAs hold their
output common mode to vcm, so no DC current flows in the input network once
the channel is running.

After a supply ramp to 1.62 V of 100 ns to 100 us, or of 10 us to 1.62,
1.8 or 1.98 V, every section's output common mode lies within 50 mV
of vcm 10 us after the ramp ends, and it returns there after a full-scale
tone; the results table of the README gives the corners, samples and runs.

Trim procedure
--------------

The trim runs at 27 C and 1.8 V with the channel's input driven
differentially:

#. For a code N, the gain of v(outp) - v(outn) is measured at 1 kHz (the DC
   gain) and at 3.8 MHz. The attenuation a(N) is their difference in dB; it
   falls as N rises (more capacitance, lower edge).
#. A binary search over 0 to 31 in five steps finds the two adjacent codes
   whose attenuations lie either side of -3 dB.
#. Of the two, the code whose attenuation is nearer -3 dB is kept and
   written to the code pins. A bare binary search would end next to the
   crossing rather than on the nearer code, which costs up to one step.
#. The trim fails if the kept code is 0 or 31, because the edge may then lie
   outside the bank's range.

``tester/trim.py`` is the production tester; ``tester/README.rst`` gives its
use and exit codes. A step moves the edge by about 2.3% (3% near code 4). In
the sign-off run of ea22c28 (biquad3 extracted, biquad1 and biquad2 on the
schematic) the trim kept code 12 at tt, 3 at the ss corners and 26 at the ff
corners.

Code table
----------

-3 dB edge against code at tt, 27 C and 1.8 V (curves bench, biquad3
extracted, biquad1 and biquad2 on the schematic):

.. include:: code_table.rst

.. image:: codes.png

Response
--------

.. image:: response.png

The response at code 12, the trimmed code, at tt (curves bench, biquad3
extracted), with the blocker frequency (5.25 MHz) and the edge (3.8 MHz)
marked. The code table and both plots are written by ``make plots``.

Layout
------

.. image:: layout.png

biquad3 drawn in Magic (``layout/biquad3.tcl``): 1894.8 by 822.8 um
(1.559 mm^2), the two C1 half banks either side of the amplifier, the C2
banks and the resistor row below it. DRC is clean and LVS matches (sign-off
run of ea22c28); every channel figure is taken on its extraction. The
picture is written by ``make layout-png``.
