* noise at BQ_OUT with no carrier, by device, as the sensitivity bench integrates it
.param pdbm=-52
.include sens_setup.inc

.control
* the sensitivity bench's noise run, with every device's integrated share;
* the shares go to a file, since each would read as a figure on the log
noise v(xdut.bq_out) vnoise dec 20 1k 90k 1
print all > noise_devices.txt
let total_uv = onoise_total*1e6
echo "total_uv = $&total_uv"
destroy all

* the spectrum from 1 Hz
noise v(xdut.bq_out) vnoise dec 20 1 90k
let wide_uv = onoise_total*1e6
echo "wide_uv = $&wide_uv"
setplot noise1
let density = onoise_spectrum*1e9
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt density
.endc
.end
