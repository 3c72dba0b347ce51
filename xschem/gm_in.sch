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
N 1020 -470 1020 -420 {}
N 1020 -420 1020 -390 {}
N 330 -330 960 -330 {}
N 960 -390 960 -330 {}
N 960 -390 980 -390 {}
N 320 -210 460 -210 {}
N 460 -210 620 -210 {}
N 80 -140 280 -140 {}
N 80 -240 760 -240 {}
N 760 -240 760 -140 {}
N 660 -140 760 -140 {}
N 360 0 980 0 {}
N 320 -110 320 -80 {}
N 320 -80 320 -50 {}
N 320 -50 320 -30 {}
N 360 -50 360 0 {}
N 320 -50 360 -50 {}
N 620 -110 620 100 {}
N 1020 -360 1020 -70 {}
N 1020 -70 1020 -30 {}
N 1020 -70 1240 -70 {}
N 1370 -40 1370 10 {}
N 1370 70 1370 100 {}
N 1460 -40 1460 10 {}
N 1460 70 1460 100 {}
N 1550 -40 1550 10 {}
N 1550 70 1550 100 {}
N 1640 -40 1640 10 {}
N 1640 70 1640 100 {}
N 1730 -40 1730 10 {}
N 1730 70 1730 100 {}
N 1820 -40 1820 10 {}
N 1820 70 1820 100 {}
N 80 100 320 100 {}
N 320 100 620 100 {}
N 620 100 1020 100 {}
N 1020 100 1370 100 {}
N 1370 100 1460 100 {}
N 1460 100 1550 100 {}
N 1550 100 1640 100 {}
N 1640 100 1730 100 {}
N 1730 100 1820 100 {}
N 80 -470 240 -470 {}
N 240 -470 460 -470 {}
N 460 -470 1020 -470 {}
C {iopin.sym} 80 -470 0 1 {name=p1 lab=VDD}
C {iopin.sym} 80 100 0 1 {name=p2 lab=VSS}
C {ipin.sym} 80 -140 0 0 {name=p3 lab=INP}
C {ipin.sym} 80 -240 0 0 {name=p4 lab=INN}
C {opin.sym} 1240 -70 0 0 {name=p5 lab=OUT}
C {iopin.sym} 80 -330 0 1 {name=p6 lab=IB}
C {sky130_fd_pr/pfet_01v8.sym} 260 -390 0 1 {name=MB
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
C {sky130_fd_pr/pfet_01v8.sym} 440 -390 0 0 {name=MT
W=32
L=16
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 -390 0 0 {name=MS
W=16
L=16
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -140 0 0 {name=M1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -140 0 1 {name=M2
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
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 1 {name=M3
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M4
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
C {capa.sym} 1370 40 0 0 {name=Cw_IB
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1460 40 0 0 {name=Cw_TAIL
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1550 40 0 0 {name=Cw_INP
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1640 40 0 0 {name=Cw_INN
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1730 40 0 0 {name=Cw_MA
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1820 40 0 0 {name=Cw_OUT
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_wire.sym} 460 -220 0 0 {name=l1 lab=TAIL}
C {lab_wire.sym} 320 -80 0 0 {name=l2 lab=MA}
C {lab_pin.sym} 1370 -40 0 1 {name=l3 lab=IB}
C {lab_pin.sym} 1460 -40 0 1 {name=l4 lab=TAIL}
C {lab_pin.sym} 1550 -40 0 1 {name=l5 lab=INP}
C {lab_pin.sym} 1640 -40 0 1 {name=l6 lab=INN}
C {lab_pin.sym} 1730 -40 0 1 {name=l7 lab=MA}
C {lab_pin.sym} 1820 -40 0 1 {name=l8 lab=OUT}
T {estimated wire loads} 1350 -100 0 0 0.2 0.2 {}
T {IB diode, two
2 um units of
IB / 2, all three
at L 16 to match} 290 -465 0 0 0.2 0.2 {}
T {tail, 16 units
give 8 x IB} 570 -430 0 0 0.2 0.2 {}
T {source into OUT,
8 units balance
half the tail} 1130 -430 0 0 0.2 0.2 {}
T {INP side, W/L 4 keeps
the pair in weak
inversion, L 2 for
low CLM} 95 -216 0 0 0.2 0.2 {}
T {INN side, drain on VSS
so the input device
never drives OUT} 780 -150 0 0 0.2 0.2 {}
T {mirror diode, small gate
so MA follows DET_OUT
back after a strong mark} 95 -30 0 0 0.2 0.2 {}
T {mirror output,
same as M3} 1120 -20 0 0 0.2 0.2 {}
T {3.0 Mohm a source, gm R near 2.3
at 26 nA: the mirror's mismatch
falls 3.3 times and its pole
stays above 1 MHz} 1930 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1950 40 0 0 {name=R1
L=120
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2060 40 0 0 {name=R2
L=120
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 320 -170 0 0 {name=l20 lab=SP}
C {lab_pin.sym} 320 -140 0 0 {name=l21 lab=TAIL}
C {lab_pin.sym} 620 -170 0 0 {name=l22 lab=SN}
C {lab_pin.sym} 620 -140 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 1950 10 0 0 {name=l24 lab=TAIL}
C {lab_pin.sym} 1950 70 0 0 {name=l25 lab=SP}
C {lab_pin.sym} 1930 40 0 0 {name=l26 lab=TAIL}
C {lab_pin.sym} 2060 10 0 0 {name=l27 lab=TAIL}
C {lab_pin.sym} 2060 70 0 0 {name=l28 lab=SN}
C {lab_pin.sym} 2040 40 0 0 {name=l29 lab=TAIL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 -370 0 0 {name=CIB
model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X
}
C {lab_pin.sym} 2120 -400 0 1 {name=la_cib_c0 lab=IB}
C {lab_pin.sym} 2120 -340 0 1 {name=la_cib_c1 lab=VDD}
T {IB to VDD, 2 pF: the bias follows
a supply step, whose charge through
the wiring to VSS would move OUT} 2160 -390 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 0 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 320 30 0 1 {name=l31 lab=S3}
C {lab_pin.sym} 1020 0 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 1020 30 0 0 {name=l33 lab=S4}
C {sky130_fd_pr/res_high_po_0p35.sym} 2170 40 0 0 {name=R3
L=3000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2280 40 0 0 {name=R4
L=3000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2170 10 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 2170 70 0 0 {name=l35 lab=S3}
C {lab_pin.sym} 2150 40 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 2280 10 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 2280 70 0 0 {name=l38 lab=S4}
C {lab_pin.sym} 2260 40 0 0 {name=l39 lab=VSS}
