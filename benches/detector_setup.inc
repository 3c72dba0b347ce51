.include ../spice/biquad.spice

vdd vdd 0 {vdd}
iref vdd iref 100n
.param trim_ota=1 trim_bq=1
vtrim0 trim0 0 {vdd*(trim_ota-2*floor(trim_ota/2))}
vtrim1 trim1 0 {vdd*floor(trim_ota/2)}
vtrim2 trim2 0 {vdd*(trim_bq-2*floor(trim_bq/2))}
vtrim3 trim3 0 {vdd*floor(trim_bq/2)}
xbias vdd 0 iref trim0 trim1 trim2 trim3 vref vthr vthf vbnc vbpo ibd ibdc ibc ibq1 ibq2 ibq3 bias

rsource rfin 0 50
cpad rfin 0 200f

* next stages
xbiquad vdd 0 det_out vref bq_out ibq1 ibq2 ibq3 biquad
xcomparator vdd 0 bq_out vthr vthf wake ibc comparator
cwake wake 0 50f
