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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB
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
model=pfet_01v8
spiceprefix=X
}
T {IB diode, two 1 um units of IB / 2} 60 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MT
W=16
L=4
nf=16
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
T {tail, 16 units give 8 x IB} 460 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MS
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
model=pfet_01v8
spiceprefix=X
}
T {source into OUT, 8 units balance half the tail} 860 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=IB}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M1
W=8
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
T {INP side, W/L 4 keeps the pair in weak inversion, L 2 for low CLM} 60 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 330 0 1 {name=l13 lab=MA}
C {lab_pin.sym} 20 270 0 1 {name=l14 lab=TAIL}
C {lab_pin.sym} -20 300 0 0 {name=l15 lab=INP}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=M2
W=8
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
T {INN side, drain on VSS so the input device never drives OUT} 460 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 330 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 420 270 0 1 {name=l18 lab=TAIL}
C {lab_pin.sym} 380 300 0 0 {name=l19 lab=INN}
C {lab_pin.sym} 420 300 0 1 {name=l20 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M3
W=1
L=2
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
T {mirror diode, small gate so MA follows DET_OUT back after a strong mark} 60 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l21 lab=MA}
C {lab_pin.sym} 20 630 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l23 lab=MA}
C {lab_pin.sym} 20 600 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M4
W=1
L=2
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
T {mirror output, same as M3} 460 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 420 630 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l27 lab=MA}
C {lab_pin.sym} 420 600 0 1 {name=l28 lab=VSS}
C {capa.sym} 0 1000 0 0 {name=Cw_IB
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
T {wire load} 20 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 970 0 1 {name=l29 lab=IB}
C {lab_pin.sym} 0 1030 0 1 {name=l30 lab=VSS}
C {capa.sym} 150 1000 0 0 {name=Cw_TAIL
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
T {wire load} 170 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 150 970 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 150 1030 0 1 {name=l32 lab=VSS}
C {capa.sym} 300 1000 0 0 {name=Cw_INP
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
T {wire load} 320 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 970 0 1 {name=l33 lab=INP}
C {lab_pin.sym} 300 1030 0 1 {name=l34 lab=VSS}
C {capa.sym} 450 1000 0 0 {name=Cw_INN
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
T {wire load} 470 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 450 970 0 1 {name=l35 lab=INN}
C {lab_pin.sym} 450 1030 0 1 {name=l36 lab=VSS}
C {capa.sym} 600 1000 0 0 {name=Cw_MA
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
T {wire load} 620 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 970 0 1 {name=l37 lab=MA}
C {lab_pin.sym} 600 1030 0 1 {name=l38 lab=VSS}
C {capa.sym} 750 1000 0 0 {name=Cw_OUT
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
T {wire load} 770 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 750 970 0 1 {name=l39 lab=OUT}
C {lab_pin.sym} 750 1030 0 1 {name=l40 lab=VSS}
