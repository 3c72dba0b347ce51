v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -240 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=IB}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB
W=2
L=16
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
T {IB diode, long L to match the tails} 60 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MT1
W=4
L=16
nf=2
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
T {pair 1 tail, two MPB fingers give 2 x IB} 360 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=T1}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MT2
W=4
L=16
nf=2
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
T {pair 2 tail, two MPB fingers give 2 x IB} 660 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=T2}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MD1P
W=40
L=2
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
T {diode degeneration, 4 x MD1N like M1P} 960 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=T1}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=S1P}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=S1P}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=T1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MD1N
W=10
L=2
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
T {diode degeneration, W/L 5 keeps VSG low at ss 0 C} 1260 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=T1}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=S1N}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=S1N}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=T1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MD2P
W=10
L=2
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
T {diode degeneration, W/L 5 keeps VSG low at ss 0 C} 1560 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=T2}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=S2P}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=S2P}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=T2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MD2N
W=40
L=2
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
T {diode degeneration, 4 x MD2P like M2N} 60 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=T2}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=S2N}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=S2N}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=T2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=M1P
W=16
L=1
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
T {pair 1, 4:1 to M1N sets the doublet offset} 360 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 1 {name=l29 lab=S1P}
C {lab_pin.sym} 280 300 0 0 {name=l30 lab=INP}
C {lab_pin.sym} 320 330 0 1 {name=l31 lab=MA}
C {lab_pin.sym} 320 300 0 1 {name=l32 lab=S1P}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=M1N
W=4
L=1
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
T {short L and bulk on source keep the INN load low} 660 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 1 {name=l33 lab=S1N}
C {lab_pin.sym} 580 300 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 620 330 0 1 {name=l35 lab=MB}
C {lab_pin.sym} 620 300 0 1 {name=l36 lab=S1N}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 300 0 0 {name=M2P
W=4
L=1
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
T {pair 2, cross-connected to pair 1} 960 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 270 0 1 {name=l37 lab=S2P}
C {lab_pin.sym} 880 300 0 0 {name=l38 lab=INP}
C {lab_pin.sym} 920 330 0 1 {name=l39 lab=MA}
C {lab_pin.sym} 920 300 0 1 {name=l40 lab=S2P}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=M2N
W=16
L=1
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
T {pair 2, 4:1 to M2P} 1260 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 1 {name=l41 lab=S2N}
C {lab_pin.sym} 1180 300 0 0 {name=l42 lab=INN}
C {lab_pin.sym} 1220 330 0 1 {name=l43 lab=MB}
C {lab_pin.sym} 1220 300 0 1 {name=l44 lab=S2N}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MNA
W=3
L=10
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
T {INP side mirror diode, long L for low offset} 1560 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 270 0 1 {name=l45 lab=MA}
C {lab_pin.sym} 1480 300 0 0 {name=l46 lab=MA}
C {lab_pin.sym} 1520 330 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MNO
W=3
L=10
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
T {output mirror, matches MNA} 360 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 570 0 1 {name=l53 lab=OUT}
C {lab_pin.sym} 280 600 0 0 {name=l54 lab=MA}
C {lab_pin.sym} 320 630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MNB
W=3
L=10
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
T {INN side mirror diode, long L for low offset} 960 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 570 0 1 {name=l61 lab=MB}
C {lab_pin.sym} 880 600 0 0 {name=l62 lab=MB}
C {lab_pin.sym} 920 630 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MNC
W=3
L=10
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
T {turns the INN side to the PMOS mirror} 1560 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 570 0 1 {name=l69 lab=MP}
C {lab_pin.sym} 1480 600 0 0 {name=l70 lab=MB}
C {lab_pin.sym} 1520 630 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1520 600 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MPD
W=4
L=8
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
T {PMOS mirror diode} 360 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 870 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 280 900 0 0 {name=l78 lab=MP}
C {lab_pin.sym} 320 930 0 1 {name=l79 lab=MP}
C {lab_pin.sym} 320 900 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=MPO
W=4
L=8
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
T {output mirror, matches MPD} 960 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 870 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 880 900 0 0 {name=l86 lab=MP}
C {lab_pin.sym} 920 930 0 1 {name=l87 lab=OUT}
C {lab_pin.sym} 920 900 0 1 {name=l88 lab=VDD}
C {capa.sym} 0 1400 0 0 {name=Cw_IB
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
T {wire load 4 fF} 20 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1370 0 1 {name=l93 lab=IB}
C {lab_pin.sym} 0 1430 0 1 {name=l94 lab=VSS}
C {capa.sym} 150 1400 0 0 {name=Cw_INN
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
T {wire load 2 fF} 170 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 150 1370 0 1 {name=l95 lab=INN}
C {lab_pin.sym} 150 1430 0 1 {name=l96 lab=VSS}
C {capa.sym} 300 1400 0 0 {name=Cw_INP
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
T {wire load 2 fF} 320 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1370 0 1 {name=l97 lab=INP}
C {lab_pin.sym} 300 1430 0 1 {name=l98 lab=VSS}
C {capa.sym} 450 1400 0 0 {name=Cw_MA
m=1
value=7f
footprint=1206
device="ceramic capacitor"}
T {wire load 7 fF} 470 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 450 1370 0 1 {name=l99 lab=MA}
C {lab_pin.sym} 450 1430 0 1 {name=l100 lab=VSS}
C {capa.sym} 600 1400 0 0 {name=Cw_MB
m=1
value=7f
footprint=1206
device="ceramic capacitor"}
T {wire load 7 fF} 620 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1370 0 1 {name=l101 lab=MB}
C {lab_pin.sym} 600 1430 0 1 {name=l102 lab=VSS}
C {capa.sym} 750 1400 0 0 {name=Cw_MP
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
T {wire load 6 fF} 770 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 750 1370 0 1 {name=l103 lab=MP}
C {lab_pin.sym} 750 1430 0 1 {name=l104 lab=VSS}
C {capa.sym} 900 1400 0 0 {name=Cw_OUT
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
T {wire load 2 fF} 920 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1370 0 1 {name=l105 lab=OUT}
C {lab_pin.sym} 900 1430 0 1 {name=l106 lab=VSS}
C {capa.sym} 1050 1400 0 0 {name=Cw_S1N
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
T {wire load 4 fF} 1070 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1050 1370 0 1 {name=l107 lab=S1N}
C {lab_pin.sym} 1050 1430 0 1 {name=l108 lab=VSS}
C {capa.sym} 1200 1400 0 0 {name=Cw_S1P
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
T {wire load 4 fF} 1220 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1370 0 1 {name=l109 lab=S1P}
C {lab_pin.sym} 1200 1430 0 1 {name=l110 lab=VSS}
C {capa.sym} 1350 1400 0 0 {name=Cw_S2N
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
T {wire load 4 fF} 1370 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1350 1370 0 1 {name=l111 lab=S2N}
C {lab_pin.sym} 1350 1430 0 1 {name=l112 lab=VSS}
C {capa.sym} 0 1600 0 0 {name=Cw_S2P
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
T {wire load 4 fF} 20 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1570 0 1 {name=l113 lab=S2P}
C {lab_pin.sym} 0 1630 0 1 {name=l114 lab=VSS}
C {capa.sym} 150 1600 0 0 {name=Cw_T1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
T {wire load 5 fF} 170 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 150 1570 0 1 {name=l115 lab=T1}
C {lab_pin.sym} 150 1630 0 1 {name=l116 lab=VSS}
C {capa.sym} 300 1600 0 0 {name=Cw_T2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
T {wire load 5 fF} 320 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1570 0 1 {name=l117 lab=T2}
C {lab_pin.sym} 300 1630 0 1 {name=l118 lab=VSS}