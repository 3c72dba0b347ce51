v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 80 -260 420 -260 {}
N 420 -260 420 -230 {}
N 420 -230 420 -200 {}
N 80 180 320 180 {}
N 320 180 520 180 {}
N 320 130 320 180 {}
N 320 100 320 130 {}
N 520 130 520 180 {}
N 520 100 520 130 {}
N 80 -200 380 -200 {}
N 420 -170 420 -120 {}
N 320 -120 420 -120 {}
N 420 -120 500 -120 {}
N 500 -120 520 -120 {}
N 320 -120 320 -90 {}
N 320 -90 320 -60 {}
N 520 -120 520 -90 {}
N 520 -90 520 -60 {}
N 80 -60 280 -60 {}
N 80 -150 640 -150 {}
N 640 -150 640 -60 {}
N 560 -60 640 -60 {}
N 320 -30 320 10 {}
N 320 10 320 40 {}
N 320 40 320 70 {}
N 360 100 480 100 {}
N 360 40 360 100 {}
N 320 40 360 40 {}
N 520 -30 520 20 {}
N 520 20 520 70 {}
N 520 20 760 20 {}
C {iopin.sym} 80 -260 0 1 {name=p1 lab=VDD}
C {iopin.sym} 80 180 0 1 {name=p2 lab=VSS}
C {ipin.sym} 80 -60 0 0 {name=p3 lab=INP}
C {ipin.sym} 80 -150 0 0 {name=p4 lab=INN}
C {opin.sym} 760 20 0 0 {name=p5 lab=OUT}
C {ipin.sym} 80 -200 0 0 {name=p6 lab=VBPO}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MT
W=0.42
L=12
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -60 0 0 {name=M1
W=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -60 0 1 {name=M2
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 340 100 0 1 {name=M3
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
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M4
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
C {lab_wire.sym} 500 -120 0 0 {name=l1 lab=TAIL}
C {lab_wire.sym} 320 10 0 0 {name=l2 lab=DA}
T {tail, 1/20 of the bias diode,
1 nA at trim 01} 540 -230 0 0 0.2 0.2 {}
T {pair, low Vt for
headroom at 1.62 V} 110 -120 0 0 0.2 0.2 {}
T {same as M1} 670 -100 0 0 0.2 0.2 {}
T {mirror, long channel
for gain} 100 90 0 0 0.2 0.2 {}
T {same as M3} 640 90 0 0 0.2 0.2 {}
