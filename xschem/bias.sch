v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 -170 320 -60 {}
N 320 -200 320 -170 {}
N 280 -200 280 -100 {}
N 320 -350 320 -255 {}
N 320 -255 320 -230 {}
N 280 -380 280 -290 {}
N 320 -380 450 -380 {}
N 450 -380 450 -60 {}
N 320 -440 320 -410 {}
N 80 -440 200 -440 {}
N 200 -440 320 -440 {}
N 200 -440 200 -100 {}
N 580 -170 580 -60 {}
N 580 -200 580 -170 {}
N 540 -200 540 -100 {}
N 580 -1000 580 -910 {}
N 580 -910 580 -880 {}
N 580 -850 580 -820 {}
N 580 -820 580 -700 {}
N 580 -700 580 -330 {}
N 580 -270 580 -230 {}
N 540 -880 540 -820 {}
N 540 -820 580 -820 {}
N 840 -1000 840 -910 {}
N 840 -910 840 -880 {}
N 840 -170 840 -140 {}
N 840 -80 840 -60 {}
N 840 -850 840 -600 {}
N 840 -600 840 -290 {}
N 840 -290 840 -250 {}
N 840 -250 840 -230 {}
N 800 -250 800 -200 {}
N 800 -250 840 -250 {}
N 840 -600 900 -600 {}
N 970 -230 970 -60 {}
N 540 -950 540 -880 {}
N 800 -950 800 -880 {}
N 1100 -1000 1100 -910 {}
N 1100 -910 1100 -880 {}
N 1060 -950 1060 -880 {}
N 540 -950 800 -950 {}
N 800 -950 1060 -950 {}
N 1100 -850 1100 -820 {}
N 1100 -820 1100 -790 {}
N 1100 -730 1100 -710 {}
N 1100 -710 1100 -690 {}
N 1100 -630 1100 -590 {}
N 1100 -590 1100 -510 {}
N 1100 -450 1100 -60 {}
N 1080 -760 1080 -660 {}
N 1080 -660 1080 -480 {}
N 1080 -480 1080 -450 {}
N 1080 -450 1100 -450 {}
N 1100 -820 1480 -820 {}
N 1100 -710 1480 -710 {}
N 1100 -590 1380 -590 {}
N 1380 -590 1480 -590 {}
N 1380 -530 1380 -60 {}
N 1620 -1000 1620 -910 {}
N 1620 -910 1620 -880 {}
N 1620 -170 1620 -60 {}
N 1620 -200 1620 -170 {}
N 1580 -200 1580 -100 {}
N 1620 -850 1620 -820 {}
N 1620 -820 1620 -600 {}
N 1620 -600 1620 -230 {}
N 1580 -880 1580 -820 {}
N 1580 -820 1620 -820 {}
N 1770 -1000 1770 -730 {}
N 1770 -670 1770 -600 {}
N 1880 -170 1880 -60 {}
N 1880 -200 1880 -170 {}
N 1840 -200 1840 -100 {}
N 1880 -350 1880 -255 {}
N 1880 -255 1880 -230 {}
N 1880 -380 2010 -380 {}
N 2010 -380 2010 -60 {}
N 2140 -170 2140 -60 {}
N 2140 -200 2140 -170 {}
N 2100 -200 2100 -100 {}
N 2140 -350 2140 -260 {}
N 2140 -260 2140 -230 {}
N 2140 -380 2270 -380 {}
N 2270 -380 2270 -60 {}
N 2400 -170 2400 -60 {}
N 2400 -200 2400 -170 {}
N 2360 -200 2360 -100 {}
N 2400 -260 2400 -230 {}
N 2140 -260 2340 -260 {}
N 2340 -260 2400 -260 {}
N 1880 -600 1880 -410 {}
N 2140 -600 2140 -410 {}
N 1620 -600 1770 -600 {}
N 1770 -600 1880 -600 {}
N 1880 -600 2140 -600 {}
N 2140 -600 2220 -600 {}
N 1800 -380 1840 -380 {}
N 2060 -380 2100 -380 {}
N 2660 -1000 2660 -910 {}
N 2660 -910 2660 -880 {}
N 2660 -170 2660 -60 {}
N 2660 -200 2660 -170 {}
N 2620 -200 2620 -100 {}
N 2660 -850 2660 -820 {}
N 2660 -820 2660 -600 {}
N 2660 -600 2660 -230 {}
N 2620 -880 2620 -820 {}
N 2620 -820 2660 -820 {}
N 2920 -170 2920 -60 {}
N 2920 -200 2920 -170 {}
N 2880 -200 2880 -100 {}
N 2920 -350 2920 -255 {}
N 2920 -255 2920 -230 {}
N 2920 -380 3050 -380 {}
N 3050 -380 3050 -60 {}
N 3180 -170 3180 -60 {}
N 3180 -200 3180 -170 {}
N 3140 -200 3140 -100 {}
N 3180 -350 3180 -260 {}
N 3180 -260 3180 -230 {}
N 3180 -380 3310 -380 {}
N 3310 -380 3310 -60 {}
N 3440 -170 3440 -60 {}
N 3440 -200 3440 -170 {}
N 3400 -200 3400 -100 {}
N 3440 -260 3440 -230 {}
N 3180 -260 3380 -260 {}
N 3380 -260 3440 -260 {}
N 2920 -600 2920 -410 {}
N 3180 -600 3180 -410 {}
N 2660 -600 2760 -600 {}
N 2760 -600 2920 -600 {}
N 2920 -600 3180 -600 {}
N 2840 -380 2880 -380 {}
N 3100 -380 3140 -380 {}
N 3700 -170 3700 -60 {}
N 3700 -200 3700 -170 {}
N 3660 -200 3660 -100 {}
N 3700 -350 3700 -255 {}
N 3700 -255 3700 -230 {}
N 3660 -380 3660 -290 {}
N 3700 -380 3830 -380 {}
N 3830 -380 3830 -60 {}
N 3700 -460 3700 -410 {}
N 3700 -460 3760 -460 {}
N 3960 -170 3960 -60 {}
N 3960 -200 3960 -170 {}
N 3920 -200 3920 -100 {}
N 3960 -350 3960 -255 {}
N 3960 -255 3960 -230 {}
N 3920 -380 3920 -290 {}
N 3960 -380 4090 -380 {}
N 4090 -380 4090 -60 {}
N 3960 -460 3960 -410 {}
N 3960 -460 4020 -460 {}
N 4220 -170 4220 -60 {}
N 4220 -200 4220 -170 {}
N 4180 -200 4180 -100 {}
N 4220 -350 4220 -255 {}
N 4220 -255 4220 -230 {}
N 4180 -380 4180 -290 {}
N 4220 -380 4350 -380 {}
N 4350 -380 4350 -60 {}
N 4220 -460 4220 -410 {}
N 4220 -460 4280 -460 {}
N 4820 -170 4820 -60 {}
N 4820 -200 4820 -170 {}
N 4780 -200 4780 -100 {}
N 4820 -350 4820 -255 {}
N 4820 -255 4820 -230 {}
N 4780 -380 4780 -290 {}
N 4820 -380 4950 -380 {}
N 4950 -380 4950 -60 {}
N 4820 -460 4820 -410 {}
N 4820 -460 4880 -460 {}
N 5080 -170 5080 -60 {}
N 5080 -200 5080 -170 {}
N 5040 -200 5040 -100 {}
N 5080 -350 5080 -255 {}
N 5080 -255 5080 -230 {}
N 5040 -380 5040 -290 {}
N 5080 -380 5210 -380 {}
N 5210 -380 5210 -60 {}
N 5080 -460 5080 -410 {}
N 5080 -460 5140 -460 {}
N 5340 -170 5340 -60 {}
N 5340 -200 5340 -170 {}
N 5300 -200 5300 -100 {}
N 5340 -350 5340 -255 {}
N 5340 -255 5340 -230 {}
N 5300 -380 5300 -290 {}
N 5340 -380 5470 -380 {}
N 5470 -380 5470 -60 {}
N 5340 -460 5340 -410 {}
N 5340 -460 5400 -460 {}
N 4480 -1000 4480 -910 {}
N 4480 -910 4480 -880 {}
N 4480 -170 4480 -60 {}
N 4480 -200 4480 -170 {}
N 4440 -200 4440 -100 {}
N 4480 -850 4480 -450 {}
N 4480 -450 4480 -260 {}
N 4480 -260 4480 -250 {}
N 4480 -250 4480 -230 {}
N 4440 -250 4440 -200 {}
N 4440 -250 4480 -250 {}
N 4480 -260 4670 -260 {}
N 4670 -260 4670 -230 {}
N 4670 -170 4670 -60 {}
N 2620 -950 2620 -880 {}
N 4440 -950 4440 -880 {}
N 2620 -950 4440 -950 {}
N 200 -100 280 -100 {}
N 280 -100 540 -100 {}
N 540 -100 1580 -100 {}
N 1580 -100 1840 -100 {}
N 1840 -100 2100 -100 {}
N 2100 -100 2360 -100 {}
N 2360 -100 2620 -100 {}
N 2620 -100 2880 -100 {}
N 2880 -100 3140 -100 {}
N 3140 -100 3400 -100 {}
N 3400 -100 3660 -100 {}
N 3660 -100 3920 -100 {}
N 3920 -100 4180 -100 {}
N 4440 -100 4780 -100 {}
N 4780 -100 5040 -100 {}
N 5040 -100 5300 -100 {}
N 280 -290 840 -290 {}
N 840 -290 970 -290 {}
N 970 -290 3660 -290 {}
N 3660 -290 3920 -290 {}
N 3920 -290 4180 -290 {}
N 4180 -290 4780 -290 {}
N 4780 -290 5040 -290 {}
N 5040 -290 5300 -290 {}
N 80 -1000 580 -1000 {}
N 580 -1000 840 -1000 {}
N 840 -1000 1100 -1000 {}
N 1100 -1000 1620 -1000 {}
N 1620 -1000 1770 -1000 {}
N 1770 -1000 2660 -1000 {}
N 2660 -1000 4480 -1000 {}
N 80 -60 80 160 {}
N 80 -60 320 -60 {}
N 320 -60 450 -60 {}
N 450 -60 580 -60 {}
N 580 -60 840 -60 {}
N 840 -60 970 -60 {}
N 970 -60 1100 -60 {}
N 1100 -60 1380 -60 {}
N 1380 -60 1620 -60 {}
N 1620 -60 1880 -60 {}
N 1880 -60 2010 -60 {}
N 2010 -60 2140 -60 {}
N 2140 -60 2270 -60 {}
N 2270 -60 2400 -60 {}
N 2400 -60 2660 -60 {}
N 2660 -60 2920 -60 {}
N 2920 -60 3050 -60 {}
N 3050 -60 3180 -60 {}
N 3180 -60 3310 -60 {}
N 3310 -60 3440 -60 {}
N 3440 -60 3700 -60 {}
N 3700 -60 3830 -60 {}
N 3830 -60 3960 -60 {}
N 3960 -60 4090 -60 {}
N 4090 -60 4220 -60 {}
N 4220 -60 4350 -60 {}
N 4350 -60 4480 -60 {}
N 4480 -60 4670 -60 {}
N 4670 -60 4820 -60 {}
N 4820 -60 4950 -60 {}
N 4950 -60 5080 -60 {}
N 5080 -60 5210 -60 {}
N 5210 -60 5340 -60 {}
N 5340 -60 5470 -60 {}
N 300 20 300 70 {}
N 300 130 300 160 {}
N 410 20 410 70 {}
N 410 130 410 160 {}
N 520 20 520 70 {}
N 520 130 520 160 {}
N 630 20 630 70 {}
N 630 130 630 160 {}
N 740 20 740 70 {}
N 740 130 740 160 {}
N 850 20 850 70 {}
N 850 130 850 160 {}
N 960 20 960 70 {}
N 960 130 960 160 {}
N 1070 20 1070 70 {}
N 1070 130 1070 160 {}
N 1180 20 1180 70 {}
N 1180 130 1180 160 {}
N 1290 20 1290 70 {}
N 1290 130 1290 160 {}
N 1400 20 1400 70 {}
N 1400 130 1400 160 {}
N 1510 20 1510 70 {}
N 1510 130 1510 160 {}
N 1620 20 1620 70 {}
N 1620 130 1620 160 {}
N 1730 20 1730 70 {}
N 1730 130 1730 160 {}
N 1840 20 1840 70 {}
N 1840 130 1840 160 {}
N 1950 20 1950 70 {}
N 1950 130 1950 160 {}
N 2060 20 2060 70 {}
N 2060 130 2060 160 {}
N 2170 20 2170 70 {}
N 2170 130 2170 160 {}
N 2280 20 2280 70 {}
N 2280 130 2280 160 {}
N 2390 20 2390 70 {}
N 2390 130 2390 160 {}
N 2500 20 2500 70 {}
N 2500 130 2500 160 {}
N 2610 20 2610 70 {}
N 2610 130 2610 160 {}
N 2720 20 2720 70 {}
N 2720 130 2720 160 {}
N 2830 20 2830 70 {}
N 2830 130 2830 160 {}
N 2940 20 2940 70 {}
N 2940 130 2940 160 {}
N 3050 20 3050 70 {}
N 3050 130 3050 160 {}
N 3160 20 3160 70 {}
N 3160 130 3160 160 {}
N 3270 20 3270 70 {}
N 3270 130 3270 160 {}
N 3380 20 3380 70 {}
N 3380 130 3380 160 {}
N 3490 20 3490 70 {}
N 3490 130 3490 160 {}
N 80 160 300 160 {}
N 300 160 410 160 {}
N 410 160 520 160 {}
N 520 160 630 160 {}
N 630 160 740 160 {}
N 740 160 850 160 {}
N 850 160 960 160 {}
N 960 160 1070 160 {}
N 1070 160 1180 160 {}
N 1180 160 1290 160 {}
N 1290 160 1400 160 {}
N 1400 160 1510 160 {}
N 1510 160 1620 160 {}
N 1620 160 1730 160 {}
N 1730 160 1840 160 {}
N 1840 160 1950 160 {}
N 1950 160 2060 160 {}
N 2060 160 2170 160 {}
N 2170 160 2280 160 {}
N 2280 160 2390 160 {}
N 2390 160 2500 160 {}
N 2500 160 2610 160 {}
N 2610 160 2720 160 {}
N 2720 160 2830 160 {}
N 2830 160 2940 160 {}
N 2940 160 3050 160 {}
N 3050 160 3160 160 {}
N 3160 160 3270 160 {}
N 3270 160 3380 160 {}
N 3380 160 3490 160 {}
C {iopin.sym} 80 -1000 0 1 {name=p1 lab=VDD}
C {iopin.sym} 80 160 0 1 {name=p2 lab=VSS}
C {iopin.sym} 80 -440 0 1 {name=p3 lab=IREF}
C {ipin.sym} 1800 -380 0 0 {name=p4 lab=TRIM0}
C {ipin.sym} 2060 -380 0 0 {name=p5 lab=TRIM1}
C {ipin.sym} 2840 -380 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} 3100 -380 0 0 {name=p7 lab=TRIM3}
C {opin.sym} 1480 -590 0 0 {name=p8 lab=VREF}
C {opin.sym} 1480 -820 0 0 {name=p19 lab=VTHR}
C {opin.sym} 1480 -710 0 0 {name=p20 lab=VTHF}
C {opin.sym} 900 -600 0 0 {name=p9 lab=VBNC}
C {opin.sym} 2220 -600 0 0 {name=p10 lab=VBPO}
C {iopin.sym} 3760 -460 0 0 {name=p11 lab=IBD}
C {iopin.sym} 4020 -460 0 0 {name=p12 lab=IBDC}
C {iopin.sym} 4280 -460 0 0 {name=p13 lab=IBC}
C {iopin.sym} 4880 -460 0 0 {name=p14 lab=IBQ1}
C {iopin.sym} 5140 -460 0 0 {name=p15 lab=IBQ2}
C {iopin.sym} 5400 -460 0 0 {name=p16 lab=IBQ3}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MNM
W=4
L=16
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -380 0 0 {name=MNMC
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
C {sky130_fd_pr/nfet_01v8.sym} 560 -200 0 0 {name=MNS
W=4.09
L=16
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
C {sky130_fd_pr/pfet_01v8.sym} 560 -880 0 0 {name=MPM
W=4
L=16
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
C {sky130_fd_pr/pfet_01v8.sym} 1080 -880 0 0 {name=MPR
W=4
L=16
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -480 0 0 {name=RREF
L=5800
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -660 0 0 {name=RTHF
L=428
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -760 0 0 {name=RTHR
L=117
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -560 0 0 {name=CVREF model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 820 -880 0 0 {name=MPB
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 820 -200 0 0 {name=MNB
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 970 -260 0 0 {name=CVBNC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3680 -200 0 0 {name=MNO1
W=4.12
L=16
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3680 -380 0 0 {name=MNO1C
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
C {sky130_fd_pr/nfet_01v8.sym} 3940 -200 0 0 {name=MNO2
W=5.1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3940 -380 0 0 {name=MNO2C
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
C {sky130_fd_pr/nfet_01v8.sym} 4200 -200 0 0 {name=MNO3
W=3.97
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 -380 0 0 {name=MNO3C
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
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=MNT0
W=6.5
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
C {sky130_fd_pr/nfet_01v8.sym} 1860 -200 0 0 {name=MNT1
W=3.5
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
C {sky130_fd_pr/nfet_01v8.sym} 1860 -380 0 0 {name=MST1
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
C {sky130_fd_pr/nfet_01v8.sym} 2120 -200 0 0 {name=MNT2A
W=5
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
C {sky130_fd_pr/nfet_01v8.sym} 2380 -200 0 0 {name=MNT2B
W=5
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
C {sky130_fd_pr/nfet_01v8.sym} 2120 -380 0 0 {name=MST2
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
C {sky130_fd_pr/pfet_01v8.sym} 1600 -880 0 0 {name=MPO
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1770 -700 2 1 {name=CVBPO model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -200 0 0 {name=MNQ0
W=5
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
C {sky130_fd_pr/nfet_01v8.sym} 2900 -200 0 0 {name=MNQ1
W=5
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
C {sky130_fd_pr/nfet_01v8.sym} 2900 -380 0 0 {name=MSQ1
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
C {sky130_fd_pr/nfet_01v8.sym} 3160 -200 0 0 {name=MNQ2A
W=5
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
C {sky130_fd_pr/nfet_01v8.sym} 3420 -200 0 0 {name=MNQ2B
W=5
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
C {sky130_fd_pr/nfet_01v8.sym} 3160 -380 0 0 {name=MSQ2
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
C {sky130_fd_pr/pfet_01v8.sym} 2640 -880 0 0 {name=MPQ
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
C {sky130_fd_pr/pfet_01v8.sym} 4460 -880 0 0 {name=MPQO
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
C {sky130_fd_pr/nfet_01v8.sym} 4460 -200 0 0 {name=MNQD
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 4670 -200 0 0 {name=CQN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -200 0 0 {name=MNQO1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 -380 0 0 {name=MNQO1C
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
C {sky130_fd_pr/nfet_01v8.sym} 5060 -200 0 0 {name=MNQO2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5060 -380 0 0 {name=MNQO2C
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
C {sky130_fd_pr/nfet_01v8.sym} 5320 -200 0 0 {name=MNQO3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5320 -380 0 0 {name=MNQO3C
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
C {capa.sym} 300 100 0 0 {name=Cw_IBC
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 410 100 0 0 {name=Cw_IBD
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 520 100 0 0 {name=Cw_IBDC
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 630 100 0 0 {name=Cw_IBQ1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 740 100 0 0 {name=Cw_IBQ2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 850 100 0 0 {name=Cw_IBQ3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 960 100 0 0 {name=Cw_IREF
m=1
value=14f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1070 100 0 0 {name=Cw_NM
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1180 100 0 0 {name=Cw_O1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1290 100 0 0 {name=Cw_O2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1400 100 0 0 {name=Cw_O3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1510 100 0 0 {name=Cw_PM
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1620 100 0 0 {name=Cw_Q1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1730 100 0 0 {name=Cw_Q2
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1840 100 0 0 {name=Cw_QN
m=1
value=9f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1950 100 0 0 {name=Cw_QO1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 2060 100 0 0 {name=Cw_QO2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 2170 100 0 0 {name=Cw_QO3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 2280 100 0 0 {name=Cw_QP
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 2390 100 0 0 {name=Cw_T1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 2500 100 0 0 {name=Cw_T2
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 2610 100 0 0 {name=Cw_TRIM0
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 2720 100 0 0 {name=Cw_TRIM1
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 2830 100 0 0 {name=Cw_TRIM2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 2940 100 0 0 {name=Cw_TRIM3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 3050 100 0 0 {name=Cw_VTHR
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 3160 100 0 0 {name=Cw_VTHF
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 3270 100 0 0 {name=Cw_VBNC
m=1
value=13f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 3380 100 0 0 {name=Cw_VBPO
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 3490 100 0 0 {name=Cw_VREF
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {lab_wire.sym} 320 -255 0 0 {name=l1 lab=NM}
C {lab_wire.sym} 580 -700 0 0 {name=l2 lab=PM}
C {lab_wire.sym} 1880 -255 0 0 {name=l3 lab=T1}
C {lab_wire.sym} 2340 -260 0 0 {name=l4 lab=T2}
C {lab_wire.sym} 2920 -255 0 0 {name=l5 lab=Q1}
C {lab_wire.sym} 3380 -260 0 0 {name=l6 lab=Q2}
C {lab_wire.sym} 2760 -600 0 0 {name=l7 lab=QP}
C {lab_wire.sym} 3700 -255 0 0 {name=l8 lab=O1}
C {lab_wire.sym} 3960 -255 0 0 {name=l9 lab=O2}
C {lab_wire.sym} 4220 -255 0 0 {name=l10 lab=O3}
C {lab_wire.sym} 4820 -255 0 0 {name=l11 lab=QO1}
C {lab_wire.sym} 5080 -255 0 0 {name=l12 lab=QO2}
C {lab_wire.sym} 5340 -255 0 0 {name=l13 lab=QO3}
C {lab_wire.sym} 4480 -450 0 0 {name=l14 lab=QN}
C {lab_pin.sym} 300 20 0 1 {name=l15 lab=IBC}
C {lab_pin.sym} 410 20 0 1 {name=l16 lab=IBD}
C {lab_pin.sym} 520 20 0 1 {name=l17 lab=IBDC}
C {lab_pin.sym} 630 20 0 1 {name=l18 lab=IBQ1}
C {lab_pin.sym} 740 20 0 1 {name=l19 lab=IBQ2}
C {lab_pin.sym} 850 20 0 1 {name=l20 lab=IBQ3}
C {lab_pin.sym} 960 20 0 1 {name=l21 lab=IREF}
C {lab_pin.sym} 1070 20 0 1 {name=l22 lab=NM}
C {lab_pin.sym} 1180 20 0 1 {name=l23 lab=O1}
C {lab_pin.sym} 1290 20 0 1 {name=l24 lab=O2}
C {lab_pin.sym} 1400 20 0 1 {name=l25 lab=O3}
C {lab_pin.sym} 1510 20 0 1 {name=l26 lab=PM}
C {lab_pin.sym} 1620 20 0 1 {name=l27 lab=Q1}
C {lab_pin.sym} 1730 20 0 1 {name=l28 lab=Q2}
C {lab_pin.sym} 1840 20 0 1 {name=l29 lab=QN}
C {lab_pin.sym} 1950 20 0 1 {name=l30 lab=QO1}
C {lab_pin.sym} 2060 20 0 1 {name=l31 lab=QO2}
C {lab_pin.sym} 2170 20 0 1 {name=l32 lab=QO3}
C {lab_pin.sym} 2280 20 0 1 {name=l33 lab=QP}
C {lab_pin.sym} 2390 20 0 1 {name=l34 lab=T1}
C {lab_pin.sym} 2500 20 0 1 {name=l35 lab=T2}
C {lab_pin.sym} 2610 20 0 1 {name=l36 lab=TRIM0}
C {lab_pin.sym} 2720 20 0 1 {name=l37 lab=TRIM1}
C {lab_pin.sym} 2830 20 0 1 {name=l38 lab=TRIM2}
C {lab_pin.sym} 2940 20 0 1 {name=l39 lab=TRIM3}
C {lab_pin.sym} 3050 20 0 1 {name=l40 lab=VTHR}
C {lab_pin.sym} 3160 20 0 1 {name=l41 lab=VTHF}
C {lab_pin.sym} 3270 20 0 1 {name=l42 lab=VBNC}
C {lab_pin.sym} 3380 20 0 1 {name=l43 lab=VBPO}
C {lab_pin.sym} 3490 20 0 1 {name=l44 lab=VREF}
T {master, eight W 4 L 16
units; the area holds
the detector load to 1%} 330 -165 0 0 0.2 0.2 {}
T {master cascode,
same drain V as
every output} 330 -342 0 0 0.2 0.2 {}
T {25 nA; its cascode
takes its gate from
IREF, not VBNC, so
VBNC still starts} 590 -165 0 0 0.2 0.2 {}
T {source mirror
diode} 590 -845 0 0 0.2 0.2 {}
T {13 nA into the
cascode gate
diode} 850 -845 0 0 0.2 0.2 {}
T {two in series, VBNC
near 0.61 V: every mirror
leg at 140 mV, clear of
weak-inversion triode} 850 -165 0 0 0.2 0.2 {}
T {cascode gate
bypass} 980 -230 0 0 0.2 0.2 {}
T {four times MPM,
100 nA down
the ladder} 1205 -905 0 0 0.2 0.2 {}
T {rising threshold, 12 mV of
hysteresis above the falling one} 1230 -790 0 0 0.2 0.2 {}
T {falling threshold, 100 nA x
428 kohm above VREF, clears
3 sigma of offset} 1230 -690 0 0 0.2 0.2 {}
T {about 5.3 Mohm, VREF 0.59 V,
poly so VREF does not rise
at the slow cold corner} 1120 -440 0 0 0.2 0.2 {}
T {VREF bypass, 20 pF holds
the biquad and comparator
gate kicks to a few mV} 1390 -520 0 0 0.2 0.2 {}
T {OTA tail diode,
18 x the tail} 1630 -845 0 0 0.2 0.2 {}
T {tail gate
bypass} 1780 -660 0 0 0.2 0.2 {}
T {OTA base leg,
20 nA (1.3 units)} 1630 -165 0 0 0.2 0.2 {}
T {TRIM0 leg,
9 nA (0.7 units)} 1890 -165 0 0 0.2 0.2 {}
T {trim switch} 1890 -342 0 0 0.2 0.2 {}
T {TRIM1 leg,
first 14 nA} 2150 -165 0 0 0.2 0.2 {}
T {trim switch} 2150 -342 0 0 0.2 0.2 {}
T {TRIM1 leg,
second 14 nA} 2410 -165 0 0 0.2 0.2 {}
T {biquad group
diode, 28 nA
at trim 01, W 4 L 16:
the biquad's gain
follows its match} 2670 -845 0 0 0.2 0.2 {}
T {biquad base
leg, 14 nA} 2670 -165 0 0 0.2 0.2 {}
T {TRIM2 leg,
14 nA} 2930 -165 0 0 0.2 0.2 {}
T {trim switch} 2930 -342 0 0 0.2 0.2 {}
T {TRIM3 leg,
first 14 nA} 3190 -165 0 0 0.2 0.2 {}
T {trim switch} 3190 -342 0 0 0.2 0.2 {}
T {TRIM3 leg,
second 14 nA} 3450 -165 0 0 0.2 0.2 {}
T {detector load,
100 nA, a copy
of the master} 3710 -165 0 0 0.2 0.2 {}
T {output
cascode} 3710 -342 0 0 0.2 0.2 {}
T {detector
cascode gate,
14 nA} 3970 -165 0 0 0.2 0.2 {}
T {output
cascode} 3970 -342 0 0 0.2 0.2 {}
T {comparator,
10 nA} 4230 -165 0 0 0.2 0.2 {}
T {output
cascode} 4230 -342 0 0 0.2 0.2 {}
T {biquad output 1,
five units for
7 nA at trim 01} 4830 -165 0 0 0.2 0.2 {}
T {output
cascode} 4830 -342 0 0 0.2 0.2 {}
T {biquad output 2,
five units for
7 nA at trim 01} 5090 -165 0 0 0.2 0.2 {}
T {output
cascode} 5090 -342 0 0 0.2 0.2 {}
T {biquad output 3,
five units for
7 nA at trim 01} 5350 -165 0 0 0.2 0.2 {}
T {output
cascode} 5350 -342 0 0 0.2 0.2 {}
T {turns the group
current around,
same as MPQ} 4490 -845 0 0 0.2 0.2 {}
T {biquad output
reference,
1.4 nA a unit} 4490 -165 0 0 0.2 0.2 {}
T {bypass} 4685 -160 0 0 0.2 0.2 {}
T {estimated wire loads} 120 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -300 0 0 {name=MNSC
W=8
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
C {lab_pin.sym} 540 -300 0 0 {name=la_mnsc_g lab=IREF}
C {lab_pin.sym} 580 -300 0 1 {name=la_mnsc_b lab=VSS}
T {W 8 so MNS sits at the
master's drain voltage
(140 mV) and VREF stays
put on a supply step} 600 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -110 0 0 {name=MNB1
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
C {lab_pin.sym} 800 -110 0 0 {name=la_mnb1_g lab=VBNC}
C {lab_pin.sym} 840 -110 0 1 {name=la_mnb1_b lab=VSS}
C {lab_pin.sym} 840 -200 0 1 {name=la_mnb_b lab=VSS}
