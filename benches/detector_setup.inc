.include ../spice/biquad.spice

.include bias_setup.inc

rsource rfin 0 50
cpad rfin 0 200f

* next stages
xbiquad vdd 0 det_out vref bq_out ibq1 ibq2 ibq3 biquad
xcomparator vdd 0 bq_out vthr vthf wake ibc comparator
cwake wake 0 50f
