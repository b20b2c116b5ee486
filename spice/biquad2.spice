* biquad2: multiple-feedback low-pass, gain 1, Q 1.81, f0 2.79 MHz
* values from design/sections.py

* Miller capacitor side (3.5 pF) and resistor length of this section's
* amplifier: the capacitor sets the loop's margin with this section's load and
* wiring (stability bench), the resistor places the zero on the output pole
* (ota bench)
.param biquad2_wm = 41.7
.param biquad2_lz = 0.90

.subckt biquad2 inp inn outp outn otap otan code0 code1 code2 code3 code4 vcm ibias vdd vss
xnetwork inp inn outp outn gp gn code0 code1 code2 code3 code4 vdd vss biquad2_network
* the p-side virtual ground drives the inverting input; the amplifier's
* outputs leave on otap and otan, and it senses the common mode on the network
* side (outp, outn), so that a bench can open both loops between the two pairs
xota gn gp otap otan outp outn vcm ibias vdd vss ota lz={biquad2_lz} wm={biquad2_wm}
.ends biquad2

* resistors and capacitor banks around the amplifier
.subckt biquad2_network inp inn outp outn gp gn code0 code1 code2 code3 code4 vdd vss
* input resistors
xr1p inp ap vss sky130_fd_pr__res_high_po w=5.73 l=11.604
xr1n inn an vss sky130_fd_pr__res_high_po w=5.73 l=11.604

* feedback resistors
xr2p outp ap vss sky130_fd_pr__res_high_po w=5.73 l=11.604
xr2n outn an vss sky130_fd_pr__res_high_po w=5.73 l=11.604

* node A to the virtual ground
xr3p ap gp vss sky130_fd_pr__res_high_po w=5.73 l=12.722
xr3n an gn vss sky130_fd_pr__res_high_po w=5.73 l=12.722

* C1 floating between the A nodes as two half banks of opposite orientation,
* so that bottom plates and switch junctions load both A nodes alike
xc1p ap an code0 code1 code2 code3 code4 vdd vss bank wu=20 lu=20 nl=3 nfix=86 wsw=6
xc1n an ap code0 code1 code2 code3 code4 vdd vss bank wu=20 lu=20 nl=3 nfix=86 wsw=6

* C2 from each output (bottom plates) to its virtual ground (top plates)
xc2p outp gp code0 code1 code2 code3 code4 vdd vss bank wu=7.2 lu=7.2 nl=3 nfix=86 wsw=6
xc2n outn gn code0 code1 code2 code3 code4 vdd vss bank wu=7.2 lu=7.2 nl=3 nfix=86 wsw=6
.ends biquad2_network
