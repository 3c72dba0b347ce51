"""The whole chain on transistors, for the model's agreement: a -40 dBm mark
for the conversion gain, then a -36 dBm mark for WAKE's timing, and BQ_OUT's
noise with no carrier."""

import numpy as np

from .spice import ROOT, fill, need, read_table, run_deck

# marks as (start, end, dBm); the carrier's amplitude is that of a 50 ohm
# source delivering dBm into a matched load. The carrier's 20 ps steps cost
# nearly all of the run, so each mark lasts 3.5 us: BQ_OUT is within 2 % of
# its peak by then (3.4 to 4.1 us into a 5 us mark), and WAKE has risen 1.9
# to 2.3 us into the second. The spaces run at the 1 ns cap and cost little.
MARKS = [(2e-6, 5.5e-6, -40.0), (10.5e-6, 14e-6, -36.0)]
END = 19e-6

AGREEMENT = f"""
.include {ROOT}/benches/front_end.inc
vdd vdd 0 {{vdd}}

venvelope envelope 0 pwl(@ENVELOPE@)
bcarrier source 0 v=v(envelope)*sin(2*pi*2.45e9*time)
rsource source rfin 50
cpad rfin 0 200f

.save v(vdd) v(wake) v(xdut.bq_out) v(xdut.det_out)
* sign-off's solver settings for RF transients (decode benches)
.option reltol=1e-5 trtol=200 klu
.tran 1n @END@ 0 1n

.control
run
if time[length(time)-1] < @END@ - 1n
  echo "error: transient stopped early"
  quit 1
end
meas tran gain_mark max v(xdut.bq_out) from=@MARK1_START@ to=@MARK1_END@
meas tran gain_space min v(xdut.bq_out) from=@MARK1_END@ to=@MARK2_START@
let gain_swing_mv = (gain_mark - gain_space)*1000
echo "gain_swing_mv = $&gain_swing_mv"
linearize v(wake) v(xdut.bq_out) v(xdut.det_out) v(vdd)
set wr_singlescale
wrdata agreement.txt v(wake) v(xdut.bq_out) v(xdut.det_out) v(vdd)
.endc
.end
"""


# BQ_OUT's noise on the whole front end as the sensitivity bench builds it,
# with no carrier; the model's noise is judged against it from 1 Hz to 10 MHz
NOISE = f"""
.include {ROOT}/benches/front_end.inc
vdd vdd 0 {{vdd}}
vnoise source 0 dc 0 ac 1
rsource source rfin 50
cpad rfin 0 200f

.control
noise v(xdut.bq_out) vnoise dec 20 1 10meg
setplot noise1
set wr_singlescale
wrdata front_end_noise.txt onoise_spectrum
.endc
.end
"""


def noise(setup):
    """Frequency and BQ_OUT's noise density (V/rtHz) of the whole front end."""
    run_deck(setup, "front_end_noise", NOISE)
    table = read_table(setup.folder / "front_end_noise.txt", 2)
    return table[:, 0], table[:, 1]


def envelope_points():
    points = ["0 0"]
    for start, end, pdbm in MARKS:
        amplitude = 2 * np.sqrt(100 * 1e-3 * 10 ** (pdbm / 10))
        points += [f"{start:g} 0", f"{start + 10e-9:g} {amplitude:.9g}",
                   f"{end:g} {amplitude:.9g}", f"{end + 10e-9:g} 0"]
    return " ".join(points)


def run(setup):
    """Returns the -40 dBm swing (V) and the record: time, WAKE, BQ_OUT,
    DET_OUT and VDD."""
    deck = fill(AGREEMENT, ENVELOPE=envelope_points(),
                END=f"{END:g}", MARK1_START=f"{MARKS[0][0]:g}", MARK1_END=f"{MARKS[0][1]:g}",
                MARK2_START=f"{MARKS[1][0]:g}")
    figures = run_deck(setup, "agreement", deck)
    swing = need(figures, ["gain_swing_mv"], "agreement")[0] * 1e-3
    table = read_table(setup.folder / "agreement.txt", 5)
    return swing, table
