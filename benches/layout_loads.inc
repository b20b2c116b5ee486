* written by tools/layout_loads.py from the merged extraction of biquad3
* (layout/biquad3.tcl); the schematic sections carry these in the benches

.param c1_unit_excess = 5.32f
.param c2_unit_excess = 1.53f
.param c1_unit_substrate = 8.98f
.param vground_wiring = 353.12f
.param output_wiring = 821.73f
.param amplifier_output_wiring = 150.56f

.subckt ota_wiring cmo cmr cms cza czb dna dnb dpa dpb e1 ed g6a g6b gpa gpb nb6a nb6b nba nbb o1a o1b om pb sbb se sea seb sn sp ssr sxa sxb vbp vcn vcp vnx vpv vpx vst vtap
c0 cmo 0 281.78f
c1 cmr 0 36.39f
c2 cms 0 64.17f
c3 cza 0 20.11f
c4 czb 0 19.94f
c5 dna 0 115.44f
c6 dnb 0 115.59f
c7 dpa 0 222.30f
c8 dpb 0 224.70f
c9 e1 0 102.18f
c10 ed 0 18.77f
c11 g6a 0 73.35f
c12 g6b 0 72.30f
c13 gpa 0 210.20f
c14 gpb 0 210.64f
c15 nb6a 0 51.65f
c16 nb6b 0 50.16f
c17 nba 0 25.43f
c18 nbb 0 33.77f
c19 o1a 0 360.39f
c20 o1b 0 355.60f
c21 om 0 78.25f
c22 pb 0 31.38f
c23 sbb 0 18.27f
c24 se 0 39.53f
c25 sea 0 41.14f
c26 seb 0 39.07f
c27 sn 0 285.48f
c28 sp 0 718.21f
c29 ssr 0 16.61f
c30 sxa 0 44.43f
c31 sxb 0 44.77f
c32 vbp 0 100.44f
c33 vcn 0 84.37f
c34 vcp 0 151.68f
c35 vnx 0 17.59f
c36 vpv 0 12.36f
c37 vpx 0 35.36f
c38 vst 0 68.05f
c39 vtap 0 73.08f
.ends ota_wiring
