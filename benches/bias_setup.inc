* supply, the 100 nA reference and the bias block at the trim codes
* trim_ota and trim_bq, for benches that build the chain from its blocks
vdd vdd 0 {vdd}
iref vdd iref 100n
.param trim_ota=1 trim_bq=1
vtrim0 trim0 0 {vdd*(trim_ota-2*floor(trim_ota/2))}
vtrim1 trim1 0 {vdd*floor(trim_ota/2)}
vtrim2 trim2 0 {vdd*(trim_bq-2*floor(trim_bq/2))}
vtrim3 trim3 0 {vdd*floor(trim_bq/2)}
xbias vdd 0 iref trim0 trim1 trim2 trim3 vref vthr vthf vbnc vbpo ibd ibdc ibc ibq1 ibq2 ibq3 bias
