v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=RFIN}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=SRC}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=LRET}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CS model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
T {Cs about 0.26 pF, peaks V(SRC) at 2.45 GHz with the pad and the extracted SRC} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=RFIN}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=SRC}
C {ind.sym} 320 0 0 0 {name=LP
m=1
value=16n
footprint=1206
device=inductor}
T {Lp 16 nH, lumped coil model (the kit has no inductor)} 360 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=SRC}
C {lab_pin.sym} 320 30 0 1 {name=l4 lab=COIL}
C {res.sym} 640 0 0 0 {name=RLP
value=49.3
footprint=1206
device=resistor
m=1}
T {coil loss, omega L / 5 for Q 5 at 2.45 GHz} 680 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=COIL}
C {lab_pin.sym} 640 30 0 1 {name=l6 lab=LRET}
C {capa.sym} 0 320 0 0 {name=Cw_RFIN
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 0 290 0 1 {name=l7 lab=RFIN}
C {lab_pin.sym} 0 350 0 1 {name=l8 lab=VSS}
T {wire load} 20 360 0 0 0.2 0.2 {}
C {capa.sym} 160 320 0 0 {name=Cw_SRC
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 160 290 0 1 {name=l9 lab=SRC}
C {lab_pin.sym} 160 350 0 1 {name=l10 lab=VSS}
T {wire load} 180 360 0 0 0.2 0.2 {}
