v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 240 -520 240 -470 {}
N 240 -470 240 -440 {}
N 460 -520 460 -470 {}
N 460 -470 460 -440 {}
N 280 -440 330 -440 {}
N 330 -440 420 -440 {}
N 240 -410 240 -380 {}
N 240 -380 330 -380 {}
N 330 -440 330 -380 {}
N 80 -380 240 -380 {}
N 460 -410 460 -330 {}
N 460 -330 460 -320 {}
N 320 -320 460 -320 {}
N 460 -320 620 -320 {}
N 320 -320 320 -280 {}
N 620 -320 620 -280 {}
N 320 -220 320 -188 {}
N 320 -188 320 -180 {}
N 620 -220 620 -188 {}
N 620 -188 620 -180 {}
N 460 -320 460 -250 {}
N 460 -250 460 -150 {}
N 340 -250 460 -250 {}
N 460 -250 600 -250 {}
N 320 -150 460 -150 {}
N 460 -150 620 -150 {}
N 80 -150 280 -150 {}
N 80 -350 760 -350 {}
N 760 -350 760 -150 {}
N 660 -150 760 -150 {}
N 360 0 460 0 {}
N 460 0 580 0 {}
N 320 -120 320 -80 {}
N 320 -80 320 -50 {}
N 320 -50 320 -30 {}
N 360 -50 360 0 {}
N 320 -50 360 -50 {}
N 620 -120 620 -70 {}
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
N 1630 -40 1630 10 {}
N 1630 70 1630 100 {}
N 1720 -40 1720 10 {}
N 1720 70 1720 100 {}
N 80 100 320 100 {}
N 320 100 460 100 {}
N 460 100 620 100 {}
N 620 100 1090 100 {}
N 1090 100 1180 100 {}
N 1180 100 1270 100 {}
N 1270 100 1360 100 {}
N 1360 100 1450 100 {}
N 1450 100 1540 100 {}
N 1540 100 1630 100 {}
N 1630 100 1720 100 {}
N 80 -520 240 -520 {}
N 240 -520 460 -520 {}
C {iopin.sym} 80 -520 0 1 {name=p1 lab=VDD}
C {iopin.sym} 80 100 0 1 {name=p2 lab=VSS}
C {ipin.sym} 80 -150 0 0 {name=p3 lab=INP}
C {ipin.sym} 80 -350 0 0 {name=p4 lab=INN}
C {opin.sym} 960 -70 0 0 {name=p5 lab=OUT}
C {iopin.sym} 80 -380 0 1 {name=p6 lab=IB}
C {sky130_fd_pr/pfet_01v8.sym} 260 -440 0 1 {name=MB
W=4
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
C {sky130_fd_pr/pfet_01v8.sym} 440 -440 0 0 {name=MT
W=20
L=16
nf=5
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
C {sky130_fd_pr/res_high_po_0p35.sym} 320 -250 0 1 {name=R1
L=4350
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 -250 0 0 {name=R2
L=4350
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -150 0 0 {name=M1
W=2
L=1
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -150 0 1 {name=M2
W=2
L=1
nf=1
mult=3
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
L=16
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
L=16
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
C {capa.sym} 1270 40 0 0 {name=Cw_SP
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1360 40 0 0 {name=Cw_SN
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1450 40 0 0 {name=Cw_INP
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1540 40 0 0 {name=Cw_INN
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1630 40 0 0 {name=Cw_MA
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1720 40 0 0 {name=Cw_OUT
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_wire.sym} 460 -330 0 0 {name=l1 lab=TAIL}
C {lab_wire.sym} 320 -188 0 0 {name=l2 lab=SP}
C {lab_wire.sym} 620 -188 0 0 {name=l3 lab=SN}
C {lab_wire.sym} 320 -80 0 0 {name=l4 lab=MA}
C {lab_pin.sym} 1090 -40 0 1 {name=l5 lab=IB}
C {lab_pin.sym} 1180 -40 0 1 {name=l6 lab=TAIL}
C {lab_pin.sym} 1270 -40 0 1 {name=l7 lab=SP}
C {lab_pin.sym} 1360 -40 0 1 {name=l8 lab=SN}
C {lab_pin.sym} 1450 -40 0 1 {name=l9 lab=INP}
C {lab_pin.sym} 1540 -40 0 1 {name=l10 lab=INN}
C {lab_pin.sym} 1630 -40 0 1 {name=l11 lab=MA}
C {lab_pin.sym} 1720 -40 0 1 {name=l12 lab=OUT}
T {estimated wire loads} 1070 -100 0 0 0.2 0.2 {}
T {IB diode, one
4 um unit, L 16
to match the tail} 290 -515 0 0 0.2 0.2 {}
T {tail, 5 units
give 5 x IB} 570 -480 0 0 0.2 0.2 {}
T {4.35 Mohm a leg keeps gm_q linear
to the BQ_OUT clamp, body on TAIL} 95 -316 0 0 0.2 0.2 {}
T {same as R1} 780 -270 0 0 0.2 0.2 {}
T {three 2 um units for a low VSG
at code 11, the poly legs set gm} 100 -195 0 0 0.2 0.2 {}
T {same as M1} 780 -160 0 0 0.2 0.2 {}
T {mirror diode, W 4 L 16
for 1 % of mismatch} 100 -20 0 0 0.2 0.2 {}
T {mirror output,
same as M3} 720 -20 0 0 0.2 0.2 {}
T {4.35 Mohm a source, gm R near 2: the mirror's
noise falls by half, and with the gates' 0.5 pF it
delays the mirrored half of gm_q, so BQ_OUT falls
within 4.5 us of a strong mark at ss} 500 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 -420 0 0 {name=CIB
model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X
}
C {lab_pin.sym} 2020 -450 0 1 {name=la_cib_c0 lab=IB}
C {lab_pin.sym} 2020 -390 0 1 {name=la_cib_c1 lab=VDD}
T {IB to VDD, 2 pF: the bias follows
a supply step, whose charge through
the wiring to VSS would move OUT} 2060 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 0 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 320 30 0 1 {name=l61 lab=S3}
C {lab_pin.sym} 620 0 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 620 30 0 0 {name=l63 lab=S4}
C {sky130_fd_pr/res_high_po_0p35.sym} 2170 40 0 0 {name=R3
L=4350
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2280 40 0 0 {name=R4
L=4350
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2170 10 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 2170 70 0 0 {name=l65 lab=S3}
C {lab_pin.sym} 2150 40 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 2280 10 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 2280 70 0 0 {name=l68 lab=S4}
C {lab_pin.sym} 2260 40 0 0 {name=l69 lab=VSS}
