* one mark and one space at -36 dBm and 100 kb/s
.param pdbm=-36
* trtol 200 halves the points against trtol 50 at under 0.1 dB on DET_OUT's
* step (kit notes)
.option reltol=1e-5 trtol=200 klu
.include decode.inc
.end
