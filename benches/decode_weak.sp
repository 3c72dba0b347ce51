* one mark and one space at -36 dBm and 100 kb/s
.param pdbm=-36
.include decode.inc
.end
