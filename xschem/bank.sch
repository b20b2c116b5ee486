v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fixed part} 240 -780 0 0 0.3 0.3 {}
T {nfix units, c1 on driven side} 320 -530 0 0 0.2 0.2 {}
T {code buffers} 100 -300 0 0 0.3 0.3 {}
T {bit 0} 720 -780 0 0 0.3 0.3 {}
T {min width: under 3% of g} 590 -570 0 0 0.2 0.2 {}
T {native: overdrive at vcm} 920 -570 0 1 0.2 0.2 {}
T {lsb, nl units} 900 -470 0 0 0.2 0.2 {}
T {enb: drives pfet gates} 350 -290 0 0 0.2 0.2 {}
T {min: code sees one gate} 350 -170 0 0 0.2 0.2 {}
T {en: drives native gates} 610 -290 0 0 0.2 0.2 {}
T {min size} 610 -170 0 0 0.2 0.2 {}
T {bit 1} 1560 -780 0 0 0.3 0.3 {}
T {min width, scaled with C1} 1430 -570 0 0 0.2 0.2 {}
T {native, scaled with C1} 1760 -570 0 1 0.2 0.2 {}
T {2 nl units} 1740 -470 0 0 0.2 0.2 {}
T {enb: drives pfet gates} 1190 -290 0 0 0.2 0.2 {}
T {min: code sees one gate} 1190 -170 0 0 0.2 0.2 {}
T {en: drives native gates} 1450 -290 0 0 0.2 0.2 {}
T {min size} 1450 -170 0 0 0.2 0.2 {}
T {bit 2} 2400 -780 0 0 0.3 0.3 {}
T {min width, scaled with C2} 2270 -570 0 0 0.2 0.2 {}
T {native, scaled with C2} 2600 -570 0 1 0.2 0.2 {}
T {4 nl units} 2580 -470 0 0 0.2 0.2 {}
T {enb: drives pfet gates} 2030 -290 0 0 0.2 0.2 {}
T {min: code sees one gate} 2030 -170 0 0 0.2 0.2 {}
T {en: drives native gates} 2290 -290 0 0 0.2 0.2 {}
T {min size} 2290 -170 0 0 0.2 0.2 {}
T {bit 3} 3240 -780 0 0 0.3 0.3 {}
T {min width, scaled with C3} 3110 -570 0 0 0.2 0.2 {}
T {native, scaled with C3} 3440 -570 0 1 0.2 0.2 {}
T {8 nl units} 3420 -470 0 0 0.2 0.2 {}
T {enb: drives pfet gates} 2870 -290 0 0 0.2 0.2 {}
T {min: code sees one gate} 2870 -170 0 0 0.2 0.2 {}
T {en: drives native gates} 3130 -290 0 0 0.2 0.2 {}
T {min size} 3130 -170 0 0 0.2 0.2 {}
T {bit 4} 4080 -780 0 0 0.3 0.3 {}
T {min width, scaled with C4} 3950 -570 0 0 0.2 0.2 {}
T {native, scaled with C4} 4280 -570 0 1 0.2 0.2 {}
T {16 nl units, msb} 4260 -470 0 0 0.2 0.2 {}
T {enb: drives pfet gates} 3710 -290 0 0 0.2 0.2 {}
T {min: code sees one gate} 3710 -170 0 0 0.2 0.2 {}
T {en: drives native gates} 3970 -290 0 0 0.2 0.2 {}
T {min size} 3970 -170 0 0 0.2 0.2 {}
N 300 -700 580 -700 {lab=top}
N 580 -700 940 -700 {lab=top}
N 940 -700 1420 -700 {lab=top}
N 1420 -700 1780 -700 {lab=top}
N 1780 -700 2260 -700 {lab=top}
N 2260 -700 2620 -700 {lab=top}
N 2620 -700 3100 -700 {lab=top}
N 3100 -700 3460 -700 {lab=top}
N 3460 -700 3940 -700 {lab=top}
N 3940 -700 4300 -700 {lab=top}
N 4300 -700 4420 -700 {lab=top}
N 100 -440 300 -440 {lab=bottom}
N 300 -440 880 -440 {lab=bottom}
N 880 -440 1720 -440 {lab=bottom}
N 1720 -440 2560 -440 {lab=bottom}
N 2560 -440 3400 -440 {lab=bottom}
N 3400 -440 4240 -440 {lab=bottom}
N 300 -600 300 -700 {lab=top}
N 300 -540 300 -440 {lab=bottom}
N 100 -370 340 -370 {lab=vdd}
N 100 -150 340 -150 {lab=vss}
N 340 -150 600 -150 {lab=vss}
N 600 -150 1180 -150 {lab=vss}
N 1180 -150 1440 -150 {lab=vss}
N 1440 -150 2020 -150 {lab=vss}
N 2020 -150 2280 -150 {lab=vss}
N 2280 -150 2860 -150 {lab=vss}
N 2860 -150 3120 -150 {lab=vss}
N 3120 -150 3700 -150 {lab=vss}
N 3700 -150 3960 -150 {lab=vss}
N 580 -700 580 -630 {lab=top}
N 940 -700 940 -630 {lab=top}
N 580 -570 580 -540 {lab=bit0}
N 940 -570 940 -540 {lab=bit0}
N 580 -540 880 -540 {lab=bit0}
N 880 -540 940 -540 {lab=bit0}
N 880 -480 880 -440 {lab=bottom}
N 500 -600 540 -600 {lab=enb0}
N 500 -260 500 -600 {lab=enb0}
N 980 -600 1000 -600 {lab=en0}
N 1000 -600 1000 -260 {lab=en0}
N 600 -260 1000 -260 {lab=en0}
N 600 -290 600 -260 {lab=en0}
N 600 -260 600 -230 {lab=en0}
N 560 -320 560 -260 {lab=enb0}
N 560 -260 560 -200 {lab=enb0}
N 340 -260 500 -260 {lab=enb0}
N 500 -260 560 -260 {lab=enb0}
N 340 -290 340 -260 {lab=enb0}
N 340 -260 340 -230 {lab=enb0}
N 300 -320 300 -260 {lab=code0}
N 300 -260 300 -200 {lab=code0}
N 260 -260 300 -260 {lab=code0}
N 340 -350 340 -370 {lab=vdd}
N 600 -350 600 -370 {lab=vdd}
N 340 -170 340 -150 {lab=vss}
N 600 -170 600 -150 {lab=vss}
N 1420 -700 1420 -630 {lab=top}
N 1780 -700 1780 -630 {lab=top}
N 1420 -570 1420 -540 {lab=bit1}
N 1780 -570 1780 -540 {lab=bit1}
N 1420 -540 1720 -540 {lab=bit1}
N 1720 -540 1780 -540 {lab=bit1}
N 1720 -480 1720 -440 {lab=bottom}
N 1340 -600 1380 -600 {lab=enb1}
N 1340 -260 1340 -600 {lab=enb1}
N 1820 -600 1840 -600 {lab=en1}
N 1840 -600 1840 -260 {lab=en1}
N 1440 -260 1840 -260 {lab=en1}
N 1440 -290 1440 -260 {lab=en1}
N 1440 -260 1440 -230 {lab=en1}
N 1400 -320 1400 -260 {lab=enb1}
N 1400 -260 1400 -200 {lab=enb1}
N 1180 -260 1340 -260 {lab=enb1}
N 1340 -260 1400 -260 {lab=enb1}
N 1180 -290 1180 -260 {lab=enb1}
N 1180 -260 1180 -230 {lab=enb1}
N 1140 -320 1140 -260 {lab=code1}
N 1140 -260 1140 -200 {lab=code1}
N 1100 -260 1140 -260 {lab=code1}
N 1180 -350 1180 -370 {lab=vdd}
N 1440 -350 1440 -370 {lab=vdd}
N 1180 -170 1180 -150 {lab=vss}
N 1440 -170 1440 -150 {lab=vss}
N 2260 -700 2260 -630 {lab=top}
N 2620 -700 2620 -630 {lab=top}
N 2260 -570 2260 -540 {lab=bit2}
N 2620 -570 2620 -540 {lab=bit2}
N 2260 -540 2560 -540 {lab=bit2}
N 2560 -540 2620 -540 {lab=bit2}
N 2560 -480 2560 -440 {lab=bottom}
N 2180 -600 2220 -600 {lab=enb2}
N 2180 -260 2180 -600 {lab=enb2}
N 2660 -600 2680 -600 {lab=en2}
N 2680 -600 2680 -260 {lab=en2}
N 2280 -260 2680 -260 {lab=en2}
N 2280 -290 2280 -260 {lab=en2}
N 2280 -260 2280 -230 {lab=en2}
N 2240 -320 2240 -260 {lab=enb2}
N 2240 -260 2240 -200 {lab=enb2}
N 2020 -260 2180 -260 {lab=enb2}
N 2180 -260 2240 -260 {lab=enb2}
N 2020 -290 2020 -260 {lab=enb2}
N 2020 -260 2020 -230 {lab=enb2}
N 1980 -320 1980 -260 {lab=code2}
N 1980 -260 1980 -200 {lab=code2}
N 1940 -260 1980 -260 {lab=code2}
N 2020 -350 2020 -370 {lab=vdd}
N 2280 -350 2280 -370 {lab=vdd}
N 2020 -170 2020 -150 {lab=vss}
N 2280 -170 2280 -150 {lab=vss}
N 3100 -700 3100 -630 {lab=top}
N 3460 -700 3460 -630 {lab=top}
N 3100 -570 3100 -540 {lab=bit3}
N 3460 -570 3460 -540 {lab=bit3}
N 3100 -540 3400 -540 {lab=bit3}
N 3400 -540 3460 -540 {lab=bit3}
N 3400 -480 3400 -440 {lab=bottom}
N 3020 -600 3060 -600 {lab=enb3}
N 3020 -260 3020 -600 {lab=enb3}
N 3500 -600 3520 -600 {lab=en3}
N 3520 -600 3520 -260 {lab=en3}
N 3120 -260 3520 -260 {lab=en3}
N 3120 -290 3120 -260 {lab=en3}
N 3120 -260 3120 -230 {lab=en3}
N 3080 -320 3080 -260 {lab=enb3}
N 3080 -260 3080 -200 {lab=enb3}
N 2860 -260 3020 -260 {lab=enb3}
N 3020 -260 3080 -260 {lab=enb3}
N 2860 -290 2860 -260 {lab=enb3}
N 2860 -260 2860 -230 {lab=enb3}
N 2820 -320 2820 -260 {lab=code3}
N 2820 -260 2820 -200 {lab=code3}
N 2780 -260 2820 -260 {lab=code3}
N 2860 -350 2860 -370 {lab=vdd}
N 3120 -350 3120 -370 {lab=vdd}
N 2860 -170 2860 -150 {lab=vss}
N 3120 -170 3120 -150 {lab=vss}
N 3940 -700 3940 -630 {lab=top}
N 4300 -700 4300 -630 {lab=top}
N 3940 -570 3940 -540 {lab=bit4}
N 4300 -570 4300 -540 {lab=bit4}
N 3940 -540 4240 -540 {lab=bit4}
N 4240 -540 4300 -540 {lab=bit4}
N 4240 -480 4240 -440 {lab=bottom}
N 3860 -600 3900 -600 {lab=enb4}
N 3860 -260 3860 -600 {lab=enb4}
N 4340 -600 4360 -600 {lab=en4}
N 4360 -600 4360 -260 {lab=en4}
N 3960 -260 4360 -260 {lab=en4}
N 3960 -290 3960 -260 {lab=en4}
N 3960 -260 3960 -230 {lab=en4}
N 3920 -320 3920 -260 {lab=enb4}
N 3920 -260 3920 -200 {lab=enb4}
N 3700 -260 3860 -260 {lab=enb4}
N 3860 -260 3920 -260 {lab=enb4}
N 3700 -290 3700 -260 {lab=enb4}
N 3700 -260 3700 -230 {lab=enb4}
N 3660 -320 3660 -260 {lab=code4}
N 3660 -260 3660 -200 {lab=code4}
N 3620 -260 3660 -260 {lab=code4}
N 3700 -350 3700 -370 {lab=vdd}
N 3960 -350 3960 -370 {lab=vdd}
N 3700 -170 3700 -150 {lab=vss}
N 3960 -170 3960 -150 {lab=vss}
C {iopin.sym} 100 -440 0 1 {name=p1 lab=bottom}
C {iopin.sym} 4420 -700 0 0 {name=p2 lab=top}
C {ipin.sym} 260 -260 0 0 {name=p3 lab=code0}
C {ipin.sym} 1100 -260 0 0 {name=p4 lab=code1}
C {ipin.sym} 1940 -260 0 0 {name=p5 lab=code2}
C {ipin.sym} 2780 -260 0 0 {name=p6 lab=code3}
C {ipin.sym} 3620 -260 0 0 {name=p7 lab=code4}
C {iopin.sym} 100 -370 0 1 {name=p8 lab=vdd}
C {iopin.sym} 100 -150 0 1 {name=p9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -570 0 0 {name=CF
model=cap_mim_m3_1
W=wu
L=lu
MF=nfix
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -510 0 0 {name=C0
model=cap_mim_m3_1
W=wu
L=lu
MF=nl
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 560 -600 0 0 {name=MP0
W=0.42
L=0.35
body=vdd
nf=1
mult=nl
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 960 -600 0 1 {name=MN0
W=wsw
L=0.5
body=vss
nf=2
mult=nl
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 320 -320 0 0 {name=MI0P
W=0.84
L=0.15
body=vdd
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
C {sky130_fd_pr/nfet3_01v8.sym} 320 -200 0 0 {name=MI0N
W=0.42
L=0.15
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
C {sky130_fd_pr/pfet3_01v8.sym} 580 -320 0 0 {name=MJ0P
W=0.84
L=0.15
body=vdd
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
C {sky130_fd_pr/nfet3_01v8.sym} 580 -200 0 0 {name=MJ0N
W=0.42
L=0.15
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
C {lab_pin.sym} 600 -370 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 710 -540 0 0 {name=l10 sig_type=std_logic lab=bit0}
C {lab_wire.sym} 480 -260 0 0 {name=l11 sig_type=std_logic lab=enb0}
C {lab_wire.sym} 980 -260 0 0 {name=l12 sig_type=std_logic lab=en0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 -510 0 0 {name=C1
model=cap_mim_m3_1
W=wu
L=lu
MF='nl*2'
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1400 -600 0 0 {name=MP1
W=0.42
L=0.35
body=vdd
nf=1
mult='nl*2'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 1800 -600 0 1 {name=MN1
W=wsw
L=0.5
body=vss
nf=2
mult='nl*2'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1160 -320 0 0 {name=MI1P
W=0.84
L=0.15
body=vdd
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
C {sky130_fd_pr/nfet3_01v8.sym} 1160 -200 0 0 {name=MI1N
W=0.42
L=0.15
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
C {sky130_fd_pr/pfet3_01v8.sym} 1420 -320 0 0 {name=MJ1P
W=0.84
L=0.15
body=vdd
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
C {sky130_fd_pr/nfet3_01v8.sym} 1420 -200 0 0 {name=MJ1N
W=0.42
L=0.15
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
C {lab_pin.sym} 1180 -370 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 -370 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1550 -540 0 0 {name=l13 sig_type=std_logic lab=bit1}
C {lab_wire.sym} 1320 -260 0 0 {name=l14 sig_type=std_logic lab=enb1}
C {lab_wire.sym} 1820 -260 0 0 {name=l15 sig_type=std_logic lab=en1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 -510 0 0 {name=C2
model=cap_mim_m3_1
W=wu
L=lu
MF='nl*4'
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2240 -600 0 0 {name=MP2
W=0.42
L=0.35
body=vdd
nf=1
mult='nl*4'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 2640 -600 0 1 {name=MN2
W=wsw
L=0.5
body=vss
nf=2
mult='nl*4'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2000 -320 0 0 {name=MI2P
W=0.84
L=0.15
body=vdd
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
C {sky130_fd_pr/nfet3_01v8.sym} 2000 -200 0 0 {name=MI2N
W=0.42
L=0.15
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
C {sky130_fd_pr/pfet3_01v8.sym} 2260 -320 0 0 {name=MJ2P
W=0.84
L=0.15
body=vdd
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
C {sky130_fd_pr/nfet3_01v8.sym} 2260 -200 0 0 {name=MJ2N
W=0.42
L=0.15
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
C {lab_pin.sym} 2020 -370 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 -370 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2390 -540 0 0 {name=l16 sig_type=std_logic lab=bit2}
C {lab_wire.sym} 2160 -260 0 0 {name=l17 sig_type=std_logic lab=enb2}
C {lab_wire.sym} 2660 -260 0 0 {name=l18 sig_type=std_logic lab=en2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 -510 0 0 {name=C3
model=cap_mim_m3_1
W=wu
L=lu
MF='nl*8'
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3080 -600 0 0 {name=MP3
W=0.42
L=0.35
body=vdd
nf=1
mult='nl*8'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 3480 -600 0 1 {name=MN3
W=wsw
L=0.5
body=vss
nf=2
mult='nl*8'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2840 -320 0 0 {name=MI3P
W=0.84
L=0.15
body=vdd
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
C {sky130_fd_pr/nfet3_01v8.sym} 2840 -200 0 0 {name=MI3N
W=0.42
L=0.15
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
C {sky130_fd_pr/pfet3_01v8.sym} 3100 -320 0 0 {name=MJ3P
W=0.84
L=0.15
body=vdd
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
C {sky130_fd_pr/nfet3_01v8.sym} 3100 -200 0 0 {name=MJ3N
W=0.42
L=0.15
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
C {lab_pin.sym} 2860 -370 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 -370 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 3230 -540 0 0 {name=l19 sig_type=std_logic lab=bit3}
C {lab_wire.sym} 3000 -260 0 0 {name=l20 sig_type=std_logic lab=enb3}
C {lab_wire.sym} 3500 -260 0 0 {name=l21 sig_type=std_logic lab=en3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4240 -510 0 0 {name=C4
model=cap_mim_m3_1
W=wu
L=lu
MF='nl*16'
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3920 -600 0 0 {name=MP4
W=0.42
L=0.35
body=vdd
nf=1
mult='nl*16'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 4320 -600 0 1 {name=MN4
W=wsw
L=0.5
body=vss
nf=2
mult='nl*16'
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 3680 -320 0 0 {name=MI4P
W=0.84
L=0.15
body=vdd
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
C {sky130_fd_pr/nfet3_01v8.sym} 3680 -200 0 0 {name=MI4N
W=0.42
L=0.15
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
C {sky130_fd_pr/pfet3_01v8.sym} 3940 -320 0 0 {name=MJ4P
W=0.84
L=0.15
body=vdd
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
C {sky130_fd_pr/nfet3_01v8.sym} 3940 -200 0 0 {name=MJ4N
W=0.42
L=0.15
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
C {lab_pin.sym} 3700 -370 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3960 -370 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 4070 -540 0 0 {name=l22 sig_type=std_logic lab=bit4}
C {lab_wire.sym} 3840 -260 0 0 {name=l23 sig_type=std_logic lab=enb4}
C {lab_wire.sym} 4340 -260 0 0 {name=l24 sig_type=std_logic lab=en4}
