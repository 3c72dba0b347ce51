.subckt biquad VDD VSS IN REF OUT IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8
Xloop VDD VSS IN REF OUT V2 V2 IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 biquad_open $ integrator loop closed at V2
.ends

* The integrator loop runs from V2 to the gate of Xb on V2B, so that the
* stability testbench can open it. biquad ties the two together.
.subckt biquad_open VDD VSS IN REF OUT V2 V2B IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8

* input, twice gm_q for a midband gain of -2
Xin1 VDD VSS REF IN OUT IB1 gm $ copy 1 of gm_in, repeated so that the gain is a matched ratio
Xin2 VDD VSS REF IN OUT IB2 gm $ copy 2 of gm_in, two copies keep IN under 100 fF

* damping and feedback into OUT
Xq VDD VSS REF OUT OUT IB3 gm $ gm_q, sets the upper pole with C1
Xb VDD VSS REF V2B OUT IB4 gm $ gm_b, equal to gm_q so V2 swings no more than IN

* second integrator, four copies at a quarter current average their offset at OUT
Xa1 VDD VSS OUT REF V2 IB5 gm $ gm_a copy 1
Xa2 VDD VSS OUT REF V2 IB6 gm $ gm_a copy 2
Xa3 VDD VSS OUT REF V2 IB7 gm $ gm_a copy 3
Xa4 VDD VSS OUT REF V2 IB8 gm $ gm_a copy 4

XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=9 L=9 MF=1 $ C1 about 0.18 pF with the comparator input, gm_q over C1 puts the upper edge near 70 kHz
XC2 V2 VSS sky130_fd_pr__cap_mim_m3_1 W=82 L=82 MF=1 $ C2 about 13.5 pF, with the low gm_a sets the centre near 9 kHz

* wire load
Cw_OUT OUT VSS 10f $ wire load
Cw_V2 V2 VSS 6f $ wire load
Cw_IN IN VSS 2f $ wire load
Cw_REF REF VSS 8f $ wire load
.ends
