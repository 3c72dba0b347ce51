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
W=4
L=2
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
T {IB diode, the unit for every mirror of IB} 60 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPT
W=4
L=2
nf=1
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {tail, mult=9 gives 90 nA} 960 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 920 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 920 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=M1
W=38
L=5
nf=38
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
T {INP side, 20 units against 12 set the falling threshold} 1860 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 1780 0 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 1820 30 0 1 {name=l11 lab=OUTA}
C {lab_pin.sym} 1820 0 0 1 {name=l12 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 0 0 0 {name=M1X
W=20
L=5
nf=20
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
T {switched in while OUT is low, 29 units against 12 set the rising threshold} 2760 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 -30 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 2680 0 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 2720 30 0 1 {name=l15 lab=SW}
C {lab_pin.sym} 2720 0 0 1 {name=l16 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 0 0 0 {name=M2
W=12
L=5
nf=12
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
T {INN side, 1 um units, area set by the offset sigma} 3660 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 -30 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 3580 0 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 3620 30 0 1 {name=l19 lab=OUTB}
C {lab_pin.sym} 3620 0 0 1 {name=l20 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3
W=0.7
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
T {mirror diode, long and narrow so its offset share stays small} 60 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=OUTA}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=OUTA}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M4
W=0.7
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
T {mirror output, same as M3} 960 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 270 0 1 {name=l25 lab=OUTB}
C {lab_pin.sym} 880 300 0 0 {name=l26 lab=OUTA}
C {lab_pin.sym} 920 330 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 920 300 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MS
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
T {hysteresis switch, minimum W, opens before the inverter trips} 1860 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 270 0 1 {name=l29 lab=SW}
C {lab_pin.sym} 1780 300 0 0 {name=l30 lab=OUT2}
C {lab_pin.sym} 1820 330 0 1 {name=l31 lab=OUTA}
C {lab_pin.sym} 1820 300 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 300 0 0 {name=M8
W=0.42
L=1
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
T {second stage, small gate load on OUTB} 2760 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 270 0 1 {name=l33 lab=OUT2}
C {lab_pin.sym} 2680 300 0 0 {name=l34 lab=OUTB}
C {lab_pin.sym} 2720 330 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 2720 300 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 300 0 0 {name=MPL
W=4
L=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {second stage load, 2 x IB, no current at idle} 3660 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 270 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 3580 300 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 3620 330 0 1 {name=l39 lab=OUT2}
C {lab_pin.sym} 3620 300 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPS
W=8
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
T {limits the crowbar current to about 0.3 uA} 60 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=IB}
C {lab_pin.sym} 20 630 0 1 {name=l43 lab=LIM}
C {lab_pin.sym} 20 600 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MPO
W=0.42
L=1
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
T {output pull-up, current set by MPS} 960 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 570 0 1 {name=l45 lab=LIM}
C {lab_pin.sym} 880 600 0 0 {name=l46 lab=OUT2}
C {lab_pin.sym} 920 630 0 1 {name=l47 lab=OUT}
C {lab_pin.sym} 920 600 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MNO
W=0.42
L=1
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
T {minimum pull-down, ample for 50 fF} 1860 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 570 0 1 {name=l49 lab=OUT}
C {lab_pin.sym} 1780 600 0 0 {name=l50 lab=OUT2}
C {lab_pin.sym} 1820 630 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1820 600 0 1 {name=l52 lab=VSS}
C {capa.sym} 0 1200 0 0 {name=Cw_IB
m=1
value=14f
footprint=1206
device="ceramic capacitor"}
T {wire load} 20 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1170 0 1 {name=l53 lab=IB}
C {lab_pin.sym} 0 1230 0 1 {name=l54 lab=VSS}
C {capa.sym} 150 1200 0 0 {name=Cw_TAIL
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
T {wire load} 170 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 150 1170 0 1 {name=l55 lab=TAIL}
C {lab_pin.sym} 150 1230 0 1 {name=l56 lab=VSS}
C {capa.sym} 300 1200 0 0 {name=Cw_OUTA
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
T {wire load} 320 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1170 0 1 {name=l57 lab=OUTA}
C {lab_pin.sym} 300 1230 0 1 {name=l58 lab=VSS}
C {capa.sym} 450 1200 0 0 {name=Cw_INP
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
T {wire load} 470 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 450 1170 0 1 {name=l59 lab=INP}
C {lab_pin.sym} 450 1230 0 1 {name=l60 lab=VSS}
C {capa.sym} 600 1200 0 0 {name=Cw_SW
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
T {wire load} 620 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1170 0 1 {name=l61 lab=SW}
C {lab_pin.sym} 600 1230 0 1 {name=l62 lab=VSS}
C {capa.sym} 750 1200 0 0 {name=Cw_OUTB
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
T {wire load} 770 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 750 1170 0 1 {name=l63 lab=OUTB}
C {lab_pin.sym} 750 1230 0 1 {name=l64 lab=VSS}
C {capa.sym} 900 1200 0 0 {name=Cw_INN
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
T {wire load} 920 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1170 0 1 {name=l65 lab=INN}
C {lab_pin.sym} 900 1230 0 1 {name=l66 lab=VSS}
C {capa.sym} 1050 1200 0 0 {name=Cw_OUT2
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
T {wire load} 1070 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1050 1170 0 1 {name=l67 lab=OUT2}
C {lab_pin.sym} 1050 1230 0 1 {name=l68 lab=VSS}
C {capa.sym} 1200 1200 0 0 {name=Cw_LIM
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
T {wire load} 1220 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1170 0 1 {name=l69 lab=LIM}
C {lab_pin.sym} 1200 1230 0 1 {name=l70 lab=VSS}
C {capa.sym} 1350 1200 0 0 {name=Cw_OUT
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
T {wire load} 1370 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1350 1170 0 1 {name=l71 lab=OUT}
C {lab_pin.sym} 1350 1230 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 0 0 0 {name=MCLI
W=1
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
T {input clamp near INN + 0.3 V, so that BQ_OUT recovers within the space after a strong mark} 4060 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 4020 -30 0 1 {name=lclamp1 lab=INP}
C {lab_pin.sym} 3980 0 0 0 {name=lclamp2 lab=INN}
C {lab_pin.sym} 4020 30 0 1 {name=lclamp3 lab=VSS}
C {lab_pin.sym} 4020 0 0 1 {name=lclamp4 lab=INP}
