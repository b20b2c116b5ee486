* written by tools/layout_loads.py from the merged extraction of biquad3
* (layout/biquad3.tcl); the schematic sections carry these in the benches

.param c1_unit_excess = 5.24f
.param c2_unit_excess = 1.48f
.param c1_unit_substrate = 11.78f
.param vground_wiring = 419.66f
.param output_wiring = 837.34f
.param amplifier_output_wiring = 159.95f

.subckt ota_wiring cmo cmr cms cza czb dna dnb dpa dpb e1 ed g6a g6b gpa gpb nb6a nb6b nba nbb o1a o1b om pb sbb se sea seb sn sp ssr sxa sxb vbp vcn vcp vnx vpv vpx vst vtap
c0 cmo 0 284.39f
c1 cmr 0 36.32f
c2 cms 0 68.36f
c3 cza 0 23.79f
c4 czb 0 23.67f
c5 dna 0 139.75f
c6 dnb 0 139.49f
c7 dpa 0 282.17f
c8 dpb 0 285.20f
c9 e1 0 102.00f
c10 ed 0 18.76f
c11 g6a 0 75.74f
c12 g6b 0 74.81f
c13 gpa 0 212.96f
c14 gpb 0 214.19f
c15 nb6a 0 54.05f
c16 nb6b 0 57.42f
c17 nba 0 25.43f
c18 nbb 0 33.78f
c19 o1a 0 369.32f
c20 o1b 0 362.12f
c21 om 0 100.35f
c22 pb 0 31.31f
c23 sbb 0 18.26f
c24 se 0 40.09f
c25 sea 0 42.91f
c26 seb 0 40.73f
c27 sn 0 338.53f
c28 sp 0 1113.51f
c29 ssr 0 16.60f
c30 sxa 0 49.38f
c31 sxb 0 49.71f
c32 vbp 0 107.74f
c33 vcn 0 86.49f
c34 vcp 0 156.51f
c35 vnx 0 19.38f
c36 vpv 0 24.93f
c37 vpx 0 41.37f
c38 vst 0 93.53f
c39 vtap 0 146.37f
.ends ota_wiring
