import pytest

from biowur.crossings import CHAIN_FIGURES, chain_runs, document, parse_output, split_document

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


LOG = """Circuit: * one mark and one space at -36 dBm and 100 kb/s
decoded = 1
crossings = 2
wake_rise_us = 3.22
wake_fall_us = 2.91
bq_swing_mv = 91.4
vref_excursion_mv = 0.8
"""


def write_run(root, name, text):
    run = root / "spec" / "decode_weak" / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def test_chain_runs_sorted_by_corner_then_sample(tmp_path):
    write_run(tmp_path, "ff_high_rc_sample_2", LOG.replace("91.4", "114"))
    write_run(tmp_path, "ff_hot_low_vdd", LOG)
    write_run(tmp_path, "ff_high_rc", LOG.replace("3.22", "4.06"))
    runs = chain_runs(tmp_path, "decode_weak", ["ff_hot_low_vdd", "ff_high_rc"])
    assert [(corner, sample) for corner, sample, _, _ in runs] == [
        ("ff_hot_low_vdd", 0), ("ff_high_rc", 0), ("ff_high_rc", 2)]
    assert runs[1][2]["wake_rise_us"] == "4.06"
    assert runs[2][2]["bq_swing_mv"] == "114"
    assert all(not missing for _, _, _, missing in runs)


def test_chain_run_of_another_corner_ignored(tmp_path):
    write_run(tmp_path, "ff_hot_low_vdd_sample_1", LOG)
    write_run(tmp_path, "ff_sample_1", LOG)
    runs = chain_runs(tmp_path, "decode_weak", ["ff_hot_low_vdd"])
    assert [(corner, sample) for corner, sample, _, _ in runs] == [("ff_hot_low_vdd", 1)]


def test_chain_run_without_figures_is_missing(tmp_path):
    write_run(tmp_path, "ss_low_rc", "decoded = 1\nwake_rise_us = 2.0\nError: no such vector\n")
    write_run(tmp_path, "ss_low_rc_sample_1", "bq_swing_mv = 1e\n")
    runs = chain_runs(tmp_path, "decode_weak", ["ss_low_rc"])
    assert runs[0][3] == ["wake_fall_us", "bq_swing_mv"]
    assert runs[1][3] == CHAIN_FIGURES


def test_chain_without_run_folders_is_empty(tmp_path):
    assert chain_runs(tmp_path, "decode_weak", ["ss_low_rc"]) == []


def test_document_keeps_the_part_not_run():
    chain = ["Whole chain", "-----------", "", "table", ""]
    text = document(["blocks", ""], chain)
    blocks, kept = split_document(text)
    assert blocks == ["blocks", ""]
    assert kept == ["Whole chain", "-----------", "", "table"]
