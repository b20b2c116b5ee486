v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias mirrors} 0 -880 0 0 0.3 0.3 {}
T {vcm reference, tap at 11/20} 1220 -880 0 0 0.3 0.3 {}
T {error amplifier} 1600 -880 0 0 0.3 0.3 {}
T {output stage, miller per gate} 2700 -880 0 0 0.3 0.3 {}
T {ibias diode, 5 uA units} 170 -410 0 1 0.2 0.2 {}
T {20 uA into pbias} 350 -410 0 0 0.2 0.2 {}
T {pbias diode} 330 -670 0 1 0.2 0.2 {}
T {20 uA, L 4: flat to 0.8 V} 550 -670 0 0 0.2 0.2 {}
T {20 uA, L 4: flat to 0.8 V} 790 -670 0 0 0.2 0.2 {}
T {20 uA, L 4: flat to 0.8 V} 1030 -670 0 0 0.2 0.2 {}
T {unit, 9 above ref} 1400 -780 0 0 0.2 0.2 {}
T {unit, 9 above ref} 1400 -710 0 0 0.2 0.2 {}
T {unit, 9 above ref} 1400 -640 0 0 0.2 0.2 {}
T {unit, 9 above ref} 1400 -570 0 0 0.2 0.2 {}
T {unit, 9 above ref} 1400 -500 0 0 0.2 0.2 {}
T {unit, 9 above ref} 1400 -430 0 0 0.2 0.2 {}
T {unit, 9 above ref} 1400 -360 0 0 0.2 0.2 {}
T {unit, 9 above ref} 1400 -290 0 0 0.2 0.2 {}
T {unit, 9 above ref} 1400 -220 0 0 0.2 0.2 {}
T {unit, 11 below ref} 1400 -150 0 0 0.2 0.2 {}
T {unit, 11 below ref} 1400 -80 0 0 0.2 0.2 {}
T {unit, 11 below ref} 1400 -10 0 0 0.2 0.2 {}
T {unit, 11 below ref} 1400 60 0 0 0.2 0.2 {}
T {unit, 11 below ref} 1400 130 0 0 0.2 0.2 {}
T {unit, 11 below ref} 1400 200 0 0 0.2 0.2 {}
T {unit, 11 below ref} 1400 270 0 0 0.2 0.2 {}
T {unit, 11 below ref} 1400 340 0 0 0.2 0.2 {}
T {unit, 11 below ref} 1400 410 0 0 0.2 0.2 {}
T {unit, 11 below ref} 1400 480 0 0 0.2 0.2 {}
T {unit, 11 below ref} 1400 550 0 0 0.2 0.2 {}
T {1:1 copy of MPA} 1650 -670 0 1 0.2 0.2 {}
T {ncopy diode, L 4} 1650 -30 0 1 0.2 0.2 {}
T {load diode, L 4} 1850 -670 0 0 0.2 0.2 {}
T {lvt: 0.27 V tail headroom} 1850 -150 0 0 0.2 0.2 {}
T {load diode, L 4} 2110 -670 0 1 0.2 0.2 {}
T {matched to MNA} 2110 -150 0 1 0.2 0.2 {}
T {10 uA tail, 2 units} 1990 -30 0 0 0.2 0.2 {}
T {1:1 from MPB} 2290 -670 0 0 0.2 0.2 {}
T {1:1 from MNC} 2290 -30 0 0 0.2 0.2 {}
T {1:1 from MPB} 2510 -670 0 0 0.2 0.2 {}
T {1:1 from MNC} 2510 -30 0 0 0.2 0.2 {}
T {+1.5 uA: never both on} 2730 -30 0 0 0.2 0.2 {}
T {3.5 pF miller on gp} 2780 -530 0 0 0.2 0.2 {}
T {9.75 k: zero at crossover} 2780 -460 0 0 0.2 0.2 {}
T {9.75 k: zero at crossover} 2740 -390 0 1 0.2 0.2 {}
T {3.5 pF miller on gn} 2740 -230 0 1 0.2 0.2 {}
T {over 1 mA on ss_cold} 2970 -670 0 0 0.2 0.2 {}
T {over 1 mA on ss_cold} 2970 -30 0 0 0.2 0.2 {}
T {300 uA bleed for regulation} 3210 -30 0 0 0.2 0.2 {}
T {98 pF: holds vcm for biquads} 3430 -20 0 0 0.2 0.2 {}
N 0 -800 340 -800 {lab=vdd}
N 340 -800 540 -800 {lab=vdd}
N 540 -800 780 -800 {lab=vdd}
N 780 -800 1020 -800 {lab=vdd}
N 1020 -800 1300 -800 {lab=vdd}
N 1300 -800 1660 -800 {lab=vdd}
N 1660 -800 1840 -800 {lab=vdd}
N 1840 -800 2120 -800 {lab=vdd}
N 2120 -800 2280 -800 {lab=vdd}
N 2280 -800 2500 -800 {lab=vdd}
N 2500 -800 2960 -800 {lab=vdd}
N 0 -360 180 -360 {lab=vss}
N 180 -360 340 -360 {lab=vss}
N 340 -360 1200 -360 {lab=vss}
N 1200 -360 1200 640 {lab=vss}
N 1200 640 1240 640 {lab=vss}
N 1240 640 1300 640 {lab=vss}
N 1300 640 1600 640 {lab=vss}
N 1600 640 1600 40 {lab=vss}
N 1600 40 1660 40 {lab=vss}
N 1660 40 1980 40 {lab=vss}
N 1980 40 2280 40 {lab=vss}
N 2280 40 2500 40 {lab=vss}
N 2500 40 2720 40 {lab=vss}
N 2720 40 2960 40 {lab=vss}
N 2960 40 3200 40 {lab=vss}
N 3200 40 3410 40 {lab=vss}
N 180 -410 180 -360 {lab=vss}
N 220 -440 260 -440 {lab=ibias}
N 260 -440 300 -440 {lab=ibias}
N 260 -440 260 -500 {lab=ibias}
N 260 -500 180 -500 {lab=ibias}
N 180 -470 180 -500 {lab=ibias}
N 180 -500 180 -560 {lab=ibias}
N 0 -560 180 -560 {lab=ibias}
N 340 -410 340 -360 {lab=vss}
N 340 -470 340 -640 {lab=pbias}
N 340 -640 340 -670 {lab=pbias}
N 340 -730 340 -800 {lab=vdd}
N 380 -700 420 -700 {lab=pbias}
N 420 -700 500 -700 {lab=pbias}
N 420 -700 420 -640 {lab=pbias}
N 420 -640 340 -640 {lab=pbias}
N 540 -730 540 -800 {lab=vdd}
N 500 -700 500 -600 {lab=pbias}
N 500 -600 740 -600 {lab=pbias}
N 740 -600 740 -700 {lab=pbias}
N 740 -600 980 -600 {lab=pbias}
N 980 -600 980 -700 {lab=pbias}
N 540 -670 540 -640 {lab=ib1}
N 540 -640 580 -640 {lab=ib1}
N 780 -730 780 -800 {lab=vdd}
N 780 -670 780 -640 {lab=ib2}
N 780 -640 820 -640 {lab=ib2}
N 1020 -730 1020 -800 {lab=vdd}
N 1020 -670 1020 -640 {lab=ib3}
N 1020 -640 1060 -640 {lab=ib3}
N 1300 -740 1300 -730 {lab=rt1}
N 1300 -670 1300 -660 {lab=rt2}
N 1300 -600 1300 -590 {lab=rt3}
N 1300 -530 1300 -520 {lab=rt4}
N 1300 -460 1300 -450 {lab=rt5}
N 1300 -390 1300 -380 {lab=rt6}
N 1300 -320 1300 -310 {lab=rt7}
N 1300 -250 1300 -240 {lab=rt8}
N 1300 -180 1300 -170 {lab=ref}
N 1300 -110 1300 -100 {lab=rb1}
N 1300 -40 1300 -30 {lab=rb2}
N 1300 30 1300 40 {lab=rb3}
N 1300 100 1300 110 {lab=rb4}
N 1300 170 1300 180 {lab=rb5}
N 1300 240 1300 250 {lab=rb6}
N 1300 310 1300 320 {lab=rb7}
N 1300 380 1300 390 {lab=rb8}
N 1300 450 1300 460 {lab=rb9}
N 1300 520 1300 530 {lab=rb10}
N 1300 590 1300 640 {lab=vss}
N 1280 -770 1240 -770 {lab=vss}
N 1280 -700 1240 -700 {lab=vss}
N 1280 -630 1240 -630 {lab=vss}
N 1280 -560 1240 -560 {lab=vss}
N 1280 -490 1240 -490 {lab=vss}
N 1280 -420 1240 -420 {lab=vss}
N 1280 -350 1240 -350 {lab=vss}
N 1280 -280 1240 -280 {lab=vss}
N 1280 -210 1240 -210 {lab=vss}
N 1280 -140 1240 -140 {lab=vss}
N 1280 -70 1240 -70 {lab=vss}
N 1280 0 1240 0 {lab=vss}
N 1280 70 1240 70 {lab=vss}
N 1280 140 1240 140 {lab=vss}
N 1280 210 1240 210 {lab=vss}
N 1280 280 1240 280 {lab=vss}
N 1280 350 1240 350 {lab=vss}
N 1280 420 1240 420 {lab=vss}
N 1280 490 1240 490 {lab=vss}
N 1280 560 1240 560 {lab=vss}
N 1240 -770 1240 -700 {lab=vss}
N 1240 -700 1240 -630 {lab=vss}
N 1240 -630 1240 -560 {lab=vss}
N 1240 -560 1240 -490 {lab=vss}
N 1240 -490 1240 -420 {lab=vss}
N 1240 -420 1240 -350 {lab=vss}
N 1240 -350 1240 -280 {lab=vss}
N 1240 -280 1240 -210 {lab=vss}
N 1240 -210 1240 -140 {lab=vss}
N 1240 -140 1240 -70 {lab=vss}
N 1240 -70 1240 0 {lab=vss}
N 1240 0 1240 70 {lab=vss}
N 1240 70 1240 140 {lab=vss}
N 1240 140 1240 210 {lab=vss}
N 1240 210 1240 280 {lab=vss}
N 1240 280 1240 350 {lab=vss}
N 1240 350 1240 420 {lab=vss}
N 1240 420 1240 490 {lab=vss}
N 1240 490 1240 560 {lab=vss}
N 1240 560 1240 640 {lab=vss}
N 1300 -180 1800 -180 {lab=ref}
N 1660 -730 1660 -800 {lab=vdd}
N 1660 -670 1660 -120 {lab=ncopy}
N 1660 -120 1660 -90 {lab=ncopy}
N 1660 -30 1660 40 {lab=vss}
N 1700 -60 1720 -60 {lab=ncopy}
N 1720 -60 1720 -120 {lab=ncopy}
N 1720 -120 1660 -120 {lab=ncopy}
N 1720 -60 1720 0 {lab=ncopy}
N 1720 0 2240 0 {lab=ncopy}
N 2240 0 2460 0 {lab=ncopy}
N 2240 0 2240 -60 {lab=ncopy}
N 2460 0 2460 -60 {lab=ncopy}
N 1700 -700 1780 -700 {lab=dref}
N 1780 -700 1800 -700 {lab=dref}
N 1780 -700 1780 -640 {lab=dref}
N 1780 -640 1840 -640 {lab=dref}
N 1840 -730 1840 -800 {lab=vdd}
N 1840 -670 1840 -640 {lab=dref}
N 1840 -640 1840 -210 {lab=dref}
N 1840 -150 1840 -120 {lab=tail}
N 1840 -120 1980 -120 {lab=tail}
N 1980 -120 2120 -120 {lab=tail}
N 2120 -150 2120 -120 {lab=tail}
N 1980 -120 1980 -90 {lab=tail}
N 1980 -30 1980 40 {lab=vss}
N 2120 -730 2120 -800 {lab=vdd}
N 2120 -670 2120 -640 {lab=dfb}
N 2120 -640 2120 -210 {lab=dfb}
N 2160 -700 2180 -700 {lab=dfb}
N 2180 -700 2200 -700 {lab=dfb}
N 2200 -700 2240 -700 {lab=dfb}
N 2180 -700 2180 -640 {lab=dfb}
N 2180 -640 2120 -640 {lab=dfb}
N 2200 -700 2200 -760 {lab=dfb}
N 2200 -760 2440 -760 {lab=dfb}
N 2440 -760 2440 -700 {lab=dfb}
N 2440 -700 2460 -700 {lab=dfb}
N 2280 -730 2280 -800 {lab=vdd}
N 2280 -670 2280 -640 {lab=gp}
N 2280 -640 2280 -90 {lab=gp}
N 2280 -30 2280 40 {lab=vss}
N 2500 -730 2500 -800 {lab=vdd}
N 2500 -670 2500 -120 {lab=gn}
N 2500 -120 2500 -90 {lab=gn}
N 2500 -30 2500 40 {lab=vss}
N 2500 -120 2720 -120 {lab=gn}
N 2720 -120 2760 -120 {lab=gn}
N 2760 -120 2900 -120 {lab=gn}
N 2900 -120 2900 -60 {lab=gn}
N 2900 -60 2920 -60 {lab=gn}
N 2720 -90 2720 -120 {lab=gn}
N 2720 -30 2720 40 {lab=vss}
N 2280 -640 2760 -640 {lab=gp}
N 2760 -640 2900 -640 {lab=gp}
N 2900 -640 2900 -700 {lab=gp}
N 2900 -700 2920 -700 {lab=gp}
N 2760 -640 2760 -600 {lab=gp}
N 2760 -540 2760 -520 {lab=zp}
N 2760 -460 2760 -380 {lab=vcm}
N 2760 -320 2760 -300 {lab=zn}
N 2760 -240 2760 -120 {lab=gn}
N 2760 -380 2960 -380 {lab=vcm}
N 2960 -380 3550 -380 {lab=vcm}
N 2960 -730 2960 -800 {lab=vdd}
N 2960 -670 2960 -380 {lab=vcm}
N 2960 -380 2960 -150 {lab=vcm}
N 2960 -150 2960 -90 {lab=vcm}
N 2960 -30 2960 40 {lab=vss}
N 2960 -150 3200 -150 {lab=vcm}
N 3200 -150 3410 -150 {lab=vcm}
N 3200 -150 3200 -90 {lab=vcm}
N 3410 -150 3410 -90 {lab=vcm}
N 3200 -30 3200 40 {lab=vss}
N 3410 -30 3410 40 {lab=vss}
C {ipin.sym} 0 -560 0 0 {name=p1 lab=ibias}
C {opin.sym} 580 -640 0 0 {name=p2 lab=ib1}
C {opin.sym} 820 -640 0 0 {name=p3 lab=ib2}
C {opin.sym} 1060 -640 0 0 {name=p4 lab=ib3}
C {opin.sym} 3550 -380 0 0 {name=p5 lab=vcm}
C {iopin.sym} 0 -800 0 1 {name=p6 lab=vdd}
C {iopin.sym} 0 -360 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 200 -440 0 1 {name=MN0
W=5
L=4
body=vss
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 320 -440 0 0 {name=MN1
W=5
L=4
body=vss
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 360 -700 0 1 {name=MP0
W=20
L=4
body=vdd
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 520 -700 0 0 {name=MP1
W=20
L=4
body=vdd
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 760 -700 0 0 {name=MP2
W=20
L=4
body=vdd
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 -700 0 0 {name=MP3
W=20
L=4
body=vdd
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_wire.sym} 340 -540 0 0 {name=l1 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/res_high_po.sym} 1300 -770 0 0 {name=R1
W=1
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1300 -700 0 0 {name=R2
W=1
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1300 -630 0 0 {name=R3
W=1
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1300 -560 0 0 {name=R4
W=1
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1300 -490 0 0 {name=R5
W=1
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1300 -420 0 0 {name=R6
W=1
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1300 -350 0 0 {name=R7
W=1
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1300 -280 0 0 {name=R8
W=1
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1300 -210 0 0 {name=R9
W=1
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1300 -140 0 0 {name=R10
W=1
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1300 -70 0 0 {name=R11
W=1
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=R12
W=1
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1300 70 0 0 {name=R13
W=1
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1300 140 0 0 {name=R14
W=1
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1300 210 0 0 {name=R15
W=1
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1300 280 0 0 {name=R16
W=1
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1300 350 0 0 {name=R17
W=1
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1300 420 0 0 {name=R18
W=1
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1300 490 0 0 {name=R19
W=1
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1300 560 0 0 {name=R20
W=1
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {lab_wire.sym} 1300 -730 0 0 {name=l2 sig_type=std_logic lab=rt1}
C {lab_wire.sym} 1300 -660 0 0 {name=l3 sig_type=std_logic lab=rt2}
C {lab_wire.sym} 1300 -590 0 0 {name=l4 sig_type=std_logic lab=rt3}
C {lab_wire.sym} 1300 -520 0 0 {name=l5 sig_type=std_logic lab=rt4}
C {lab_wire.sym} 1300 -450 0 0 {name=l6 sig_type=std_logic lab=rt5}
C {lab_wire.sym} 1300 -380 0 0 {name=l7 sig_type=std_logic lab=rt6}
C {lab_wire.sym} 1300 -310 0 0 {name=l8 sig_type=std_logic lab=rt7}
C {lab_wire.sym} 1300 -240 0 0 {name=l9 sig_type=std_logic lab=rt8}
C {lab_wire.sym} 1300 -100 0 0 {name=l10 sig_type=std_logic lab=rb1}
C {lab_wire.sym} 1300 -30 0 0 {name=l11 sig_type=std_logic lab=rb2}
C {lab_wire.sym} 1300 40 0 0 {name=l12 sig_type=std_logic lab=rb3}
C {lab_wire.sym} 1300 110 0 0 {name=l13 sig_type=std_logic lab=rb4}
C {lab_wire.sym} 1300 180 0 0 {name=l14 sig_type=std_logic lab=rb5}
C {lab_wire.sym} 1300 250 0 0 {name=l15 sig_type=std_logic lab=rb6}
C {lab_wire.sym} 1300 320 0 0 {name=l16 sig_type=std_logic lab=rb7}
C {lab_wire.sym} 1300 390 0 0 {name=l17 sig_type=std_logic lab=rb8}
C {lab_wire.sym} 1300 460 0 0 {name=l18 sig_type=std_logic lab=rb9}
C {lab_wire.sym} 1300 530 0 0 {name=l19 sig_type=std_logic lab=rb10}
C {lab_wire.sym} 1500 -180 0 0 {name=l20 sig_type=std_logic lab=ref}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1680 -700 0 1 {name=MPC
W=8
L=4
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1680 -60 0 1 {name=MNC
W=5
L=4
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1820 -700 0 0 {name=MPA
W=8
L=4
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1820 -180 0 0 {name=MNA
W=10
L=1
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1960 -60 0 0 {name=MNT
W=5
L=4
body=vss
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2140 -700 0 1 {name=MPB
W=8
L=4
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2140 -180 0 1 {name=MNB
W=10
L=1
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2260 -700 0 0 {name=MPGP
W=8
L=4
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2260 -60 0 0 {name=MNGP
W=5
L=4
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2480 -700 0 0 {name=MPGN
W=8
L=4
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2480 -60 0 0 {name=MNGN
W=5
L=4
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2700 -60 0 0 {name=MND
W=1.5
L=4
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 -570 0 0 {name=CP
model=cap_mim_m3_1
W=42
L=42
MF=1
spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2760 -490 0 0 {name=RP
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 2760 -350 2 0 {name=RN
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 -270 2 0 {name=CN
model=cap_mim_m3_1
W=42
L=42
MF=1
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2940 -700 0 0 {name=MPO
W=200
L=0.15
body=vdd
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2940 -60 0 0 {name=MNO
W=40
L=0.15
body=vss
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3180 -60 0 0 {name=MNL
W=5
L=4
body=vss
nf=1
mult=60
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3410 -60 0 0 {name=CD
model=cap_mim_m3_1
W=70
L=70
MF=10
spiceprefix=X}
C {lab_pin.sym} 1940 -60 0 0 {name=l21 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2680 -60 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3160 -60 0 0 {name=l23 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2160 -180 0 1 {name=l24 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2740 -490 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 -350 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1660 -400 0 0 {name=l27 sig_type=std_logic lab=ncopy}
C {lab_wire.sym} 1840 -400 0 1 {name=l28 sig_type=std_logic lab=dref}
C {lab_wire.sym} 2120 -400 0 0 {name=l29 sig_type=std_logic lab=dfb}
C {lab_wire.sym} 1910 -120 0 0 {name=l30 sig_type=std_logic lab=tail}
C {lab_wire.sym} 2280 -400 0 1 {name=l31 sig_type=std_logic lab=gp}
C {lab_wire.sym} 2500 -400 0 1 {name=l32 sig_type=std_logic lab=gn}
C {lab_wire.sym} 2760 -530 0 0 {name=l33 sig_type=std_logic lab=zp}
C {lab_wire.sym} 2760 -310 0 1 {name=l34 sig_type=std_logic lab=zn}
