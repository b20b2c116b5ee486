v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first stage} -120 -1080 0 0 0.3 0.3 {}
T {output stage} -1440 -1080 0 0 0.3 0.3 {}
T {output stage} 1260 -1080 0 0 0.3 0.3 {}
T {10x MPD: cm actuator} 10 -870 0 0 0.2 0.2 {}
T {0.5 mA, L 0.5 for gain} -350 -710 0 1 0.2 0.2 {}
T {0.5 mA, L 0.5 for gain} 350 -710 0 0 0.2 0.2 {}
T {lvt: gate above ground, 0.1 V margin hot} -350 -550 0 1 0.2 0.2 {}
T {lvt: gate above ground, 0.1 V margin hot} 350 -550 0 0 0.2 0.2 {}
T {cascode, L 0.3 for gain, 0.1 V margin cold} -350 -370 0 1 0.2 0.2 {}
T {cascode, L 0.3 for gain, 0.1 V margin cold} 350 -370 0 0 0.2 0.2 {}
T {0.6 mA, gm/Id 14} -350 -210 0 1 0.2 0.2 {}
T {0.6 mA, gm/Id 14} 350 -210 0 0 0.2 0.2 {}
T {as MP3: whole tail above vtap} -670 -710 0 0 0.2 0.2 {}
T {as MP3: whole tail above vtap} 670 -710 0 1 0.2 0.2 {}
T {as MN1: whole tail, sn 0.1 V} -670 -210 0 0 0.2 0.2 {}
T {as MN1: whole tail, sn 0.1 V} 670 -210 0 1 0.2 0.2 {}
T {65x MNB: 1.3 mA tail} 10 -50 0 0 0.2 0.2 {}
T {direct pull-up into o1} -830 -550 0 0 0.2 0.2 {}
T {direct pull-up into o1} 830 -550 0 1 0.2 0.2 {}
T {10 pF: kT/C} -200 -450 0 0 0.2 0.2 {}
T {10 pF: kT/C} 200 -450 0 1 0.2 0.2 {}
T {75 k: tau 0.8 us} -100 -590 0 0 0.2 0.2 {}
T {75 k: tau 0.8 us} 100 -590 0 1 0.2 0.2 {}
T {0.67 mA, L 0.2, o1 level} -1350 -710 0 1 0.2 0.2 {}
T {0.67 mA, L 0.2, o1 level} 1350 -710 0 0 0.2 0.2 {}
T {35x MND6} -1350 -190 0 1 0.2 0.2 {}
T {35x MND6} 1350 -190 0 0 0.2 0.2 {}
T {2 pF: MN6 at high f} -900 -380 0 0 0.2 0.2 {}
T {2 pF: MN6 at high f} 900 -380 0 1 0.2 0.2 {}
T {100 k: dc path} -900 -120 0 0 0.2 0.2 {}
T {100 k: dc path} 900 -120 0 1 0.2 0.2 {}
T {lz per section: zero on out pole} -1220 -500 0 0 0.2 0.2 {}
T {lz per section: zero on out pole} 1220 -500 0 1 0.2 0.2 {}
T {wm per section: sets gbw} -1220 -590 0 0 0.2 0.2 {}
T {wm per section: sets gbw} 1220 -590 0 1 0.2 0.2 {}
N -1340 -1000 -840 -1000 {lab=vdd}
N -840 -1000 0 -1000 {lab=vdd}
N 0 -1000 840 -1000 {lab=vdd}
N 840 -1000 1340 -1000 {lab=vdd}
N 0 -930 0 -1000 {lab=vdd}
N 0 -870 0 -820 {lab=sp}
N 0 -900 40 -900 {lab=vdd}
N -680 -820 -340 -820 {lab=sp}
N -340 -820 0 -820 {lab=sp}
N 0 -820 340 -820 {lab=sp}
N 340 -820 680 -820 {lab=sp}
N -340 -770 -340 -820 {lab=sp}
N -340 -710 -340 -660 {lab=dpa}
N -340 -740 -380 -740 {lab=sp}
N -340 -610 -340 -660 {lab=dpa}
N -340 -550 -340 -480 {lab=o1a}
N -340 -580 -380 -580 {lab=sp}
N -340 -430 -340 -480 {lab=o1a}
N -340 -370 -340 -320 {lab=dna}
N -340 -400 -380 -400 {lab=vss}
N -340 -270 -340 -320 {lab=dna}
N -340 -210 -340 -160 {lab=sn}
N -340 -240 -380 -240 {lab=vss}
N -680 -770 -680 -820 {lab=sp}
N -680 -710 -680 -660 {lab=dpa}
N -680 -740 -640 -740 {lab=sp}
N -680 -660 -340 -660 {lab=dpa}
N -680 -270 -680 -320 {lab=dna}
N -680 -210 -680 -160 {lab=sn}
N -680 -240 -640 -240 {lab=vss}
N -680 -320 -340 -320 {lab=dna}
N 340 -770 340 -820 {lab=sp}
N 340 -710 340 -660 {lab=dpb}
N 340 -740 380 -740 {lab=sp}
N 340 -610 340 -660 {lab=dpb}
N 340 -550 340 -480 {lab=o1b}
N 340 -580 380 -580 {lab=sp}
N 340 -430 340 -480 {lab=o1b}
N 340 -370 340 -320 {lab=dnb}
N 340 -400 380 -400 {lab=vss}
N 340 -270 340 -320 {lab=dnb}
N 340 -210 340 -160 {lab=sn}
N 340 -240 380 -240 {lab=vss}
N 680 -770 680 -820 {lab=sp}
N 680 -710 680 -660 {lab=dpb}
N 680 -740 640 -740 {lab=sp}
N 680 -660 340 -660 {lab=dpb}
N 680 -270 680 -320 {lab=dnb}
N 680 -210 680 -160 {lab=sn}
N 680 -240 640 -240 {lab=vss}
N 680 -320 340 -320 {lab=dnb}
N -680 -160 -340 -160 {lab=sn}
N -340 -160 0 -160 {lab=sn}
N 0 -160 340 -160 {lab=sn}
N 340 -160 680 -160 {lab=sn}
N 0 -110 0 -160 {lab=sn}
N 0 -50 0 -10 {lab=vss}
N 0 -80 40 -80 {lab=vss}
N -100 -240 -220 -240 {lab=inp}
N -220 -240 -300 -240 {lab=inp}
N -220 -240 -220 -430 {lab=inp}
N -220 -490 -220 -680 {lab=gpa}
N -220 -680 -220 -740 {lab=gpa}
N -220 -740 -300 -740 {lab=gpa}
N -220 -680 -120 -680 {lab=gpa}
N -120 -680 -120 -650 {lab=gpa}
N -120 -590 -120 -560 {lab=vbp}
N 100 -240 220 -240 {lab=inn}
N 220 -240 300 -240 {lab=inn}
N 220 -240 220 -430 {lab=inn}
N 220 -490 220 -680 {lab=gpb}
N 220 -680 220 -740 {lab=gpb}
N 220 -740 300 -740 {lab=gpb}
N 220 -680 120 -680 {lab=gpb}
N 120 -680 120 -650 {lab=gpb}
N 120 -590 120 -560 {lab=vbp}
N -840 -610 -840 -1000 {lab=vdd}
N -840 -550 -840 -480 {lab=o1a}
N -840 -580 -800 -580 {lab=vdd}
N 840 -610 840 -1000 {lab=vdd}
N 840 -550 840 -480 {lab=o1b}
N 840 -580 800 -580 {lab=vdd}
N -340 -480 -780 -480 {lab=o1a}
N -780 -480 -840 -480 {lab=o1a}
N -840 -480 -920 -480 {lab=o1a}
N -920 -480 -980 -480 {lab=o1a}
N -980 -480 -1240 -480 {lab=o1a}
N 340 -480 780 -480 {lab=o1b}
N 780 -480 840 -480 {lab=o1b}
N 840 -480 920 -480 {lab=o1b}
N 920 -480 980 -480 {lab=o1b}
N 980 -480 1240 -480 {lab=o1b}
N -920 -480 -920 -450 {lab=o1a}
N -920 -390 -920 -220 {lab=g6a}
N -920 -220 -920 -190 {lab=g6a}
N -920 -220 -1300 -220 {lab=g6a}
N -1240 -480 -1240 -510 {lab=o1a}
N -1240 -570 -1240 -600 {lab=cza}
N -1240 -660 -1240 -680 {lab=outp}
N -1240 -680 -1340 -680 {lab=outp}
N -980 -480 -980 -740 {lab=o1a}
N -980 -740 -1300 -740 {lab=o1a}
N -1340 -770 -1340 -1000 {lab=vdd}
N -1340 -710 -1340 -680 {lab=outp}
N -1340 -680 -1340 -600 {lab=outp}
N -1340 -600 -1340 -250 {lab=outp}
N -1340 -740 -1380 -740 {lab=vdd}
N -1340 -600 -1500 -600 {lab=outp}
N -1340 -190 -1340 -150 {lab=vss}
N -1340 -220 -1380 -220 {lab=vss}
N 920 -480 920 -450 {lab=o1b}
N 920 -390 920 -220 {lab=g6b}
N 920 -220 920 -190 {lab=g6b}
N 920 -220 1300 -220 {lab=g6b}
N 1240 -480 1240 -510 {lab=o1b}
N 1240 -570 1240 -600 {lab=czb}
N 1240 -660 1240 -680 {lab=outn}
N 1240 -680 1340 -680 {lab=outn}
N 980 -480 980 -740 {lab=o1b}
N 980 -740 1300 -740 {lab=o1b}
N 1340 -770 1340 -1000 {lab=vdd}
N 1340 -710 1340 -680 {lab=outn}
N 1340 -680 1340 -600 {lab=outn}
N 1340 -600 1340 -250 {lab=outn}
N 1340 -740 1380 -740 {lab=vdd}
N 1340 -600 1500 -600 {lab=outn}
N 1340 -190 1340 -150 {lab=vss}
N 1340 -220 1380 -220 {lab=vss}
C {ipin.sym} -100 -240 0 1 {name=p1 lab=inp}
C {ipin.sym} 100 -240 0 0 {name=p2 lab=inn}
C {opin.sym} -1500 -600 0 1 {name=p3 lab=outp}
C {opin.sym} 1500 -600 0 0 {name=p4 lab=outn}
C {ipin.sym} 1340 1040 0 0 {name=p5 lab=senp}
C {ipin.sym} 1960 1040 0 1 {name=p6 lab=senn}
C {ipin.sym} 900 1160 0 0 {name=p7 lab=vcm}
C {ipin.sym} -3760 -400 0 0 {name=p8 lab=ibias}
C {iopin.sym} -3760 -1000 0 1 {name=p9 lab=vdd}
C {iopin.sym} -3760 -60 0 1 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -20 -900 0 0 {name=MP4
W=520
L=0.25
nf=104
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -320 -740 0 1 {name=MP3A
W=340
L=0.5
nf=68
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -320 -580 0 1 {name=MPCA
W=480
L=0.35
nf=96
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -320 -400 0 1 {name=MNCA
W=188
L=0.3
nf=38
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -320 -240 0 1 {name=MN1A
W=200
L=0.3
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -700 -740 0 0 {name=MPSA
W=340
L=0.5
nf=68
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 -240 0 0 {name=MNSA
W=200
L=0.3
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 320 -740 0 0 {name=MP3B
W=340
L=0.5
nf=68
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -580 0 0 {name=MPCB
W=480
L=0.35
nf=96
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -400 0 0 {name=MNCB
W=188
L=0.3
nf=38
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -240 0 0 {name=MN1B
W=200
L=0.3
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -740 0 1 {name=MPSB
W=340
L=0.5
nf=68
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -240 0 1 {name=MNSB
W=200
L=0.3
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 -80 0 0 {name=MN0
W=650
L=0.5
nf=65
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -220 -460 2 0 {name=CINA
model=cap_mim_m3_1
W=70.52
L=70.52
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -460 2 1 {name=CINB
model=cap_mim_m3_1
W=70.52
L=70.52
MF=1
spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -120 -620 0 0 {name=RBA
W=0.35
L=81.57
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 120 -620 0 1 {name=RBB
W=0.35
L=81.57
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -860 -580 0 0 {name=MPJA
W=500
L=0.5
nf=100
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 -580 0 1 {name=MPJB
W=500
L=0.5
nf=100
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1320 -740 0 1 {name=MP5A
W=300
L=0.2
nf=60
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1320 -220 0 1 {name=MN6A
W=75
L=0.25
nf=15
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -920 -420 0 0 {name=CC6A
model=cap_mim_m3_1
W=31.43
L=31.43
MF=1
spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -920 -160 0 0 {name=RB6A
W=0.35
L=109.16
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -1240 -540 2 1 {name=RZA
W=5.73
L=lz
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1240 -630 2 1 {name=CMA
model=cap_mim_m3_1
W=wm
L=wm
MF=1
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -740 0 0 {name=MP5B
W=300
L=0.2
nf=60
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 -220 0 0 {name=MN6B
W=75
L=0.25
nf=15
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -420 0 1 {name=CC6B
model=cap_mim_m3_1
W=31.43
L=31.43
MF=1
spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 920 -160 0 1 {name=RB6B
W=0.35
L=109.16
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1240 -540 2 0 {name=RZB
W=5.73
L=lz
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -630 2 0 {name=CMB
model=cap_mim_m3_1
W=wm
L=wm
MF=1
spiceprefix=X}
C {lab_pin.sym} -40 -900 0 0 {name=l1 sig_type=std_logic lab=cmo}
C {lab_pin.sym} 40 -900 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 -740 0 0 {name=l3 sig_type=std_logic lab=sp}
C {lab_pin.sym} -380 -580 0 0 {name=l4 sig_type=std_logic lab=sp}
C {lab_pin.sym} -380 -400 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 -240 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 -580 0 1 {name=l7 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -300 -400 0 1 {name=l8 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -720 -740 0 0 {name=l9 sig_type=std_logic lab=vtap}
C {lab_pin.sym} -640 -740 0 1 {name=l10 sig_type=std_logic lab=sp}
C {lab_pin.sym} -720 -240 0 0 {name=l11 sig_type=std_logic lab=vst}
C {lab_pin.sym} -640 -240 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -740 0 1 {name=l13 sig_type=std_logic lab=sp}
C {lab_pin.sym} 380 -580 0 1 {name=l14 sig_type=std_logic lab=sp}
C {lab_pin.sym} 380 -400 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -240 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -580 0 0 {name=l17 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 300 -400 0 0 {name=l18 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 720 -740 0 1 {name=l19 sig_type=std_logic lab=vtap}
C {lab_pin.sym} 640 -740 0 0 {name=l20 sig_type=std_logic lab=sp}
C {lab_pin.sym} 720 -240 0 1 {name=l21 sig_type=std_logic lab=vst}
C {lab_pin.sym} 640 -240 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -80 0 0 {name=l23 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 40 -80 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -10 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 -560 0 1 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -140 -620 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -560 0 0 {name=l28 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 140 -620 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} -880 -580 0 0 {name=l30 sig_type=std_logic lab=cmo}
C {lab_pin.sym} -800 -580 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -580 0 1 {name=l32 sig_type=std_logic lab=cmo}
C {lab_pin.sym} 800 -580 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1380 -740 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1380 -220 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1340 -150 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1260 -540 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} -940 -160 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -740 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -220 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 -150 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 -540 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -160 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_wire.sym} -600 -480 0 0 {name=l44 sig_type=std_logic lab=o1a}
C {lab_wire.sym} 600 -480 0 1 {name=l45 sig_type=std_logic lab=o1b}
C {lab_wire.sym} -500 -660 0 0 {name=l46 sig_type=std_logic lab=dpa}
C {lab_wire.sym} 500 -660 0 1 {name=l47 sig_type=std_logic lab=dpb}
C {lab_wire.sym} -500 -320 0 0 {name=l48 sig_type=std_logic lab=dna}
C {lab_wire.sym} 500 -320 0 1 {name=l49 sig_type=std_logic lab=dnb}
C {lab_wire.sym} -500 -160 0 0 {name=l50 sig_type=std_logic lab=sn}
C {lab_wire.sym} -220 -620 0 0 {name=l51 sig_type=std_logic lab=gpa}
C {lab_wire.sym} 220 -620 0 1 {name=l52 sig_type=std_logic lab=gpb}
C {lab_wire.sym} -1100 -220 0 0 {name=l53 sig_type=std_logic lab=g6a}
C {lab_wire.sym} 1100 -220 0 1 {name=l54 sig_type=std_logic lab=g6b}
C {lab_wire.sym} -1240 -590 0 0 {name=l55 sig_type=std_logic lab=cza}
C {lab_wire.sym} 1240 -590 0 1 {name=l56 sig_type=std_logic lab=czb}
T {bias and replicas} -3760 -1080 0 0 0.3 0.3 {}
T {constant gm} -2100 -1080 0 0 0.3 0.3 {}
T {ibias diode, 20 uA} -3630 -130 0 0 0.2 0.2 {}
T {pb diode, 20 uA} -3390 -870 0 0 0.2 0.2 {}
T {20 uA for pb} -3390 -130 0 0 0.2 0.2 {}
T {pair density replica, 80 uA} -3150 -870 0 0 0.2 0.2 {}
T {2 k: tail 0.27 V} -3140 -750 0 0 0.2 0.2 {}
T {1.3 k: vtap 0.1 V above vbp} -3140 -630 0 0 0.2 0.2 {}
T {80 uA: vtap stiff against gate current} -3150 -130 0 0 0.2 0.2 {}
T {5 pF: vbp steady} -3020 -360 0 0 0.2 0.2 {}
T {cascode replica} -2870 -710 0 0 0.2 0.2 {}
T {9.75 k: pair Vds 0.2 V} -2860 -590 0 0 0.2 0.2 {}
T {20 uA for vcp} -2870 -130 0 0 0.2 0.2 {}
T {20 uA} -2630 -870 0 0 0.2 0.2 {}
T {10.8 k: pair Vds 0.2 V} -2620 -750 0 0 0.2 0.2 {}
T {cascode replica} -2630 -630 0 0 0.2 0.2 {}
T {20 uA} -2390 -870 0 0 0.2 0.2 {}
T {2 uA/um replica} -2390 -220 0 0 0.2 0.2 {}
T {6.5 k: vst 0.13 V up} -2380 -90 0 0 0.2 0.2 {}
T {start-up trickle} -2150 -670 0 0 0.2 0.2 {}
T {1:1 mirror of MBC} -2030 -870 0 1 0.2 0.2 {}
T {diode} -1850 -870 0 0 0.2 0.2 {}
T {MN6 density} -2030 -470 0 1 0.2 0.2 {}
T {4x MBA} -1850 -470 0 0 0.2 0.2 {}
T {4.5 k: 15 uA} -1840 -360 0 0 0.2 0.2 {}
N -3760 -1000 -3400 -1000 {lab=vdd}
N -3400 -1000 -3160 -1000 {lab=vdd}
N -3160 -1000 -2640 -1000 {lab=vdd}
N -2640 -1000 -2400 -1000 {lab=vdd}
N -2400 -1000 -2160 -1000 {lab=vdd}
N -2160 -1000 -2020 -1000 {lab=vdd}
N -2020 -1000 -1860 -1000 {lab=vdd}
N -1860 -1000 -1340 -1000 {lab=vdd}
N -3760 -60 -3640 -60 {lab=vss}
N -3640 -60 -3400 -60 {lab=vss}
N -3400 -60 -3160 -60 {lab=vss}
N -3160 -60 -2880 -60 {lab=vss}
N -2880 -60 -2400 -60 {lab=vss}
N -2400 -60 -2020 -60 {lab=vss}
N -2020 -60 -1860 -60 {lab=vss}
N -3760 -400 -3640 -400 {lab=ibias}
N -3640 -400 -3640 -220 {lab=ibias}
N -3640 -220 -3640 -190 {lab=ibias}
N -3680 -160 -3680 -220 {lab=ibias}
N -3680 -220 -3640 -220 {lab=ibias}
N -3640 -130 -3640 -60 {lab=vss}
N -3640 -160 -3600 -160 {lab=vss}
N -3400 -930 -3400 -1000 {lab=vdd}
N -3400 -900 -3360 -900 {lab=vdd}
N -3440 -900 -3440 -840 {lab=pb}
N -3440 -840 -3400 -840 {lab=pb}
N -3400 -870 -3400 -840 {lab=pb}
N -3400 -840 -3400 -190 {lab=pb}
N -3400 -130 -3400 -60 {lab=vss}
N -3400 -160 -3360 -160 {lab=vss}
N -3160 -930 -3160 -1000 {lab=vdd}
N -3160 -900 -3120 -900 {lab=vdd}
N -3200 -900 -3200 -840 {lab=vpv}
N -3200 -840 -3160 -840 {lab=vpv}
N -3160 -870 -3160 -840 {lab=vpv}
N -3160 -840 -3160 -810 {lab=vpv}
N -3160 -750 -3160 -690 {lab=vtap}
N -3160 -630 -3160 -370 {lab=vbp}
N -3160 -370 -3160 -190 {lab=vbp}
N -3160 -370 -3040 -370 {lab=vbp}
N -3040 -430 -3040 -460 {lab=vdd}
N -3160 -130 -3160 -60 {lab=vss}
N -3160 -160 -3120 -160 {lab=vss}
N -2880 -770 -2880 -800 {lab=sp}
N -2880 -740 -2840 -740 {lab=sp}
N -2920 -740 -2920 -680 {lab=vpx}
N -2920 -680 -2880 -680 {lab=vpx}
N -2880 -710 -2880 -680 {lab=vpx}
N -2880 -680 -2880 -650 {lab=vpx}
N -2880 -590 -2880 -190 {lab=vcp}
N -2880 -130 -2880 -60 {lab=vss}
N -2880 -160 -2840 -160 {lab=vss}
N -2640 -930 -2640 -1000 {lab=vdd}
N -2640 -900 -2600 -900 {lab=vdd}
N -2640 -870 -2640 -810 {lab=vcn}
N -2640 -750 -2640 -720 {lab=vnx}
N -2640 -720 -2640 -690 {lab=vnx}
N -2680 -660 -2680 -720 {lab=vnx}
N -2680 -720 -2640 -720 {lab=vnx}
N -2640 -630 -2640 -600 {lab=sn}
N -2640 -660 -2600 -660 {lab=vss}
N -2400 -930 -2400 -1000 {lab=vdd}
N -2400 -900 -2360 -900 {lab=vdd}
N -2400 -870 -2400 -310 {lab=vst}
N -2400 -310 -2400 -280 {lab=vst}
N -2440 -250 -2440 -310 {lab=vst}
N -2440 -310 -2400 -310 {lab=vst}
N -2400 -250 -2360 -250 {lab=vss}
N -2400 -220 -2400 -160 {lab=ssr}
N -2400 -100 -2400 -60 {lab=vss}
N -2160 -730 -2160 -1000 {lab=vdd}
N -2160 -700 -2120 -700 {lab=vdd}
N -2160 -670 -2160 -640 {lab=nba}
N -2160 -640 -2020 -640 {lab=nba}
N -2020 -930 -2020 -1000 {lab=vdd}
N -2020 -900 -2060 -900 {lab=vdd}
N -1860 -930 -1860 -1000 {lab=vdd}
N -1860 -900 -1820 -900 {lab=vdd}
N -1980 -900 -1940 -900 {lab=nbb}
N -1940 -900 -1900 -900 {lab=nbb}
N -1940 -900 -1940 -840 {lab=nbb}
N -1940 -840 -1860 -840 {lab=nbb}
N -1860 -870 -1860 -840 {lab=nbb}
N -1860 -840 -1860 -530 {lab=nbb}
N -2020 -870 -2020 -640 {lab=nba}
N -2020 -640 -2020 -560 {lab=nba}
N -2020 -560 -2020 -530 {lab=nba}
N -1980 -500 -1940 -500 {lab=nba}
N -1940 -500 -1900 -500 {lab=nba}
N -1940 -500 -1940 -560 {lab=nba}
N -1940 -560 -2020 -560 {lab=nba}
N -2020 -470 -2020 -60 {lab=vss}
N -2020 -500 -2060 -500 {lab=vss}
N -1860 -500 -1820 -500 {lab=vss}
N -1860 -470 -1860 -430 {lab=sbb}
N -1860 -370 -1860 -60 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -3660 -160 0 0 {name=MNB
W=10
L=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} -3420 -900 0 0 {name=MPB
W=8
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -3420 -160 0 0 {name=MNP1
W=10
L=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} -3180 -900 0 0 {name=MPV
W=58.8
L=0.5
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -3160 -780 0 0 {name=RVA
W=1.41
L=7.49
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -3160 -660 0 0 {name=RVB
W=1.41
L=4.50
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -3040 -400 2 1 {name=CVB
model=cap_mim_m3_1
W=49.81
L=49.81
MF=1
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -3180 -160 0 0 {name=MNP2
W=40
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2900 -740 0 0 {name=MPCR
W=7.8
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -2880 -620 0 0 {name=RCP
W=0.35
L=9.57
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -2900 -160 0 0 {name=MNP3
W=10
L=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} -2660 -900 0 0 {name=MPM7
W=8
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -2640 -780 0 0 {name=RCN
W=0.35
L=10.73
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -2660 -660 0 0 {name=MNCR
W=4.1
L=0.3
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
C {sky130_fd_pr/pfet_01v8.sym} -2420 -900 0 0 {name=MPSR
W=8
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -2420 -250 0 0 {name=MNSR
W=10
L=0.3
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
C {sky130_fd_pr/res_high_po.sym} -2400 -130 0 0 {name=RSR
W=1.41
L=27.7
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -2180 -700 0 0 {name=MBS
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -2000 -900 0 1 {name=MBD
W=8
L=0.25
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1880 -900 0 0 {name=MBC
W=8
L=0.25
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -2000 -500 0 1 {name=MBA
W=2.6
L=0.25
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1880 -500 0 0 {name=MBB
W=10.4
L=0.25
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -1860 -400 0 0 {name=RBT
W=1.41
L=18.81
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -3600 -160 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} -3360 -900 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -3440 -160 0 0 {name=l59 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -3360 -160 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} -3120 -900 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -3180 -780 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} -3180 -660 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} -3040 -460 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -3200 -160 0 0 {name=l65 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -3120 -160 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2880 -800 0 1 {name=l67 sig_type=std_logic lab=sp}
C {lab_pin.sym} -2840 -740 0 1 {name=l68 sig_type=std_logic lab=sp}
C {lab_pin.sym} -2900 -620 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2920 -160 0 0 {name=l70 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -2840 -160 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2680 -900 0 0 {name=l72 sig_type=std_logic lab=pb}
C {lab_pin.sym} -2600 -900 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2660 -780 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2640 -600 0 1 {name=l75 sig_type=std_logic lab=sn}
C {lab_pin.sym} -2600 -660 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2440 -900 0 0 {name=l77 sig_type=std_logic lab=pb}
C {lab_pin.sym} -2360 -900 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2360 -250 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2420 -130 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2200 -700 0 0 {name=l81 sig_type=std_logic lab=pb}
C {lab_pin.sym} -2120 -700 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2060 -900 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1820 -900 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2060 -500 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1820 -500 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1880 -400 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_wire.sym} -3400 -500 0 1 {name=l88 sig_type=std_logic lab=pb}
C {lab_wire.sym} -3160 -820 0 1 {name=l89 sig_type=std_logic lab=vpv}
C {lab_wire.sym} -3160 -720 0 1 {name=l90 sig_type=std_logic lab=vtap}
C {lab_wire.sym} -3160 -500 0 1 {name=l91 sig_type=std_logic lab=vbp}
C {lab_wire.sym} -2880 -660 0 1 {name=l92 sig_type=std_logic lab=vpx}
C {lab_wire.sym} -2880 -400 0 1 {name=l93 sig_type=std_logic lab=vcp}
C {lab_wire.sym} -2640 -840 0 1 {name=l94 sig_type=std_logic lab=vcn}
C {lab_wire.sym} -2640 -740 0 0 {name=l95 sig_type=std_logic lab=vnx}
C {lab_wire.sym} -2400 -500 0 1 {name=l96 sig_type=std_logic lab=vst}
C {lab_wire.sym} -2400 -190 0 1 {name=l97 sig_type=std_logic lab=ssr}
C {lab_wire.sym} -1860 -700 0 1 {name=l98 sig_type=std_logic lab=nbb}
C {lab_wire.sym} -2020 -780 0 0 {name=l99 sig_type=std_logic lab=nba}
C {lab_wire.sym} -1860 -440 0 1 {name=l100 sig_type=std_logic lab=sbb}
T {dc drive of the output nfets} -260 50 0 0 0.3 0.3 {}
T {common-mode loop} -700 680 0 0 0.3 0.3 {}
T {21 uA, tracks gm} -190 230 0 0 0.2 0.2 {}
T {21 uA, tracks gm} 190 230 0 1 0.2 0.2 {}
T {dc gain 0.9} -190 370 0 0 0.2 0.2 {}
T {dc gain 0.9} 190 370 0 1 0.2 0.2 {}
T {1 k degeneration} -40 320 0 0 0.2 0.2 {}
T {diode, MN6 35x} -110 550 0 0 0.2 0.2 {}
T {diode, MN6 35x} 110 550 0 1 0.2 0.2 {}
T {400 k: mean of o1} -660 860 0 0 0.2 0.2 {}
T {400 k: mean of o1} 660 860 0 1 0.2 0.2 {}
T {1 pF: om above its wiring; 11 wide to fit its band} -420 860 0 0 0.2 0.2 {}
T {1 pF: om above its wiring; 11 wide to fit its band} 420 860 0 1 0.2 0.2 {}
T {1/16 of MP5} -90 1010 0 1 0.2 0.2 {}
T {1/16 of MP5} 90 1010 0 0 0.2 0.2 {}
T {diode} -10 1330 0 1 0.2 0.2 {}
T {3.4x: inner loop} 210 1330 0 0 0.2 0.2 {}
T {tail mirror 1:10} 370 1010 0 0 0.2 0.2 {}
T {10x MPE} 630 1010 0 1 0.2 0.2 {}
T {mirror} 990 1010 0 1 0.2 0.2 {}
T {diode load} 1250 1010 0 0 0.2 0.2 {}
T {L 1 for offset} 880 1190 0 0 0.2 0.2 {}
T {L 1 for offset} 1360 1190 0 1 0.2 0.2 {}
T {6 uA tail} 1140 1410 0 0 0.2 0.2 {}
T {10 k each: loop gm / 2} 850 1290 0 0 0.2 0.2 {}
T {16 pF: dominant pole} 840 1140 0 0 0.2 0.2 {}
T {0.1 pF} 1420 1140 0 0 0.2 0.2 {}
T {72 k: 20x largest R2} 1580 1140 0 0 0.2 0.2 {}
T {72 k: 20x largest R2} 1740 1140 0 0 0.2 0.2 {}
T {0.1 pF} 1920 1140 0 0 0.2 0.2 {}
N -200 120 200 120 {lab=vdd}
N -200 170 -200 120 {lab=vdd}
N 200 170 200 120 {lab=vdd}
N -200 230 -200 270 {lab=sxa}
N -200 270 -200 310 {lab=sxa}
N 200 230 200 270 {lab=sxb}
N 200 270 200 310 {lab=sxb}
N -200 270 -30 270 {lab=sxa}
N 30 270 200 270 {lab=sxb}
N -200 200 -160 200 {lab=vdd}
N 200 200 160 200 {lab=vdd}
N -200 340 -160 340 {lab=sxa}
N 200 340 160 340 {lab=sxb}
N -200 370 -200 400 {lab=nb6b}
N -200 400 120 400 {lab=nb6b}
N 120 400 120 460 {lab=nb6b}
N 120 460 120 490 {lab=nb6b}
N 200 370 200 420 {lab=nb6a}
N 200 420 -120 420 {lab=nb6a}
N -120 420 -120 460 {lab=nb6a}
N -120 460 -120 490 {lab=nb6a}
N -160 520 -180 520 {lab=nb6a}
N -180 520 -180 460 {lab=nb6a}
N -180 460 -120 460 {lab=nb6a}
N 160 520 180 520 {lab=nb6b}
N 180 520 180 460 {lab=nb6b}
N 180 460 120 460 {lab=nb6b}
N -120 550 -120 590 {lab=vss}
N 120 550 120 590 {lab=vss}
N -120 520 -80 520 {lab=vss}
N 120 520 80 520 {lab=vss}
N -180 460 -920 460 {lab=nb6a}
N -920 460 -920 -130 {lab=nb6a}
N 180 460 920 460 {lab=nb6b}
N 920 460 920 -130 {lab=nb6b}
N -780 -480 -780 340 {lab=o1a}
N -780 340 -240 340 {lab=o1a}
N -780 340 -780 760 {lab=o1a}
N 780 -480 780 340 {lab=o1b}
N 780 340 240 340 {lab=o1b}
N 780 340 780 760 {lab=o1b}
N -780 760 -680 760 {lab=o1a}
N -680 760 -440 760 {lab=o1a}
N -680 760 -680 790 {lab=o1a}
N -440 760 -440 790 {lab=o1a}
N -680 850 -680 880 {lab=om}
N -680 880 -440 880 {lab=om}
N -440 850 -440 880 {lab=om}
N -440 880 0 880 {lab=om}
N 780 760 680 760 {lab=o1b}
N 680 760 440 760 {lab=o1b}
N 680 760 680 790 {lab=o1b}
N 440 760 440 790 {lab=o1b}
N 680 850 680 880 {lab=om}
N 680 880 440 880 {lab=om}
N 440 850 440 880 {lab=om}
N 440 880 0 880 {lab=om}
N 0 880 0 980 {lab=om}
N 0 980 -40 980 {lab=om}
N 0 980 40 980 {lab=om}
N -80 950 -80 920 {lab=vdd}
N 80 950 80 920 {lab=vdd}
N -80 980 -120 980 {lab=vdd}
N 80 980 120 980 {lab=vdd}
N -80 1010 -80 1040 {lab=cmr}
N -80 1040 0 1040 {lab=cmr}
N 0 1040 80 1040 {lab=cmr}
N 80 1040 80 1010 {lab=cmr}
N 0 1040 0 1250 {lab=cmr}
N 0 1250 0 1270 {lab=cmr}
N 40 1300 60 1300 {lab=cmr}
N 60 1300 60 1250 {lab=cmr}
N 60 1250 0 1250 {lab=cmr}
N 60 1300 160 1300 {lab=cmr}
N 0 1300 -40 1300 {lab=vss}
N 200 1300 240 1300 {lab=vss}
N 0 1330 0 1400 {lab=vss}
N 200 1330 200 1400 {lab=vss}
N 200 1270 200 1060 {lab=cmo}
N 200 1060 360 1060 {lab=cmo}
N 360 1060 640 1060 {lab=cmo}
N 360 950 360 920 {lab=vdd}
N 360 980 400 980 {lab=vdd}
N 320 980 300 980 {lab=cmo}
N 300 980 300 1030 {lab=cmo}
N 300 1030 360 1030 {lab=cmo}
N 360 1010 360 1030 {lab=cmo}
N 360 1030 360 1060 {lab=cmo}
N 640 950 640 920 {lab=vdd}
N 640 980 600 980 {lab=vdd}
N 640 1010 640 1060 {lab=cmo}
N 680 980 720 980 {lab=e1}
N 720 980 720 1040 {lab=e1}
N 720 1040 820 1040 {lab=e1}
N 820 1040 1000 1040 {lab=e1}
N 820 1040 820 1070 {lab=e1}
N 820 1130 820 1400 {lab=vss}
N 1000 950 1000 920 {lab=vdd}
N 1000 980 960 980 {lab=vdd}
N 1000 1010 1000 1040 {lab=e1}
N 1000 1040 1000 1130 {lab=e1}
N 1240 950 1240 920 {lab=vdd}
N 1240 980 1280 980 {lab=vdd}
N 1040 980 1160 980 {lab=ed}
N 1160 980 1200 980 {lab=ed}
N 1160 980 1160 1060 {lab=ed}
N 1160 1060 1240 1060 {lab=ed}
N 1240 1010 1240 1060 {lab=ed}
N 1240 1060 1240 1130 {lab=ed}
N 900 1160 960 1160 {lab=vcm}
N 1000 1160 1040 1160 {lab=vss}
N 1240 1160 1200 1160 {lab=vss}
N 1000 1190 1000 1200 {lab=seb}
N 1240 1190 1240 1200 {lab=sea}
N 1000 1260 1000 1280 {lab=se}
N 1000 1280 1120 1280 {lab=se}
N 1120 1280 1240 1280 {lab=se}
N 1240 1280 1240 1260 {lab=se}
N 1120 1280 1120 1310 {lab=se}
N 1120 1370 1120 1400 {lab=vss}
N 1120 1340 1160 1340 {lab=vss}
N 0 1400 200 1400 {lab=vss}
N 200 1400 820 1400 {lab=vss}
N 820 1400 1120 1400 {lab=vss}
N 1280 1160 1400 1160 {lab=cms}
N 1400 1160 1560 1160 {lab=cms}
N 1560 1160 1720 1160 {lab=cms}
N 1720 1160 1900 1160 {lab=cms}
N 1400 1130 1400 1160 {lab=cms}
N 1560 1130 1560 1160 {lab=cms}
N 1720 1130 1720 1160 {lab=cms}
N 1900 1130 1900 1160 {lab=cms}
N 1340 1040 1400 1040 {lab=senp}
N 1400 1040 1560 1040 {lab=senp}
N 1400 1040 1400 1070 {lab=senp}
N 1560 1040 1560 1070 {lab=senp}
N 1720 1040 1900 1040 {lab=senn}
N 1900 1040 1960 1040 {lab=senn}
N 1720 1040 1720 1070 {lab=senn}
N 1900 1040 1900 1070 {lab=senn}
C {sky130_fd_pr/pfet_01v8.sym} -220 200 0 0 {name=MPT6A
W=11.2
L=0.25
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -220 340 0 0 {name=MPXA
W=20
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 200 0 1 {name=MPT6B
W=11.2
L=0.25
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 340 0 1 {name=MPXB
W=20
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 0 270 3 0 {name=RX
W=1.41
L=3.25
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -140 520 0 0 {name=MND6A
W=2.6
L=0.25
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 520 0 1 {name=MND6B
W=2.6
L=0.25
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
C {sky130_fd_pr/res_high_po.sym} -680 820 0 0 {name=RAA
W=0.35
L=440.21
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -440 820 0 0 {name=CAA
model=cap_mim_m3_1
W=11
L=44
MF=1
spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 680 820 0 1 {name=RAB
W=0.35
L=440.21
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 820 0 1 {name=CAB
model=cap_mim_m3_1
W=11
L=44
MF=1
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -60 980 0 1 {name=MP5RA
W=18.75
L=0.2
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 60 980 0 0 {name=MP5RB
W=18.75
L=0.2
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 1300 0 1 {name=MNR
W=10
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 1300 0 0 {name=MNRM
W=34
L=0.5
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 340 980 0 0 {name=MPD
W=52
L=0.25
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 660 980 0 1 {name=MPG
W=100
L=0.5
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 1100 0 0 {name=CE
model=cap_mim_m3_1
W=89.25
L=89.25
MF=1
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1020 980 0 1 {name=MPEB
W=10
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1220 980 0 0 {name=MPEA
W=10
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 1160 0 0 {name=MNEB
W=2
L=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1160 0 1 {name=MNEA
W=2
L=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1340 0 0 {name=MNE
W=3
L=0.5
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
C {sky130_fd_pr/res_high_po.sym} 1000 1230 0 0 {name=RSEB
W=0.35
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1240 1230 0 1 {name=RSEA
W=0.35
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 980 1230 0 0 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1230 0 1 {name=l202 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1100 0 0 {name=CSA
model=cap_mim_m3_1
W=6.88
L=6.88
MF=1
spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1560 1100 0 0 {name=RSA
W=0.35
L=78.26
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1720 1100 0 0 {name=RSB
W=0.35
L=78.26
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1100 0 0 {name=CSB
model=cap_mim_m3_1
W=6.88
L=6.88
MF=1
spiceprefix=X}
C {lab_pin.sym} -200 120 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -240 200 0 0 {name=l102 sig_type=std_logic lab=nbb}
C {lab_pin.sym} 240 200 0 1 {name=l103 sig_type=std_logic lab=nbb}
C {lab_pin.sym} -160 200 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 200 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 340 0 1 {name=l106 sig_type=std_logic lab=sxa}
C {lab_pin.sym} 160 340 0 0 {name=l107 sig_type=std_logic lab=sxb}
C {lab_pin.sym} 0 290 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 590 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 590 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 520 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 520 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} -700 820 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 820 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 920 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 920 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 980 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 980 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 1300 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 1300 0 1 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 920 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 980 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 920 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 980 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 920 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 980 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 920 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 980 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 1160 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 1160 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 1340 0 0 {name=l131 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1160 1340 0 1 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 1400 0 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 1100 0 0 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1100 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_wire.sym} -500 460 0 0 {name=l136 sig_type=std_logic lab=nb6a}
C {lab_wire.sym} 500 460 0 1 {name=l137 sig_type=std_logic lab=nb6b}
C {lab_wire.sym} -300 880 0 0 {name=l138 sig_type=std_logic lab=om}
C {lab_wire.sym} 40 1040 0 1 {name=l139 sig_type=std_logic lab=cmr}
C {lab_wire.sym} 500 1060 0 0 {name=l140 sig_type=std_logic lab=cmo}
C {lab_wire.sym} 900 1040 0 0 {name=l141 sig_type=std_logic lab=e1}
C {lab_wire.sym} 1240 1100 0 1 {name=l142 sig_type=std_logic lab=ed}
C {lab_wire.sym} 1060 1280 0 0 {name=l143 sig_type=std_logic lab=se}
C {lab_wire.sym} 1000 1200 3 1 {name=l203 sig_type=std_logic lab=seb}
C {lab_wire.sym} 1240 1200 3 0 {name=l204 sig_type=std_logic lab=sea}
C {lab_wire.sym} 1340 1160 0 0 {name=l144 sig_type=std_logic lab=cms}
C {lab_wire.sym} -500 -820 0 0 {name=l145 sig_type=std_logic lab=sp}
C {lab_wire.sym} -200 250 0 0 {name=l146 sig_type=std_logic lab=sxa}
C {lab_wire.sym} 200 250 0 1 {name=l147 sig_type=std_logic lab=sxb}
