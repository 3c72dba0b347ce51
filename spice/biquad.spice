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

* C1 is a MIM in parallel with the gate of a regular PMOS near threshold. The
* gate's capacitance falls at the slow corner and rises at the fast one, against
* the MIM and the poly resistors' capacitance at OUT, so the upper edge stays
* nearly flat over the corners.
XC1 VDD OUT VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=3.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC1M OUT VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
XC2 V2 VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 $ C2 about 5 pF, lower edge near 0.65 kHz with gm_a

* wire load
Cw_OUT OUT VSS 6f
Cw_V2 V2 VSS 2f
Cw_V2B V2B VSS 2f
Cw_IN IN VSS 2f
Cw_REF REF VSS 2f
.ends
