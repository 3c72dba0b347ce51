* The whole front end as the RF and supply benches drive it: the 100 nA
* reference from a source tied to VDD, the TRIM pins at the codes trim_ota
* and trim_bq, and WAKE loaded with 50 fF. The deck supplies the vdd node
* and drives rfin.
.include ../spice/biquad.spice
.include ../spice/biowur.spice

iref vdd iref 100n

* trim codes, 1 (01) nominal; pins follow the supply, so they ramp with it
.param trim_ota=1 trim_bq=1
etrim0 trim0 0 vdd 0 {trim_ota-2*floor(trim_ota/2)}
etrim1 trim1 0 vdd 0 {floor(trim_ota/2)}
etrim2 trim2 0 vdd 0 {trim_bq-2*floor(trim_bq/2)}
etrim3 trim3 0 vdd 0 {floor(trim_bq/2)}

xdut vdd 0 rfin iref trim0 trim1 trim2 trim3 wake biowur
cwake wake 0 50f
