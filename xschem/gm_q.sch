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
T {IB diode, one 1 um unit} 60 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MT
W=6
L=4
nf=6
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
T {tail, 6 units give 6 x IB} 460 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 300 0 0 {name=R1
L=4300
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {4.3 Mohm a leg keeps gm_q linear to the BQ_OUT clamp, body on TAIL} 40 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 270 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 0 330 0 1 {name=l10 lab=SP}
C {lab_pin.sym} -20 300 0 0 {name=l11 lab=TAIL}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 300 0 0 {name=R2
L=4300
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {same as R1} 440 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 270 0 1 {name=l12 lab=TAIL}
C {lab_pin.sym} 400 330 0 1 {name=l13 lab=SN}
C {lab_pin.sym} 380 300 0 0 {name=l14 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M1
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
model=pfet_01v8_lvt
spiceprefix=X
}
T {small, the poly legs set gm} 60 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=MA}
C {lab_pin.sym} 20 570 0 1 {name=l16 lab=SP}
C {lab_pin.sym} -20 600 0 0 {name=l17 lab=INP}
C {lab_pin.sym} 20 600 0 1 {name=l18 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=M2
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
model=pfet_01v8_lvt
spiceprefix=X
}
T {same as M1} 460 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 630 0 1 {name=l19 lab=OUT}
C {lab_pin.sym} 420 570 0 1 {name=l20 lab=SN}
C {lab_pin.sym} 380 600 0 0 {name=l21 lab=INN}
C {lab_pin.sym} 420 600 0 1 {name=l22 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M3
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
T {mirror diode} 60 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 1 {name=l23 lab=MA}
C {lab_pin.sym} 20 930 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} -20 900 0 0 {name=l25 lab=MA}
C {lab_pin.sym} 20 900 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M4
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
T {mirror output, same as M3} 460 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 870 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 420 930 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 380 900 0 0 {name=l29 lab=MA}
C {lab_pin.sym} 420 900 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=CMA model=cap_mim_m3_1 W=16.0 L=16.0 MF=1 spiceprefix=X}
T {about 0.5 pF, delays the mirrored half of gm_q for a faster BQ_OUT step} 840 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 870 0 1 {name=l31 lab=MA}
C {lab_pin.sym} 800 930 0 1 {name=l32 lab=VSS}
C {capa.sym} 0 1300 0 0 {name=Cw_IB
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
T {wire load} 20 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1270 0 1 {name=l33 lab=IB}
C {lab_pin.sym} 0 1330 0 1 {name=l34 lab=VSS}
C {capa.sym} 150 1300 0 0 {name=Cw_TAIL
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
T {wire load} 170 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 150 1270 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 150 1330 0 1 {name=l36 lab=VSS}
C {capa.sym} 300 1300 0 0 {name=Cw_SP
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
T {wire load} 320 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1270 0 1 {name=l37 lab=SP}
C {lab_pin.sym} 300 1330 0 1 {name=l38 lab=VSS}
C {capa.sym} 450 1300 0 0 {name=Cw_SN
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
T {wire load} 470 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 450 1270 0 1 {name=l39 lab=SN}
C {lab_pin.sym} 450 1330 0 1 {name=l40 lab=VSS}
C {capa.sym} 600 1300 0 0 {name=Cw_INP
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
T {wire load} 620 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1270 0 1 {name=l41 lab=INP}
C {lab_pin.sym} 600 1330 0 1 {name=l42 lab=VSS}
C {capa.sym} 750 1300 0 0 {name=Cw_INN
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
T {wire load} 770 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 750 1270 0 1 {name=l43 lab=INN}
C {lab_pin.sym} 750 1330 0 1 {name=l44 lab=VSS}
C {capa.sym} 900 1300 0 0 {name=Cw_MA
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
T {wire load} 920 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1270 0 1 {name=l45 lab=MA}
C {lab_pin.sym} 900 1330 0 1 {name=l46 lab=VSS}
C {capa.sym} 1050 1300 0 0 {name=Cw_OUT
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
T {wire load} 1070 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1050 1270 0 1 {name=l47 lab=OUT}
C {lab_pin.sym} 1050 1330 0 1 {name=l48 lab=VSS}
