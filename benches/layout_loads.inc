* written by tools/layout_loads.py from the merged extraction of biquad3
* (layout/biquad3.tcl); the schematic sections carry these in the benches

.param c1_unit_excess = 5.24f
.param c2_unit_excess = 1.48f
.param c1_unit_substrate = 11.77f
.param vground_wiring = 411.07f
.param output_wiring = 832.31f
.param amplifier_output_wiring = 155.65f

.subckt ota_wiring cmo cmr cms cza czb dna dnb dpa dpb e1 ed g6a g6b gpa gpb nb6a nb6b nba nbb o1a o1b om pb sbb se sea seb sn sp ssr sxa sxb vbp vcn vcp vnx vpv vpx vst vtap
c0 cmo 0 281.71f
c1 cmr 0 36.39f
c2 cms 0 67.21f
c3 cza 0 21.10f
c4 czb 0 20.93f
c5 dna 0 115.53f
c6 dnb 0 115.67f
c7 dpa 0 221.17f
c8 dpb 0 223.31f
c9 e1 0 101.76f
c10 ed 0 18.77f
c11 g6a 0 74.11f
c12 g6b 0 73.17f
c13 gpa 0 210.90f
c14 gpb 0 211.77f
c15 nb6a 0 52.36f
c16 nb6b 0 55.74f
c17 nba 0 25.43f
c18 nbb 0 33.77f
c19 o1a 0 363.80f
c20 o1b 0 356.89f
c21 om 0 98.67f
c22 pb 0 31.38f
c23 sbb 0 18.26f
c24 se 0 39.47f
c25 sea 0 41.58f
c26 seb 0 39.56f
c27 sn 0 284.62f
c28 sp 0 719.25f
c29 ssr 0 16.60f
c30 sxa 0 44.42f
c31 sxb 0 44.75f
c32 vbp 0 101.39f
c33 vcn 0 84.47f
c34 vcp 0 151.85f
c35 vnx 0 17.79f
c36 vpv 0 12.32f
c37 vpx 0 35.70f
c38 vst 0 68.40f
c39 vtap 0 71.08f
.ends ota_wiring
