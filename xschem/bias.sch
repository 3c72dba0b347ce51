v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=IREF}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=TRIM0}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=TRIM1}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=TRIM3}
C {opin.sym} -400 -120 0 0 {name=p8 lab=VREF}
C {opin.sym} -560 -120 0 0 {name=p19 lab=VTHR}
C {opin.sym} -560 -80 0 0 {name=p20 lab=VTHF}
C {opin.sym} -400 -80 0 0 {name=p9 lab=VBNC}
C {opin.sym} -400 -40 0 0 {name=p10 lab=VBPO}
C {iopin.sym} -400 0 0 0 {name=p11 lab=IBD}
C {iopin.sym} -400 40 0 0 {name=p12 lab=IBDC}
C {iopin.sym} -400 80 0 0 {name=p13 lab=IBC}
C {iopin.sym} -400 120 0 0 {name=p14 lab=IBQ1}
C {iopin.sym} -400 160 0 0 {name=p15 lab=IBQ2}
C {iopin.sym} -400 200 0 0 {name=p16 lab=IBQ3}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNM
W=1
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=NM}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {master, two 50 nA units} 40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 0 0 0 {name=MNMC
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=IREF}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=VBNC}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=NM}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {master cascode, same drain voltage as every output} 360 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MNS
W=1
L=20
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
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=PM}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {10 nA, no cascode so VBNC starts} 680 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MPM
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
C {lab_pin.sym} 980 30 0 1 {name=l13 lab=PM}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=PM}
C {lab_pin.sym} 980 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {source mirror diode} 1000 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MPR
W=1
L=4
nf=1
mult=7
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1300 30 0 1 {name=l17 lab=VTHR}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=PM}
C {lab_pin.sym} 1300 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VDD}
T {seven PM units, 100 nA down the reference ladder} 1320 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 0 0 {name=RREF
L=5800
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l21 lab=VREF}
C {lab_pin.sym} 1600 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l24 lab=VSS}
T {about 5.8 Mohm, VREF 0.58 V; poly so VREF does not rise at the slow cold corner} 1640 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 320 0 0 {name=RTHF
L=428
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 290 0 1 {name=l25 lab=VTHF}
C {lab_pin.sym} 0 350 0 1 {name=l26 lab=VREF}
C {lab_pin.sym} -20 320 0 0 {name=l27 lab=VSS}
T {falling threshold, 100 nA times 428 kohm above VREF, clears 3 sigma of offset} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 320 0 0 {name=RTHR
L=117
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 160 290 0 1 {name=l28 lab=VTHR}
C {lab_pin.sym} 160 350 0 1 {name=l239 lab=VTHF}
C {lab_pin.sym} 140 320 0 0 {name=l240 lab=VSS}
T {rising threshold, 12 mV of hysteresis above the falling one} 200 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 320 0 0 {name=CVREF model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l29 lab=VREF}
C {lab_pin.sym} 320 350 0 1 {name=l30 lab=VSS}
T {VREF bypass, 20 pF holds the biquad and comparator gate kicks to a few mV} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 320 0 0 {name=MPB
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
C {lab_pin.sym} 660 350 0 1 {name=l31 lab=VBNC}
C {lab_pin.sym} 620 320 0 0 {name=l32 lab=PM}
C {lab_pin.sym} 660 290 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 660 320 0 1 {name=l34 lab=VDD}
T {10 nA into the cascode gate diode} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 320 0 0 {name=MNB
W=0.42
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
C {lab_pin.sym} 980 290 0 1 {name=l35 lab=VBNC}
C {lab_pin.sym} 940 320 0 0 {name=l36 lab=VBNC}
C {lab_pin.sym} 980 350 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 980 320 0 1 {name=l38 lab=VSS}
T {VBNC near 0.55 V} 1000 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 320 0 0 {name=CVBNC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l39 lab=VBNC}
C {lab_pin.sym} 1280 350 0 1 {name=l40 lab=VSS}
T {cascode gate bypass} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=MNO1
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
C {lab_pin.sym} 1620 290 0 1 {name=l41 lab=O1}
C {lab_pin.sym} 1580 320 0 0 {name=l42 lab=IREF}
C {lab_pin.sym} 1620 350 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 320 0 1 {name=l44 lab=VSS}
T {detector load, 50 nA} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=MNO1C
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 610 0 1 {name=l45 lab=IBD}
C {lab_pin.sym} -20 640 0 0 {name=l46 lab=VBNC}
C {lab_pin.sym} 20 670 0 1 {name=l47 lab=O1}
C {lab_pin.sym} 20 640 0 1 {name=l48 lab=VSS}
T {output cascode} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 640 0 0 {name=MNO2
W=1
L=20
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
C {lab_pin.sym} 340 610 0 1 {name=l49 lab=O2}
C {lab_pin.sym} 300 640 0 0 {name=l50 lab=IREF}
C {lab_pin.sym} 340 670 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 340 640 0 1 {name=l52 lab=VSS}
T {detector cascode gate, 10 nA} 360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 640 0 0 {name=MNO2C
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 660 610 0 1 {name=l53 lab=IBDC}
C {lab_pin.sym} 620 640 0 0 {name=l54 lab=VBNC}
C {lab_pin.sym} 660 670 0 1 {name=l55 lab=O2}
C {lab_pin.sym} 660 640 0 1 {name=l56 lab=VSS}
T {output cascode} 680 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 640 0 0 {name=MNO3
W=0.72
L=20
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
C {lab_pin.sym} 980 610 0 1 {name=l57 lab=O3}
C {lab_pin.sym} 940 640 0 0 {name=l58 lab=IREF}
C {lab_pin.sym} 980 670 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 980 640 0 1 {name=l60 lab=VSS}
T {comparator, 10 nA; W 0.72, since the L 20 legs carry more than their W/L share} 1000 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 640 0 0 {name=MNO3C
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1300 610 0 1 {name=l61 lab=IBC}
C {lab_pin.sym} 1260 640 0 0 {name=l62 lab=VBNC}
C {lab_pin.sym} 1300 670 0 1 {name=l63 lab=O3}
C {lab_pin.sym} 1300 640 0 1 {name=l64 lab=VSS}
T {output cascode} 1320 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 640 0 0 {name=MNT0
W=1
L=20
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
C {lab_pin.sym} 1620 610 0 1 {name=l65 lab=VBPO}
C {lab_pin.sym} 1580 640 0 0 {name=l66 lab=IREF}
C {lab_pin.sym} 1620 670 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1620 640 0 1 {name=l68 lab=VSS}
T {OTA base leg, 10 nA} 1640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MNT1
W=1
L=20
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
C {lab_pin.sym} 20 930 0 1 {name=l69 lab=T1}
C {lab_pin.sym} -20 960 0 0 {name=l70 lab=IREF}
C {lab_pin.sym} 20 990 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 20 960 0 1 {name=l72 lab=VSS}
T {TRIM0 leg, 10 nA} 40 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 960 0 0 {name=MST1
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
C {lab_pin.sym} 340 930 0 1 {name=l73 lab=VBPO}
C {lab_pin.sym} 300 960 0 0 {name=l74 lab=TRIM0}
C {lab_pin.sym} 340 990 0 1 {name=l75 lab=T1}
C {lab_pin.sym} 340 960 0 1 {name=l76 lab=VSS}
T {trim switch} 360 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 960 0 0 {name=MNT2A
W=1
L=20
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
C {lab_pin.sym} 660 930 0 1 {name=l77 lab=T2}
C {lab_pin.sym} 620 960 0 0 {name=l78 lab=IREF}
C {lab_pin.sym} 660 990 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 660 960 0 1 {name=l80 lab=VSS}
T {TRIM1 leg, first 10 nA} 680 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 960 0 0 {name=MNT2B
W=1
L=20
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
C {lab_pin.sym} 980 930 0 1 {name=l81 lab=T2}
C {lab_pin.sym} 940 960 0 0 {name=l82 lab=IREF}
C {lab_pin.sym} 980 990 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 980 960 0 1 {name=l84 lab=VSS}
T {TRIM1 leg, second 10 nA} 1000 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 960 0 0 {name=MST2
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
C {lab_pin.sym} 1300 930 0 1 {name=l85 lab=VBPO}
C {lab_pin.sym} 1260 960 0 0 {name=l86 lab=TRIM1}
C {lab_pin.sym} 1300 990 0 1 {name=l87 lab=T2}
C {lab_pin.sym} 1300 960 0 1 {name=l88 lab=VSS}
T {trim switch} 1320 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 960 0 0 {name=MPO
W=0.42
L=4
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
C {lab_pin.sym} 1620 990 0 1 {name=l89 lab=VBPO}
C {lab_pin.sym} 1580 960 0 0 {name=l90 lab=VBPO}
C {lab_pin.sym} 1620 930 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1620 960 0 1 {name=l92 lab=VDD}
T {OTA tail diode, 18 x the tail} 1640 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1280 0 0 {name=CVBPO model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1250 0 1 {name=l93 lab=VBPO}
C {lab_pin.sym} 0 1310 0 1 {name=l94 lab=VDD}
T {tail gate bypass} 40 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1280 0 0 {name=MNQ0
W=1
L=20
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
C {lab_pin.sym} 340 1250 0 1 {name=l95 lab=QP}
C {lab_pin.sym} 300 1280 0 0 {name=l96 lab=IREF}
C {lab_pin.sym} 340 1310 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 340 1280 0 1 {name=l98 lab=VSS}
T {biquad base leg, 10 nA} 360 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1280 0 0 {name=MNQ1
W=1
L=20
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
C {lab_pin.sym} 660 1250 0 1 {name=l99 lab=Q1}
C {lab_pin.sym} 620 1280 0 0 {name=l100 lab=IREF}
C {lab_pin.sym} 660 1310 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 660 1280 0 1 {name=l102 lab=VSS}
T {TRIM2 leg, 10 nA} 680 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1280 0 0 {name=MSQ1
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
C {lab_pin.sym} 980 1250 0 1 {name=l103 lab=QP}
C {lab_pin.sym} 940 1280 0 0 {name=l104 lab=TRIM2}
C {lab_pin.sym} 980 1310 0 1 {name=l105 lab=Q1}
C {lab_pin.sym} 980 1280 0 1 {name=l106 lab=VSS}
T {trim switch} 1000 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1280 0 0 {name=MNQ2A
W=1
L=20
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
C {lab_pin.sym} 1300 1250 0 1 {name=l107 lab=Q2}
C {lab_pin.sym} 1260 1280 0 0 {name=l108 lab=IREF}
C {lab_pin.sym} 1300 1310 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 1300 1280 0 1 {name=l110 lab=VSS}
T {TRIM3 leg, first 10 nA} 1320 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1280 0 0 {name=MNQ2B
W=1
L=20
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
C {lab_pin.sym} 1620 1250 0 1 {name=l111 lab=Q2}
C {lab_pin.sym} 1580 1280 0 0 {name=l112 lab=IREF}
C {lab_pin.sym} 1620 1310 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1620 1280 0 1 {name=l114 lab=VSS}
T {TRIM3 leg, second 10 nA} 1640 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MSQ2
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
C {lab_pin.sym} 20 1570 0 1 {name=l115 lab=QP}
C {lab_pin.sym} -20 1600 0 0 {name=l116 lab=TRIM3}
C {lab_pin.sym} 20 1630 0 1 {name=l117 lab=Q2}
C {lab_pin.sym} 20 1600 0 1 {name=l118 lab=VSS}
T {trim switch} 40 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1600 0 0 {name=MPQ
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
C {lab_pin.sym} 340 1630 0 1 {name=l119 lab=QP}
C {lab_pin.sym} 300 1600 0 0 {name=l120 lab=QP}
C {lab_pin.sym} 340 1570 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 340 1600 0 1 {name=l122 lab=VDD}
T {biquad group diode, 20 nA at trim 01} 360 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1600 0 0 {name=MPQO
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
C {lab_pin.sym} 660 1630 0 1 {name=l123 lab=QN}
C {lab_pin.sym} 620 1600 0 0 {name=l124 lab=QP}
C {lab_pin.sym} 660 1570 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 660 1600 0 1 {name=l126 lab=VDD}
T {turns the group current around} 680 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1600 0 0 {name=MNQD
W=1
L=8
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 1570 0 1 {name=l127 lab=QN}
C {lab_pin.sym} 940 1600 0 0 {name=l128 lab=QN}
C {lab_pin.sym} 980 1630 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 980 1600 0 1 {name=l130 lab=VSS}
T {biquad output reference, 1 nA a unit} 1000 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1600 0 0 {name=CQN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 1 {name=l131 lab=QN}
C {lab_pin.sym} 1280 1630 0 1 {name=l132 lab=VSS}
T {bypass} 1320 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=MNQO1
W=1
L=8
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 1570 0 1 {name=l133 lab=QO1}
C {lab_pin.sym} 1580 1600 0 0 {name=l134 lab=QN}
C {lab_pin.sym} 1620 1630 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1620 1600 0 1 {name=l136 lab=VSS}
T {biquad output 1, five units for 7 nA at trim 01} 1640 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1920 0 0 {name=MNQO1C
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 1890 0 1 {name=l137 lab=IBQ1}
C {lab_pin.sym} -20 1920 0 0 {name=l138 lab=VBNC}
C {lab_pin.sym} 20 1950 0 1 {name=l139 lab=QO1}
C {lab_pin.sym} 20 1920 0 1 {name=l140 lab=VSS}
T {output cascode} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1920 0 0 {name=MNQO2
W=1
L=8
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 340 1890 0 1 {name=l141 lab=QO2}
C {lab_pin.sym} 300 1920 0 0 {name=l142 lab=QN}
C {lab_pin.sym} 340 1950 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 340 1920 0 1 {name=l144 lab=VSS}
T {biquad output 2, five units for 7 nA at trim 01} 360 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 1920 0 0 {name=MNQO2C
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 660 1890 0 1 {name=l145 lab=IBQ2}
C {lab_pin.sym} 620 1920 0 0 {name=l146 lab=VBNC}
C {lab_pin.sym} 660 1950 0 1 {name=l147 lab=QO2}
C {lab_pin.sym} 660 1920 0 1 {name=l148 lab=VSS}
T {output cascode} 680 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1920 0 0 {name=MNQO3
W=1
L=8
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 1890 0 1 {name=l149 lab=QO3}
C {lab_pin.sym} 940 1920 0 0 {name=l150 lab=QN}
C {lab_pin.sym} 980 1950 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 980 1920 0 1 {name=l152 lab=VSS}
T {biquad output 3, five units for 7 nA at trim 01} 1000 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 1920 0 0 {name=MNQO3C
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1300 1890 0 1 {name=l153 lab=IBQ3}
C {lab_pin.sym} 1260 1920 0 0 {name=l154 lab=VBNC}
C {lab_pin.sym} 1300 1950 0 1 {name=l155 lab=QO3}
C {lab_pin.sym} 1300 1920 0 1 {name=l156 lab=VSS}
T {output cascode} 1320 1840 0 0 0.2 0.2 {}
C {capa.sym} 0 2880 0 0 {name=Cw_IBC
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 2850 0 1 {name=l173 lab=IBC}
C {lab_pin.sym} 0 2910 0 1 {name=l174 lab=VSS}
T {wire load} 20 2920 0 0 0.2 0.2 {}
C {capa.sym} 160 2880 0 0 {name=Cw_IBD
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 160 2850 0 1 {name=l175 lab=IBD}
C {lab_pin.sym} 160 2910 0 1 {name=l176 lab=VSS}
T {wire load} 180 2920 0 0 0.2 0.2 {}
C {capa.sym} 320 2880 0 0 {name=Cw_IBDC
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 320 2850 0 1 {name=l177 lab=IBDC}
C {lab_pin.sym} 320 2910 0 1 {name=l178 lab=VSS}
T {wire load} 340 2920 0 0 0.2 0.2 {}
C {capa.sym} 480 2880 0 0 {name=Cw_IBQ1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 480 2850 0 1 {name=l179 lab=IBQ1}
C {lab_pin.sym} 480 2910 0 1 {name=l180 lab=VSS}
T {wire load} 500 2920 0 0 0.2 0.2 {}
C {capa.sym} 640 2880 0 0 {name=Cw_IBQ2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 640 2850 0 1 {name=l181 lab=IBQ2}
C {lab_pin.sym} 640 2910 0 1 {name=l182 lab=VSS}
T {wire load} 660 2920 0 0 0.2 0.2 {}
C {capa.sym} 800 2880 0 0 {name=Cw_IBQ3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 800 2850 0 1 {name=l183 lab=IBQ3}
C {lab_pin.sym} 800 2910 0 1 {name=l184 lab=VSS}
T {wire load} 820 2920 0 0 0.2 0.2 {}
C {capa.sym} 1280 2880 0 0 {name=Cw_IREF
m=1
value=14f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1280 2850 0 1 {name=l189 lab=IREF}
C {lab_pin.sym} 1280 2910 0 1 {name=l190 lab=VSS}
T {wire load} 1300 2920 0 0 0.2 0.2 {}
C {capa.sym} 1440 2880 0 0 {name=Cw_NM
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1440 2850 0 1 {name=l191 lab=NM}
C {lab_pin.sym} 1440 2910 0 1 {name=l192 lab=VSS}
T {wire load} 1460 2920 0 0 0.2 0.2 {}
C {capa.sym} 1600 2880 0 0 {name=Cw_O1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1600 2850 0 1 {name=l193 lab=O1}
C {lab_pin.sym} 1600 2910 0 1 {name=l194 lab=VSS}
T {wire load} 1620 2920 0 0 0.2 0.2 {}
C {capa.sym} 1760 2880 0 0 {name=Cw_O2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1760 2850 0 1 {name=l195 lab=O2}
C {lab_pin.sym} 1760 2910 0 1 {name=l196 lab=VSS}
T {wire load} 1780 2920 0 0 0.2 0.2 {}
C {capa.sym} 1920 2880 0 0 {name=Cw_O3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1920 2850 0 1 {name=l197 lab=O3}
C {lab_pin.sym} 1920 2910 0 1 {name=l198 lab=VSS}
T {wire load} 1940 2920 0 0 0.2 0.2 {}
C {capa.sym} 2080 2880 0 0 {name=Cw_PM
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2080 2850 0 1 {name=l199 lab=PM}
C {lab_pin.sym} 2080 2910 0 1 {name=l200 lab=VSS}
T {wire load} 2100 2920 0 0 0.2 0.2 {}
C {capa.sym} 2240 2880 0 0 {name=Cw_Q1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2240 2850 0 1 {name=l201 lab=Q1}
C {lab_pin.sym} 2240 2910 0 1 {name=l202 lab=VSS}
T {wire load} 2260 2920 0 0 0.2 0.2 {}
C {capa.sym} 2400 2880 0 0 {name=Cw_Q2
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2400 2850 0 1 {name=l203 lab=Q2}
C {lab_pin.sym} 2400 2910 0 1 {name=l204 lab=VSS}
T {wire load} 2420 2920 0 0 0.2 0.2 {}
C {capa.sym} 2560 2880 0 0 {name=Cw_QN
m=1
value=9f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2560 2850 0 1 {name=l205 lab=QN}
C {lab_pin.sym} 2560 2910 0 1 {name=l206 lab=VSS}
T {wire load} 2580 2920 0 0 0.2 0.2 {}
C {capa.sym} 2720 2880 0 0 {name=Cw_QO1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2720 2850 0 1 {name=l207 lab=QO1}
C {lab_pin.sym} 2720 2910 0 1 {name=l208 lab=VSS}
T {wire load} 2740 2920 0 0 0.2 0.2 {}
C {capa.sym} 2880 2880 0 0 {name=Cw_QO2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2880 2850 0 1 {name=l209 lab=QO2}
C {lab_pin.sym} 2880 2910 0 1 {name=l210 lab=VSS}
T {wire load} 2900 2920 0 0 0.2 0.2 {}
C {capa.sym} 3040 2880 0 0 {name=Cw_QO3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3040 2850 0 1 {name=l211 lab=QO3}
C {lab_pin.sym} 3040 2910 0 1 {name=l212 lab=VSS}
T {wire load} 3060 2920 0 0 0.2 0.2 {}
C {capa.sym} 3520 2880 0 0 {name=Cw_QP
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3520 2850 0 1 {name=l217 lab=QP}
C {lab_pin.sym} 3520 2910 0 1 {name=l218 lab=VSS}
T {wire load} 3540 2920 0 0 0.2 0.2 {}
C {capa.sym} 3680 2880 0 0 {name=Cw_T1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3680 2850 0 1 {name=l219 lab=T1}
C {lab_pin.sym} 3680 2910 0 1 {name=l220 lab=VSS}
T {wire load} 3700 2920 0 0 0.2 0.2 {}
C {capa.sym} 3840 2880 0 0 {name=Cw_T2
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3840 2850 0 1 {name=l221 lab=T2}
C {lab_pin.sym} 3840 2910 0 1 {name=l222 lab=VSS}
T {wire load} 3860 2920 0 0 0.2 0.2 {}
C {capa.sym} 4000 2880 0 0 {name=Cw_TRIM0
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4000 2850 0 1 {name=l223 lab=TRIM0}
C {lab_pin.sym} 4000 2910 0 1 {name=l224 lab=VSS}
T {wire load} 4020 2920 0 0 0.2 0.2 {}
C {capa.sym} 4160 2880 0 0 {name=Cw_TRIM1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4160 2850 0 1 {name=l225 lab=TRIM1}
C {lab_pin.sym} 4160 2910 0 1 {name=l226 lab=VSS}
T {wire load} 4180 2920 0 0 0.2 0.2 {}
C {capa.sym} 4320 2880 0 0 {name=Cw_TRIM2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4320 2850 0 1 {name=l227 lab=TRIM2}
C {lab_pin.sym} 4320 2910 0 1 {name=l228 lab=VSS}
T {wire load} 4340 2920 0 0 0.2 0.2 {}
C {capa.sym} 4480 2880 0 0 {name=Cw_TRIM3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4480 2850 0 1 {name=l229 lab=TRIM3}
C {lab_pin.sym} 4480 2910 0 1 {name=l230 lab=VSS}
T {wire load} 4500 2920 0 0 0.2 0.2 {}
C {capa.sym} 4640 2880 0 0 {name=Cw_VTHR
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4640 2850 0 1 {name=l231 lab=VTHR}
C {lab_pin.sym} 4640 2910 0 1 {name=l232 lab=VSS}
T {wire load} 4660 2920 0 0 0.2 0.2 {}
C {capa.sym} 5280 2880 0 0 {name=Cw_VTHF
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5280 2850 0 1 {name=l241 lab=VTHF}
C {lab_pin.sym} 5280 2910 0 1 {name=l242 lab=VSS}
T {wire load} 5300 2920 0 0 0.2 0.2 {}
C {capa.sym} 4800 2880 0 0 {name=Cw_VBNC
m=1
value=13f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4800 2850 0 1 {name=l233 lab=VBNC}
C {lab_pin.sym} 4800 2910 0 1 {name=l234 lab=VSS}
T {wire load} 4820 2920 0 0 0.2 0.2 {}
C {capa.sym} 4960 2880 0 0 {name=Cw_VBPO
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4960 2850 0 1 {name=l235 lab=VBPO}
C {lab_pin.sym} 4960 2910 0 1 {name=l236 lab=VSS}
T {wire load} 4980 2920 0 0 0.2 0.2 {}
C {capa.sym} 5120 2880 0 0 {name=Cw_VREF
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5120 2850 0 1 {name=l237 lab=VREF}
C {lab_pin.sym} 5120 2910 0 1 {name=l238 lab=VSS}
T {wire load} 5140 2920 0 0 0.2 0.2 {}
