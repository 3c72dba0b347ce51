v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 80 -260 200 -260 {}
N 200 -260 310 -260 {}
N 370 -260 600 -260 {}
N 600 -260 780 -260 {}
N 780 -260 1060 -260 {}
N 200 -260 200 -170 {}
N 200 -110 200 60 {}
N 600 -260 600 -170 {}
N 600 -110 600 60 {}
N 780 -260 780 -200 {}
N 780 -140 780 -103 {}
N 780 -103 780 -100 {}
N 780 -40 780 -10 {}
N 780 -10 1060 -10 {}
N 80 60 200 60 {}
N 200 60 600 60 {}
C {iopin.sym} 80 -260 0 1 {name=p1 lab=RFIN}
C {iopin.sym} 1060 -260 0 0 {name=p2 lab=SRC}
C {iopin.sym} 1060 -10 0 0 {name=p3 lab=LRET}
C {iopin.sym} 80 60 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -260 3 0 {name=CS model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {ind.sym} 780 -170 0 0 {name=LP
m=1
value=16n
footprint=1206
device=inductor}
C {res.sym} 780 -70 0 0 {name=RLP
value=49.3
footprint=1206
device=resistor
m=1}
C {capa.sym} 200 -140 0 0 {name=Cw_RFIN
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 600 -140 0 0 {name=Cw_SRC
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_wire.sym} 780 -103 0 0 {name=l1 lab=COIL}
T {Cs about 0.26 pF, peaks
V(SRC) at 2.45 GHz with the
pad and the extracted SRC} 385 -225 0 0 0.2 0.2 {}
T {Lp 16 nH, lumped coil model
(the kit has no inductor)} 850 -200 0 0 0.2 0.2 {}
T {coil loss, omega L / 5
for Q 5 at 2.45 GHz} 850 -100 0 0 0.2 0.2 {}
T {wire load} 220 -100 0 0 0.2 0.2 {}
T {wire load} 620 -100 0 0 0.2 0.2 {}
