v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 200 -540 200 -470 {}
N 200 -470 200 -440 {}
N 380 -540 380 -470 {}
N 380 -470 380 -440 {}
N 240 -440 290 -440 {}
N 290 -440 340 -440 {}
N 200 -410 200 -380 {}
N 200 -380 290 -380 {}
N 290 -440 290 -380 {}
N 80 -380 200 -380 {}
N 380 -110 380 60 {}
N 380 -140 380 -110 {}
N 380 -410 380 -320 {}
N 380 -320 380 -200 {}
N 380 -200 380 -170 {}
N 620 -110 620 -80 {}
N 620 -80 620 60 {}
N 620 -140 620 -110 {}
N 420 -140 460 -140 {}
N 460 -140 540 -140 {}
N 540 -140 580 -140 {}
N 460 -200 460 -140 {}
N 380 -200 460 -200 {}
N 620 -210 620 -170 {}
N 620 -250 620 -210 {}
N 860 -250 860 -210 {}
N 620 -210 700 -210 {}
N 700 -210 860 -210 {}
N 620 -280 740 -280 {}
N 740 -280 860 -280 {}
N 740 -280 740 -80 {}
N 620 -80 740 -80 {}
N 80 -280 580 -280 {}
N 620 -540 620 -470 {}
N 620 -470 620 -440 {}
N 860 -540 860 -470 {}
N 860 -470 860 -440 {}
N 660 -440 700 -440 {}
N 700 -440 820 -440 {}
N 620 -410 620 -380 {}
N 620 -380 620 -340 {}
N 620 -340 620 -310 {}
N 700 -440 700 -380 {}
N 620 -380 700 -380 {}
N 860 -410 860 -360 {}
N 860 -360 860 -310 {}
N 1540 -540 1540 -470 {}
N 1540 -470 1540 -440 {}
N 1540 -110 1540 60 {}
N 1540 -140 1540 -110 {}
N 860 -360 1000 -360 {}
N 1000 -360 1480 -360 {}
N 1480 -440 1480 -360 {}
N 1480 -440 1500 -440 {}
N 1540 -410 1540 -380 {}
N 1540 -380 1540 -290 {}
N 1540 -290 1540 -170 {}
N 540 -140 540 -60 {}
N 540 -60 1480 -60 {}
N 1480 -140 1480 -60 {}
N 1480 -140 1500 -140 {}
N 1740 -540 1740 -470 {}
N 1740 -470 1740 -440 {}
N 1740 -110 1740 60 {}
N 1740 -140 1740 -110 {}
N 1540 -290 1680 -290 {}
N 1680 -440 1680 -290 {}
N 1680 -440 1700 -440 {}
N 1680 -290 1680 -140 {}
N 1680 -140 1700 -140 {}
N 1740 -410 1740 -290 {}
N 1740 -290 1740 -250 {}
N 1740 -250 1740 -170 {}
N 1740 -290 1920 -290 {}
N 1280 -330 1280 -300 {}
N 1190 -345 1280 -345 {}
N 1280 -345 1280 -330 {}
N 1280 -170 1280 -130 {}
N 1210 -130 1280 -130 {}
N 1280 -270 1280 -250 {}
N 1280 -250 1280 -230 {}
N 940 -250 1000 -250 {}
N 1000 -250 1100 -250 {}
N 1100 -250 1280 -250 {}
N 940 -280 940 -250 {}
N 900 -280 940 -280 {}
N 1320 -300 1340 -300 {}
N 1340 -300 1340 -250 {}
N 1340 -250 1340 -200 {}
N 1320 -200 1340 -200 {}
N 1340 -250 1740 -250 {}
N 1130 -200 1280 -200 {}
N 1130 -200 1130 -80 {}
N 740 -80 1000 -80 {}
N 1000 -80 1130 -80 {}
N 1000 -250 1000 -220 {}
N 1000 -160 1000 -80 {}
N 2060 -140 2060 -90 {}
N 2060 -30 2060 60 {}
N 2150 -140 2150 -90 {}
N 2150 -30 2150 60 {}
N 2240 -140 2240 -90 {}
N 2240 -30 2240 60 {}
N 2330 -140 2330 -90 {}
N 2330 -30 2330 60 {}
N 2420 -140 2420 -90 {}
N 2420 -30 2420 60 {}
N 2510 -140 2510 -90 {}
N 2510 -30 2510 60 {}
N 2600 -140 2600 -90 {}
N 2600 -30 2600 60 {}
N 2690 -140 2690 -90 {}
N 2690 -30 2690 60 {}
N 2780 -140 2780 -90 {}
N 2780 -30 2780 60 {}
N 2870 -140 2870 -90 {}
N 2870 -30 2870 60 {}
N 2960 -140 2960 -90 {}
N 2960 -30 2960 60 {}
N 80 60 380 60 {}
N 380 60 620 60 {}
N 620 60 1540 60 {}
N 1540 60 1740 60 {}
N 1740 60 2060 60 {}
N 2060 60 2150 60 {}
N 2150 60 2240 60 {}
N 2240 60 2330 60 {}
N 2330 60 2420 60 {}
N 2420 60 2510 60 {}
N 2510 60 2600 60 {}
N 2600 60 2690 60 {}
N 2690 60 2780 60 {}
N 2780 60 2870 60 {}
N 2870 60 2960 60 {}
N 80 -540 200 -540 {}
N 200 -540 380 -540 {}
N 380 -540 620 -540 {}
N 620 -540 860 -540 {}
N 860 -540 1540 -540 {}
N 1540 -540 1740 -540 {}
C {iopin.sym} 80 -540 0 1 {name=p1 lab=VDD}
C {iopin.sym} 80 60 0 1 {name=p2 lab=VSS}
C {ipin.sym} 80 -280 0 0 {name=p3 lab=INP}
C {ipin.sym} 1190 -345 0 0 {name=p4 lab=INR}
C {ipin.sym} 1210 -130 0 0 {name=p5 lab=INF}
C {opin.sym} 1920 -290 0 0 {name=p6 lab=OUT}
C {iopin.sym} 80 -380 0 1 {name=p7 lab=IB}
C {sky130_fd_pr/pfet_01v8.sym} 220 -440 0 1 {name=MPB
W=1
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
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 360 -440 0 0 {name=MPN
W=1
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
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 -140 0 1 {name=MNB
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 600 -140 0 0 {name=MNT
W=8
L=4
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -280 0 0 {name=M1
W=2
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -280 0 1 {name=M2
W=2
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 640 -440 0 1 {name=MPA
W=0.42
L=12.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 840 -440 0 0 {name=MPD
W=0.42
L=12.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 -440 0 0 {name=MCS
W=0.42
L=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -140 0 0 {name=MNS
W=2
L=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -440 0 0 {name=MI1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -140 0 0 {name=MI2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -300 0 1 {name=MSR
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -200 0 1 {name=MSF
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -190 0 0 {name=CX model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {capa.sym} 2060 -60 0 0 {name=Cw_IB
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 2150 -60 0 0 {name=Cw_NB
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 2240 -60 0 0 {name=Cw_TAIL
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 2330 -60 0 0 {name=Cw_INP
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 2420 -60 0 0 {name=Cw_INX
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 2510 -60 0 0 {name=Cw_DA
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 2600 -60 0 0 {name=Cw_Y
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 2690 -60 0 0 {name=Cw_OUT2
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 2780 -60 0 0 {name=Cw_OUT
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 2870 -60 0 0 {name=Cw_INR
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 2960 -60 0 0 {name=Cw_INF
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_wire.sym} 380 -320 0 0 {name=l1 lab=NB}
C {lab_wire.sym} 700 -210 0 0 {name=l2 lab=TAIL}
C {lab_wire.sym} 620 -340 0 0 {name=l3 lab=DA}
C {lab_wire.sym} 1000 -360 0 0 {name=l4 lab=Y}
C {lab_wire.sym} 1540 -380 0 0 {name=l5 lab=OUT2}
C {lab_wire.sym} 1100 -250 0 0 {name=l6 lab=INX}
C {lab_pin.sym} 2060 -140 0 1 {name=l7 lab=IB}
C {lab_pin.sym} 2150 -140 0 1 {name=l8 lab=NB}
C {lab_pin.sym} 2240 -140 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 2330 -140 0 1 {name=l10 lab=INP}
C {lab_pin.sym} 2420 -140 0 1 {name=l11 lab=INX}
C {lab_pin.sym} 2510 -140 0 1 {name=l12 lab=DA}
C {lab_pin.sym} 2600 -140 0 1 {name=l13 lab=Y}
C {lab_pin.sym} 2690 -140 0 1 {name=l14 lab=OUT2}
C {lab_pin.sym} 2780 -140 0 1 {name=l15 lab=OUT}
C {lab_pin.sym} 2870 -140 0 1 {name=l16 lab=INR}
C {lab_pin.sym} 2960 -140 0 1 {name=l17 lab=INF}
T {estimated wire loads} 2040 -200 0 0 0.2 0.2 {}
T {IB diode, the
10 nA unit} 225 -532 0 0 0.2 0.2 {}
T {copies IB into
the NMOS bias} 395 -400 0 0 0.2 0.2 {}
T {NMOS bias
diode} 180 -150 0 0 0.2 0.2 {}
T {tail, 8 x IB sets the delay} 630 -45 0 0 0.2 0.2 {}
T {input pair, area set by
the offset budget, lvt for
headroom at low VREF} 395 -335 0 0 0.2 0.2 {}
T {same as M1} 950 -305 0 0 0.2 0.2 {}
T {mirror diode, long
and narrow for a
small offset share} 706 -412 0 0 0.2 0.2 {}
T {mirror output,
same as MPA} 975 -465 0 0 0.2 0.2 {}
T {second stage, lvt trips near
VDD so OUT falls fast} 1250 -470 0 0 0.2 0.2 {}
T {second stage
load, 2 x IB} 1550 -45 0 0 0.2 0.2 {}
T {output inverter,
ample for 50 fF} 1846 -470 0 0 0.2 0.2 {}
T {output inverter} 1750 -45 0 0 0.2 0.2 {}
T {INR switch, on while
OUT is low, bulk on INR
keeps it on at low VREF} 1355 -345 0 0 0.2 0.2 {}
T {INF switch, on while
OUT is high, minimum
size for little charge} 1355 -235 0 0 0.2 0.2 {}
T {about 100 fF,
holds INX to a
few mV against
the switch charge} 1010 -150 0 0 0.2 0.2 {}
