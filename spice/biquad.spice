.subckt biquad VDD VSS IN REF OUT IB1 IB2 IB3
Xloop VDD VSS IN REF OUT V2 V2 IB1 IB2 IB3 biquad_open $ integrator loop closed at V2
.ends

* The integrator loop runs from V2 to the gate of Xq on V2B, so that the
* stability testbench can open it. biquad ties the two together.
.subckt biquad_open VDD VSS IN REF OUT V2 V2B IB1 IB2 IB3

* input, about twice gm_q; its saturated current sets the BQ_OUT clamp
Xin VDD VSS REF IN OUT IB1 gm_in

* damping against V2, so one cell is both gm_q and the integrator's feedback
Xq VDD VSS V2B OUT OUT IB2 gm_q $ gm_q, sets the upper edge with C1

* integrator
Xa VDD VSS REF OUT V2 IB3 gm $ gm_a, sets the lower edge with C2; its offset is that of BQ_OUT

* C1 is a MIM to VSS alone. A gate capacitor on VDD here coupled supply steps
* straight into BQ_OUT, and its capacitance moved with BQ_OUT's level.
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=4.6 L=4.6 MF=1 $ C1 about 46 fF, upper edge near 190 kHz at ss, so the fall after a strong mark stays under 4.5 us
XC2 V2 VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 $ C2 about 5 pF, lower edge near 0.65 kHz with gm_a

* wire load
Cw_OUT OUT VSS 6f
Cw_V2 V2 VSS 2f
Cw_V2B V2B VSS 2f
Cw_IN IN VSS 2f
Cw_REF REF VSS 2f
.ends
