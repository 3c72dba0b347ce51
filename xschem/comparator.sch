v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=INR}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=INF}
C {opin.sym} -400 -200 0 0 {name=p6 lab=OUT}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=IB}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB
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
T {IB diode, the 10 nA unit} 60 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPN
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
T {copies IB into the NMOS bias} 460 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=NB}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNB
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
T {NMOS bias diode} 860 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=NB}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=NB}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNT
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
T {tail, 8 x IB sets the delay} 1260 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=NB}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M1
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
T {input pair, area set by the offset budget, lvt for headroom at low VREF} 60 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=DA}
C {lab_pin.sym} 20 330 0 1 {name=l18 lab=TAIL}
C {lab_pin.sym} -20 300 0 0 {name=l19 lab=INP}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M2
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
T {same as M1} 460 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 1 {name=l21 lab=Y}
C {lab_pin.sym} 420 330 0 1 {name=l22 lab=TAIL}
C {lab_pin.sym} 380 300 0 0 {name=l23 lab=INX}
C {lab_pin.sym} 420 300 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MPA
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
T {mirror diode, long and narrow for a small offset share} 860 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 330 0 1 {name=l25 lab=DA}
C {lab_pin.sym} 820 270 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l27 lab=DA}
C {lab_pin.sym} 820 300 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPD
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
T {mirror output, same as MPA} 1260 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 330 0 1 {name=l29 lab=Y}
C {lab_pin.sym} 1220 270 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l31 lab=DA}
C {lab_pin.sym} 1220 300 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MCS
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
T {second stage, lvt trips near VDD so OUT falls fast} 60 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 1 {name=l33 lab=OUT2}
C {lab_pin.sym} 20 570 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l35 lab=Y}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNS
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
T {second stage load, 2 x IB} 460 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 1 {name=l37 lab=OUT2}
C {lab_pin.sym} 420 630 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l39 lab=NB}
C {lab_pin.sym} 420 600 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MI1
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
T {output inverter, ample for 50 fF} 860 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 630 0 1 {name=l41 lab=OUT}
C {lab_pin.sym} 820 570 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l43 lab=OUT2}
C {lab_pin.sym} 820 600 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MI2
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
T {output inverter} 1260 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 1220 630 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1180 600 0 0 {name=l47 lab=OUT2}
C {lab_pin.sym} 1220 600 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=MSR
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
T {INR switch, on while OUT is low, bulk on INR keeps it on at low VREF} 60 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 930 0 1 {name=l49 lab=INX}
C {lab_pin.sym} 20 870 0 1 {name=l50 lab=INR}
C {lab_pin.sym} -20 900 0 0 {name=l51 lab=OUT}
C {lab_pin.sym} 20 900 0 1 {name=l52 lab=INR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 900 0 0 {name=MSF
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
T {INF switch, on while OUT is high, minimum size for little charge} 460 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 870 0 1 {name=l53 lab=INX}
C {lab_pin.sym} 420 930 0 1 {name=l54 lab=INF}
C {lab_pin.sym} 380 900 0 0 {name=l55 lab=OUT}
C {lab_pin.sym} 420 900 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=CX model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {about 100 fF, holds INX to a few mV against the switch charge} 840 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 870 0 1 {name=l57 lab=INX}
C {lab_pin.sym} 800 930 0 1 {name=l58 lab=VSS}
C {capa.sym} 0 1300 0 0 {name=Cw_IB
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
T {wire load} 20 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1270 0 1 {name=l59 lab=IB}
C {lab_pin.sym} 0 1330 0 1 {name=l60 lab=VSS}
C {capa.sym} 150 1300 0 0 {name=Cw_NB
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
T {wire load} 170 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 150 1270 0 1 {name=l61 lab=NB}
C {lab_pin.sym} 150 1330 0 1 {name=l62 lab=VSS}
C {capa.sym} 300 1300 0 0 {name=Cw_TAIL
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
T {wire load} 320 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1270 0 1 {name=l63 lab=TAIL}
C {lab_pin.sym} 300 1330 0 1 {name=l64 lab=VSS}
C {capa.sym} 450 1300 0 0 {name=Cw_INP
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
T {wire load} 470 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 450 1270 0 1 {name=l65 lab=INP}
C {lab_pin.sym} 450 1330 0 1 {name=l66 lab=VSS}
C {capa.sym} 600 1300 0 0 {name=Cw_INX
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
T {wire load} 620 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1270 0 1 {name=l67 lab=INX}
C {lab_pin.sym} 600 1330 0 1 {name=l68 lab=VSS}
C {capa.sym} 750 1300 0 0 {name=Cw_DA
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
T {wire load} 770 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 750 1270 0 1 {name=l69 lab=DA}
C {lab_pin.sym} 750 1330 0 1 {name=l70 lab=VSS}
C {capa.sym} 900 1300 0 0 {name=Cw_Y
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
T {wire load} 920 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1270 0 1 {name=l71 lab=Y}
C {lab_pin.sym} 900 1330 0 1 {name=l72 lab=VSS}
C {capa.sym} 1050 1300 0 0 {name=Cw_OUT2
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
T {wire load} 1070 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1050 1270 0 1 {name=l73 lab=OUT2}
C {lab_pin.sym} 1050 1330 0 1 {name=l74 lab=VSS}
C {capa.sym} 1200 1300 0 0 {name=Cw_OUT
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
T {wire load} 1220 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1270 0 1 {name=l75 lab=OUT}
C {lab_pin.sym} 1200 1330 0 1 {name=l76 lab=VSS}
C {capa.sym} 1350 1300 0 0 {name=Cw_INR
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
T {wire load} 1370 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1350 1270 0 1 {name=l77 lab=INR}
C {lab_pin.sym} 1350 1330 0 1 {name=l78 lab=VSS}
C {capa.sym} 1500 1300 0 0 {name=Cw_INF
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
T {wire load} 1520 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1270 0 1 {name=l79 lab=INF}
C {lab_pin.sym} 1500 1330 0 1 {name=l80 lab=VSS}
