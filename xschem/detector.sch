v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=SRC}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VG}
C {opin.sym} -400 -240 0 0 {name=p5 lab=DET_OUT}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=VREF}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=VBNC}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=IBD}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=IBDC}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1
W=10
L=0.5
nf=2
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=N1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VG}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=SRC}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {common gate, 188 nA at 9.4 nA per square: gm/ID 26, 92 % of its plateau} 40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 0 0 0 {name=MN2
W=4
L=0.5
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
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=DET_OUT}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=VBNCF}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=N1}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {cascode, holds MN1 drain near 0.12 V} 360 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 0 0 0 {name=RVB
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 -30 0 1 {name=l9 lab=VBNC}
C {lab_pin.sym} 640 30 0 1 {name=l10 lab=VBNCF}
C {lab_pin.sym} 620 0 0 0 {name=l11 lab=VSS}
T {about 100 kohm, keeps the carrier on N1 out of the bias block} 680 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=CVB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l12 lab=VBNCF}
C {lab_pin.sym} 960 30 0 1 {name=l13 lab=VSS}
T {cascode gate bypass at the carrier, 0.8 pF} 1000 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MP1
W=7
L=10
nf=7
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
C {lab_pin.sym} 1300 30 0 1 {name=l14 lab=N2}
C {lab_pin.sym} 1260 0 0 0 {name=l15 lab=VBPF}
C {lab_pin.sym} 1300 -30 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 1300 0 0 1 {name=l17 lab=VDD}
T {load, 7 x MPD, long channel in strong inversion for low noise} 1320 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MP2
W=10
L=0.5
nf=2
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
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=DET_OUT}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=IBDC}
C {lab_pin.sym} 1620 -30 0 1 {name=l20 lab=N2}
C {lab_pin.sym} 1620 0 0 1 {name=l21 lab=VDD}
T {load cascode, low VSG leaves MP1 0.5 V} 1640 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MPD
W=1
L=10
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
C {lab_pin.sym} 20 350 0 1 {name=l22 lab=IBD}
C {lab_pin.sym} -20 320 0 0 {name=l23 lab=IBD}
C {lab_pin.sym} 20 290 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 20 320 0 1 {name=l25 lab=VDD}
T {load reference diode at 50 nA} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 320 0 0 {name=MR1
W=0.42
L=19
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
C {lab_pin.sym} 340 290 0 1 {name=l26 lab=IBD}
C {lab_pin.sym} 300 320 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 340 350 0 1 {name=l28 lab=R1}
C {lab_pin.sym} 340 320 0 1 {name=l29 lab=VSS}
T {triode chain, about 5 Mohm in all} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 320 0 0 {name=MR2
W=0.42
L=19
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
C {lab_pin.sym} 660 290 0 1 {name=l30 lab=R1}
C {lab_pin.sym} 620 320 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 660 350 0 1 {name=l32 lab=R2}
C {lab_pin.sym} 660 320 0 1 {name=l33 lab=VSS}
T {triode chain} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 320 0 0 {name=MR3
W=0.42
L=19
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
C {lab_pin.sym} 980 290 0 1 {name=l34 lab=R2}
C {lab_pin.sym} 940 320 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 980 350 0 1 {name=l36 lab=R3}
C {lab_pin.sym} 980 320 0 1 {name=l37 lab=VSS}
T {triode chain} 1000 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 320 0 0 {name=MR4
W=0.42
L=19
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
C {lab_pin.sym} 1300 290 0 1 {name=l38 lab=R3}
C {lab_pin.sym} 1260 320 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1300 350 0 1 {name=l40 lab=R4}
C {lab_pin.sym} 1300 320 0 1 {name=l41 lab=VSS}
T {triode chain} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=MR5
W=0.42
L=19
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
C {lab_pin.sym} 1620 290 0 1 {name=l42 lab=R4}
C {lab_pin.sym} 1580 320 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1620 350 0 1 {name=l44 lab=R5}
C {lab_pin.sym} 1620 320 0 1 {name=l45 lab=VSS}
T {triode chain} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MR6
W=0.42
L=19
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
C {lab_pin.sym} 20 610 0 1 {name=l46 lab=R5}
C {lab_pin.sym} -20 640 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 20 670 0 1 {name=l48 lab=R6}
C {lab_pin.sym} 20 640 0 1 {name=l49 lab=VSS}
T {triode chain} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 640 0 0 {name=MR7
W=0.42
L=19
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
C {lab_pin.sym} 340 610 0 1 {name=l50 lab=R6}
C {lab_pin.sym} 300 640 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 340 670 0 1 {name=l52 lab=R7}
C {lab_pin.sym} 340 640 0 1 {name=l53 lab=VSS}
T {triode chain} 360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 640 0 0 {name=MR8
W=0.42
L=19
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
C {lab_pin.sym} 660 610 0 1 {name=l54 lab=R7}
C {lab_pin.sym} 620 640 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 660 670 0 1 {name=l56 lab=VBPF}
C {lab_pin.sym} 660 640 0 1 {name=l57 lab=VSS}
T {triode chain} 680 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 640 0 0 {name=CPF model=cap_mim_m3_1 W=80 L=80 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 610 0 1 {name=l58 lab=VBPF}
C {lab_pin.sym} 960 670 0 1 {name=l59 lab=VDD}
T {filter corner near 2.5 kHz, keeps the 1:7 mirror noise out of band} 1000 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 640 0 0 {name=MPC
W=0.42
L=20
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
C {lab_pin.sym} 1300 670 0 1 {name=l60 lab=IBDC}
C {lab_pin.sym} 1260 640 0 0 {name=l61 lab=IBDC}
C {lab_pin.sym} 1300 610 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1300 640 0 1 {name=l63 lab=VDD}
T {cascode gate diode at 10 nA} 1320 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 640 0 0 {name=CPC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 610 0 1 {name=l64 lab=IBDC}
C {lab_pin.sym} 1600 670 0 1 {name=l65 lab=VDD}
T {cascode gate bypass} 1640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 960 0 0 {name=CF model=cap_mim_m3_1 W=158 L=158 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 1 {name=l66 lab=VG}
C {lab_pin.sym} 0 990 0 1 {name=l67 lab=VSS}
T {Cf 50 pF, fL 0.5 to 1.2 kHz over the corners} 40 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 960 0 0 {name=CL model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 930 0 1 {name=l68 lab=DET_OUT}
C {lab_pin.sym} 320 990 0 1 {name=l69 lab=VSS}
T {CL with wiring and Rd, fH 256 to 367 kHz} 360 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 960 0 0 {name=RD
L=3500
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 640 930 0 1 {name=l70 lab=DET_OUT}
C {lab_pin.sym} 640 990 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 620 960 0 0 {name=l72 lab=VSS}
T {Rd 3.48 Mohm to VSS, Rd CL near 0.5 us} 680 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 960 0 0 {name=MCL
W=20
L=0.5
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
C {lab_pin.sym} 980 930 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 940 960 0 0 {name=l74 lab=VREF}
C {lab_pin.sym} 980 990 0 1 {name=l75 lab=DET_OUT}
C {lab_pin.sym} 980 960 0 1 {name=l76 lab=VSS}
T {clamp, lvt, lifts DET_OUT within 0.2 us after a strong mark, under 1 nA at -36 dBm} 1000 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 960 0 0 {name=MB1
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
C {lab_pin.sym} 1300 930 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1260 960 0 0 {name=l78 lab=DET_OUT}
C {lab_pin.sym} 1300 990 0 1 {name=l79 lab=B1}
C {lab_pin.sym} 1300 960 0 1 {name=l80 lab=VSS}
T {start-up boost follower, regular Vt so that it is off at DET_OUT - VG of 0.35 V} 1320 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 960 0 0 {name=MB2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 930 0 1 {name=l81 lab=B1}
C {lab_pin.sym} 1580 960 0 0 {name=l82 lab=B1}
C {lab_pin.sym} 1620 990 0 1 {name=l83 lab=VG}
C {lab_pin.sym} 1620 960 0 1 {name=l84 lab=VSS}
T {boost level shift, conducts above about 0.9 V across the pair} 1640 880 0 0 0.2 0.2 {}
