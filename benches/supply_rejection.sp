* BQ_OUT over VDD with the front end idle, 1 V AC on the supply
.include front_end.inc

* the trim pins follow the supply, as in the supply step bench
vdd vdd 0 dc {vdd} ac 1

rsource rfin 0 50
cpad rfin 0 200f

.ac dec 40 10 1meg

.control
save v(vdd) v(xdut.bq_out) v(xdut.vref)
run
let bq_db = db(v(xdut.bq_out))
let vref_db = db(v(xdut.vref))

* measures print their own figures
meas ac peak_in_band_db max bq_db from=1k to=90k
meas ac bq_100hz_db find bq_db at=100
meas ac bq_1khz_db find bq_db at=1k
meas ac bq_10khz_db find bq_db at=10k
meas ac bq_90khz_db find bq_db at=90k
meas ac bq_1mhz_db find bq_db at=1meg
meas ac vref_in_band_db max vref_db from=1k to=90k

set wr_singlescale
set wr_vecnames
wrdata supply_rejection.txt bq_db
.endc
.end
