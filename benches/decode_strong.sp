* one mark and one space at -10 dBm and 100 kb/s
.param pdbm=-10
* At -10 dBm BQ_OUT sits at its clamp through the mark, so the mark's fine
* steps buy nothing that the decode reads: trtol 800 moved WAKE's rise by
* at most 0.01 us, its fall by at most 0.034 us (earlier) and BQ_OUT's swing
* by at most 1.2 % against trtol 200 at tt, ss and ff, with the fall 1.5 us
* inside its window, in 46 % less time (design notes, "The strong
* decode's truncation tolerance")
.option reltol=1e-5 trtol=800 klu
.include decode.inc
.end
