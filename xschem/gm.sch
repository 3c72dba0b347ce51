v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 240 -470 240 -420 {}
N 240 -420 240 -390 {}
N 460 -470 460 -420 {}
N 460 -420 460 -390 {}
N 280 -390 330 -390 {}
N 330 -390 420 -390 {}
N 240 -360 240 -330 {}
N 240 -330 330 -330 {}
N 330 -390 330 -330 {}
N 80 -330 240 -330 {}
N 460 -360 460 -220 {}
N 460 -220 460 -210 {}
N 320 -210 460 -210 {}
N 460 -210 620 -210 {}
N 320 -210 320 -170 {}
N 320 -170 320 -140 {}
N 620 -210 620 -170 {}
N 620 -170 620 -140 {}
N 80 -140 280 -140 {}
N 80 -240 760 -240 {}
N 760 -240 760 -140 {}
N 660 -140 760 -140 {}
N 320 30 320 100 {}
N 320 0 320 30 {}
N 620 30 620 100 {}
N 620 0 620 30 {}
N 360 0 580 0 {}
N 320 -110 320 -80 {}
N 320 -80 320 -50 {}
N 320 -50 320 -30 {}
N 360 -50 360 0 {}
N 320 -50 360 -50 {}
N 620 -110 620 -70 {}
N 620 -70 620 -30 {}
N 620 -70 960 -70 {}
N 1090 -40 1090 10 {}
N 1090 70 1090 100 {}
N 1180 -40 1180 10 {}
N 1180 70 1180 100 {}
N 1270 -40 1270 10 {}
N 1270 70 1270 100 {}
N 1360 -40 1360 10 {}
N 1360 70 1360 100 {}
N 1450 -40 1450 10 {}
N 1450 70 1450 100 {}
N 1540 -40 1540 10 {}
N 1540 70 1540 100 {}
N 80 100 320 100 {}
N 320 100 620 100 {}
N 620 100 1090 100 {}
N 1090 100 1180 100 {}
N 1180 100 1270 100 {}
N 1270 100 1360 100 {}
N 1360 100 1450 100 {}
N 1450 100 1540 100 {}
N 80 -470 240 -470 {}
N 240 -470 460 -470 {}
C {iopin.sym} 80 -470 0 1 {name=p1 lab=VDD}
C {iopin.sym} 80 100 0 1 {name=p2 lab=VSS}
C {ipin.sym} 80 -140 0 0 {name=p3 lab=INP}
C {ipin.sym} 80 -240 0 0 {name=p4 lab=INN}
C {opin.sym} 960 -70 0 0 {name=p5 lab=OUT}
C {iopin.sym} 80 -330 0 1 {name=p6 lab=IB}
C {sky130_fd_pr/pfet_01v8.sym} 260 -390 0 1 {name=MB
W=3
L=4
nf=3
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
C {sky130_fd_pr/pfet_01v8.sym} 440 -390 0 0 {name=MT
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -140 0 0 {name=M1
W=1
L=16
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -140 0 1 {name=M2
W=1
L=16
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
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 1 {name=M3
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4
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
model=nfet_01v8
spiceprefix=X
}
C {capa.sym} 1090 40 0 0 {name=Cw_IB
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1180 40 0 0 {name=Cw_TAIL
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1270 40 0 0 {name=Cw_INP
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1360 40 0 0 {name=Cw_INN
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1450 40 0 0 {name=Cw_MA
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1540 40 0 0 {name=Cw_OUT
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_wire.sym} 460 -220 0 0 {name=l1 lab=TAIL}
C {lab_wire.sym} 320 -80 0 0 {name=l2 lab=MA}
C {lab_pin.sym} 1090 -40 0 1 {name=l3 lab=IB}
C {lab_pin.sym} 1180 -40 0 1 {name=l4 lab=TAIL}
C {lab_pin.sym} 1270 -40 0 1 {name=l5 lab=INP}
C {lab_pin.sym} 1360 -40 0 1 {name=l6 lab=INN}
C {lab_pin.sym} 1450 -40 0 1 {name=l7 lab=MA}
C {lab_pin.sym} 1540 -40 0 1 {name=l8 lab=OUT}
T {estimated wire loads} 1070 -100 0 0 0.2 0.2 {}
T {IB diode,
three 1 um
units} 290 -465 0 0 0.2 0.2 {}
T {tail, one unit gives IB / 3
for fL near 0.65 kHz} 570 -430 0 0 0.2 0.2 {}
T {long and narrow, raises
VSG so M2 stays
saturated at ff} 95 -202 0 0 0.2 0.2 {}
T {same as M1, its offset
sets the idle level
of BQ_OUT} 780 -160 0 0 0.2 0.2 {}
T {mirror diode, area
set by the offset
budget} 100 -30 0 0 0.2 0.2 {}
T {mirror output,
same as M3} 720 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 -370 0 0 {name=CIB
model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X
}
C {lab_pin.sym} 1840 -400 0 1 {name=la_cib_c0 lab=IB}
C {lab_pin.sym} 1840 -340 0 1 {name=la_cib_c1 lab=VDD}
T {IB to VDD, 2 pF: the bias follows
a supply step, whose charge through
the wiring to VSS would move OUT} 1880 -390 0 0 0.2 0.2 {}
