* biquad1: multiple-feedback low-pass, gain 8, Q 0.684, f0 1.44 MHz
* values from design/sections.py; R1 is short of its design value by the
* mixer's 100 ohm source resistance

* Miller capacitor side (4.5 pF) and resistor length of this section's
* amplifier: the capacitor sets the loop's margin with this section's load and
* wiring (stability bench), the resistor places the zero on the output pole
* (ota bench)
.param biquad1_wm = 47.5
.param biquad1_lz = 0.80

.subckt biquad1 inp inn outp outn otap otan code0 code1 code2 code3 code4 vcm ibias vdd vss
xnetwork inp inn outp outn gp gn code0 code1 code2 code3 code4 vdd vss biquad1_network
* the p-side virtual ground drives the inverting input; the amplifier's
* outputs leave on otap and otan, and it senses the common mode on the network
* side (outp, outn), so that a bench can open both loops between the two pairs
xota gn gp otap otan outp outn vcm ibias vdd vss ota lz={biquad1_lz} wm={biquad1_wm}
.ends biquad1

* resistors and capacitor banks around the amplifier
.subckt biquad1_network inp inn outp outn gp gn code0 code1 code2 code3 code4 vdd vss
* input resistors
xr1p inp ap vss sky130_fd_pr__res_high_po w=5.73 l=4.582
xr1n inn an vss sky130_fd_pr__res_high_po w=5.73 l=4.582

* feedback resistors, gain R2/R1
xr2p outp ap vss sky130_fd_pr__res_high_po w=5.73 l=59.773
xr2n outn an vss sky130_fd_pr__res_high_po w=5.73 l=59.773

* node A to the virtual ground
xr3p ap gp vss sky130_fd_pr__res_high_po w=5.73 l=15.408
xr3n an gn vss sky130_fd_pr__res_high_po w=5.73 l=15.408

* C1 floating between the A nodes as two half banks of opposite orientation,
* so that bottom plates and switch junctions load both A nodes alike
xc1p ap an code0 code1 code2 code3 code4 vdd vss bank wu=20 lu=20 nl=2 nfix=58 wsw=6
xc1n an ap code0 code1 code2 code3 code4 vdd vss bank wu=20 lu=20 nl=2 nfix=58 wsw=6

* C2 from each output (bottom plates) to its virtual ground (top plates)
xc2p outp gp code0 code1 code2 code3 code4 vdd vss bank wu=7.2 lu=7.2 nl=3 nfix=86 wsw=6
xc2n outn gn code0 code1 code2 code3 code4 vdd vss bank wu=7.2 lu=7.2 nl=3 nfix=86 wsw=6
.ends biquad1_network
