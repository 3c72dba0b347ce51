* The whole front end as the RF and supply benches drive it: the 100 nA
* reference from a source tied to VDD, TRIM at code 01 (TRIM0 and TRIM2 tied
* to the deck's vdd node), and WAKE loaded with 50 fF. The deck supplies
* the vdd node and drives rfin.
.include ../spice/biquad.spice
.include ../spice/biowur.spice

iref vdd iref 100n
vtrim0 trim0 vdd 0
vtrim1 trim1 0 0
vtrim2 trim2 vdd 0
vtrim3 trim3 0 0

xdut vdd 0 rfin iref trim0 trim1 trim2 trim3 wake biowur
cwake wake 0 50f
