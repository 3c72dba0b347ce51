v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 -220 40 40 {}
N 280 -720 280 -660 {}
N 280 -660 320 -660 {}
N 320 -690 320 -660 {}
N 320 -660 320 -620 {}
N 170 -620 320 -620 {}
N 320 -620 450 -620 {}
N 480 -830 480 -640 {}
N 1320 -830 1320 -750 {}
N 1320 -750 1320 -720 {}
N 1280 -720 1280 -660 {}
N 1280 -660 1320 -660 {}
N 1320 -690 1320 -670 {}
N 1320 -670 1320 -660 {}
N 1320 -660 1320 -460 {}
N 1510 -830 1510 -750 {}
N 1510 -690 1510 -670 {}
N 1320 -670 1510 -670 {}
N 1720 -830 1720 -750 {}
N 1720 -690 1720 -620 {}
N 510 -620 1700 -620 {}
N 1700 -620 1720 -620 {}
N 1720 -620 1820 -620 {}
N 1860 -830 1860 -680 {}
N 170 -460 1320 -460 {}
N 1320 -460 1820 -460 {}
N 1860 -590 1860 -540 {}
N 1860 -540 1860 -490 {}
N 1860 -460 1990 -460 {}
N 1990 -680 1990 -460 {}
N 1860 -680 1990 -680 {}
N 1860 -430 1860 -380 {}
N 1860 -380 1860 -330 {}
N 1860 -380 2200 -380 {}
N 2200 -380 2580 -380 {}
N 2580 -380 2800 -380 {}
N 2800 -380 2940 -380 {}
N 2940 -380 3120 -380 {}
N 170 -300 470 -300 {}
N 530 -300 900 -300 {}
N 900 -300 1300 -300 {}
N 1300 -300 1820 -300 {}
N 500 -280 500 -220 {}
N 900 -300 900 -280 {}
N 1860 -270 1860 -230 {}
N 1860 -230 1860 -190 {}
N 1860 -130 1860 -90 {}
N 170 -90 1860 -90 {}
N 170 -160 1250 -160 {}
N 1250 -160 1780 -160 {}
N 1780 -160 1820 -160 {}
N 40 -220 500 -220 {}
N 500 -220 900 -220 {}
N 900 -220 1250 -220 {}
N 1860 -300 2010 -300 {}
N 2010 -300 2010 -280 {}
N 2010 -280 2010 -160 {}
N 2010 -160 2010 -150 {}
N 2010 -150 2010 40 {}
N 1860 -160 2010 -160 {}
N 2140 -830 2140 -310 {}
N 2180 -280 2200 -280 {}
N 2200 -380 2200 -280 {}
N 2140 -250 2140 -215 {}
N 2140 -215 2140 -200 {}
N 2140 -200 2140 -180 {}
N 2180 -150 2200 -150 {}
N 2200 -200 2200 -150 {}
N 2140 -200 2200 -200 {}
N 2140 -120 2140 -30 {}
N 1780 -30 2140 -30 {}
N 1780 -160 1780 -30 {}
N 2010 -280 2140 -280 {}
N 2010 -150 2140 -150 {}
N 2580 -380 2580 -330 {}
N 2580 -270 2580 40 {}
N 2800 -380 2800 -330 {}
N 2800 -270 2800 -250 {}
N 2800 -250 2800 40 {}
N 2780 -300 2780 -250 {}
N 2780 -250 2800 -250 {}
N 2940 -830 2940 -500 {}
N 2940 -440 2940 -380 {}
N 2980 -470 3120 -470 {}
N 2760 -470 2940 -470 {}
N 2760 -470 2760 -340 {}
N 2760 -340 2780 -340 {}
N 2780 -340 2780 -300 {}
N 170 -830 320 -830 {}
N 320 -830 480 -830 {}
N 480 -830 580 -830 {}
N 580 -830 680 -830 {}
N 680 -830 780 -830 {}
N 780 -830 880 -830 {}
N 880 -830 980 -830 {}
N 980 -830 1080 -830 {}
N 1080 -830 1180 -830 {}
N 1180 -830 1320 -830 {}
N 1320 -830 1510 -830 {}
N 1510 -830 1720 -830 {}
N 1720 -830 1860 -830 {}
N 1860 -830 2140 -830 {}
N 2140 -830 2940 -830 {}
N 40 40 2010 40 {}
N 2010 40 2580 40 {}
N 2580 40 2800 40 {}
C {iopin.sym} 170 -830 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 40 0 1 {name=p2 lab=VSS}
C {iopin.sym} 170 -90 0 1 {name=p3 lab=SRC}
C {iopin.sym} 170 -160 0 1 {name=p4 lab=VG}
C {opin.sym} 3120 -380 0 0 {name=p5 lab=DET_OUT}
C {ipin.sym} 3120 -470 0 1 {name=p6 lab=VREF}
C {ipin.sym} 170 -300 0 0 {name=p7 lab=VBNC}
C {iopin.sym} 170 -620 0 1 {name=p8 lab=IBD}
C {iopin.sym} 170 -460 0 1 {name=p9 lab=IBDC}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 -160 0 0 {name=MN1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 -300 0 0 {name=MN2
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
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -300 3 0 {name=RVB
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 -620 1 0 {name=RPF
L=4400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -250 0 0 {name=CVB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -620 0 0 {name=MP1
W=14
L=20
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 -460 0 0 {name=MP2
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -720 0 0 {name=MPD
W=4
L=20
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 -720 2 1 {name=CPF model=cap_mim_m3_1 W=80 L=80 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -720 0 0 {name=MPC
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1510 -720 2 1 {name=CPC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 -190 2 1 {name=CF model=cap_mim_m3_1 W=158 L=158 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 -300 0 0 {name=CL model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 -300 0 0 {name=RD
L=3500
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2960 -470 0 1 {name=MCL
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
C {sky130_fd_pr/nfet_01v8.sym} 2160 -280 0 1 {name=MB1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 -150 0 1 {name=MB2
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
C {lab_wire.sym} 1700 -620 0 0 {name=l8 lab=VBPF}
C {lab_wire.sym} 1860 -540 0 0 {name=l9 lab=N2}
C {lab_wire.sym} 1300 -300 0 0 {name=l10 lab=VBNCF}
C {lab_wire.sym} 1860 -230 0 0 {name=l11 lab=N1}
C {lab_wire.sym} 2140 -215 0 0 {name=l12 lab=B1}
T {load reference
diode, two fingers,
100 nA} 250 -600 0 0 0.2 0.2 {}
T {poly over an n-well on VDD, 4.0 Mohm;
no depletion charge to VSS on the gate filter} 520 -502 0 0 0.2 0.2 {}
T {cascode gate
diode, 14 nA} 1335 -600 0 0 0.2 0.2 {}
T {cascode gate
bypass} 1490 -660 0 0 0.2 0.2 {}
T {VBPF corner below 1 kHz with MCF;
below it the mirror passes the
reference noise} 1550 -600 0 0 0.2 0.2 {}
T {load, 3.5 x MPD, gm/ID 12.7 at tt;
L 20 fingers for 3% sigma of ID} 1875 -810 0 0 0.2 0.2 {}
T {0.44 Mohm, 160 mV at 361 nA: gm R near 2
takes MP1's channel noise from 28 % of
BQ_OUT's in-band power to a few %, and
leaves MP1 over 0.3 V of VSD at ss} 2560 -1000 0 0 0.2 0.2 {}
T {3.5 x RS1, so MPD's
drop matches MP1's} 2560 -730 0 0 0.2 0.2 {}
T {load cascode,
low VSG leaves
MP1 0.6 V} 2005 -510 0 0 0.2 0.2 {}
T {about 100 kohm, keeps the carrier
on N1 out of the bias block} 560 -420 0 0 0.2 0.2 {}
T {cascode gate bypass at
the carrier, 0.8 pF} 1010 -280 0 0 0.2 0.2 {}
T {cascode, holds MN1
drain near 0.17 V} 1670 -345 0 0 0.2 0.2 {}
T {50 pF, fL 0.5 to 1.2 kHz
over the corners} 1260 -150 0 0 0.2 0.2 {}
T {common gate, 192 nA at 9.6 nA
per square: gm/ID 26, 92 % of
its plateau} 1540 -215 0 0 0.2 0.2 {}
T {start-up boost follower, regular Vt,
off at DET_OUT - VG of 0.35 V} 2220 -300 0 0 0.2 0.2 {}
T {boost level shift, conducts above
about 0.9 V across the pair} 2220 -170 0 0 0.2 0.2 {}
T {with wiring and Rd,
fH 256 to 367 kHz} 2595 -255 0 0 0.2 0.2 {}
T {3.48 Mohm,
Rd CL near 0.5 us} 2815 -255 0 0 0.2 0.2 {}
T {clamp, lifts DET_OUT within 0.2 us
after a strong mark, under 1 nA
at -36 dBm} 2700 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3420 -730 0 0 {name=MCF
W=288
L=19
nf=12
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
C {lab_pin.sym} 3440 -700 0 1 {name=la_mcf_d lab=VDD}
C {lab_pin.sym} 3400 -730 0 0 {name=la_mcf_g lab=VBPF}
C {lab_pin.sym} 3440 -760 0 1 {name=la_mcf_s lab=VDD}
C {lab_pin.sym} 3440 -730 0 1 {name=la_mcf_b lab=VDD}
T {gate under CPF, about 31 pF to VDD;
outweighs VBPF's wiring to the
substrate on a supply step} 3300 -860 0 0 0.2 0.2 {}
C {lab_pin.sym} 1860 -620 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1860 -650 0 1 {name=l41 lab=S1}
C {lab_pin.sym} 320 -720 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 320 -750 0 1 {name=l43 lab=SD}
C {lab_pin.sym} 320 -830 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 2380 -830 0 0 {name=RS1
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2380 -860 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 2380 -800 0 0 {name=l46 lab=S1}
C {lab_pin.sym} 2360 -830 0 0 {name=l47 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 2380 -710 0 0 {name=RSD
L=1400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2380 -740 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 2380 -680 0 0 {name=l49 lab=SD}
C {lab_pin.sym} 2360 -710 0 0 {name=l50 lab=VDD}
