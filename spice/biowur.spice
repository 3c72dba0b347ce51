.subckt biowur VDD VSS RFIN IREF TRIM0 TRIM1 TRIM2 TRIM3 WAKE

xbias VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 VREF VTHR VTHF VBNC VBPO IBD IBDC IBC IBQ1 IBQ2 IBQ3 bias

* coil return on VSS
xmatch RFIN SRC VSS VSS lmatch
xdet VDD VSS SRC VG DET_OUT VREF VBNC IBD IBDC detector
xota VDD VSS DET_OUT VREF VG VBPO ota

xbq VDD VSS DET_OUT VREF BQ_OUT IBQ1 IBQ2 IBQ3 biquad
xcmp VDD VSS BQ_OUT VTHR VTHF WAKE IBC comparator

* wire loads between blocks
cw_src SRC VSS 2f
cw_vg VG VSS 2f
cw_det_out DET_OUT VSS 4f
cw_vref VREF VSS 5f
cw_vthr VTHR VSS 2f
cw_vthf VTHF VSS 2f
cw_vbnc VBNC VSS 3f
cw_vbpo VBPO VSS 2f
cw_ibd IBD VSS 2f
cw_ibdc IBDC VSS 2f
cw_ibc IBC VSS 2f
cw_ibq1 IBQ1 VSS 2f
cw_ibq2 IBQ2 VSS 2f
cw_ibq3 IBQ3 VSS 2f
cw_bq_out BQ_OUT VSS 2f
cw_wake WAKE VSS 2f
.ends
