* The whole front end driven at pdbm through 50 ohm and the pad, with an AC
* source in series for .noise. Both sensitivity decks include this file, so
* that the recorded solver check runs the settings that sign-off uses.
.include front_end.inc

.param vsource={2*sqrt(100*1e-3*pwr(10, pdbm/10))}

vdd vdd 0 {vdd}

venvelope envelope 0 pwl(0 0 2u 0 2.01u 1 12u 1 12.01u 0)
bcarrier carrier 0 v={vsource}*v(envelope)*sin(2*pi*2.45e9*time)
vnoise source carrier dc 0 ac 1
rsource source rfin 50
cpad rfin 0 200f

* reltol 1e-5 keeps the Newton error from adding up over the carrier periods
* (see the decode benches); the decks start on Sparse, since ngspice's .noise
* does not run with KLU, and turn KLU on after it
.option reltol=1e-5 trtol=200
