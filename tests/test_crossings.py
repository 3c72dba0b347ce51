import pytest

from biowur.crossings import parse_output

OUTPUT = """detector_ac ss_low_rc trim_ota=0.0: at_100hz=14.75, reject_db=11.27, fl_khz=0.35
row baseband_rejection, met on the schematic: 11.27 dB (at least 10) at ss_low_rc trim_ota=0.0
Not a sign-off. Schematic of bias; runs in build/signoff
"""


def test_figures_and_rows_in_order():
    figures, rows = parse_output(OUTPUT, "detector_ac")
    assert figures == [("at_100hz", "14.75"), ("reject_db", "11.27"), ("fl_khz", "0.35")]
    assert rows == ["baseband_rejection, met on the schematic: 11.27 dB (at least 10) at ss_low_rc trim_ota=0.0"]


def test_other_bench_lines_ignored():
    with pytest.raises(ValueError):
        parse_output(OUTPUT, "loop_stb")


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        parse_output("detector_ac tt: reject_db 11.2, fl_khz=0.3\n", "detector_ac")


def test_missing_output_fails():
    with pytest.raises(ValueError):
        parse_output("", "detector_ac")


def test_time_out_message_is_no_figure():
    text = ("sens tt: ngspice had not finished after 30 minutes (patience = 3 triples "
            "every time-out); see build/signoff/sens/tt/run.log\n")
    with pytest.raises(ValueError):
        parse_output(text, "sens")
