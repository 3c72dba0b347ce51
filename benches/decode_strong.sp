* one mark and one space at -10 dBm and 100 kb/s
.param pdbm=-10
.include decode.inc
.end
