import pytest

from biowur.datasheet_runs import bench_figures
from biowur.noise_blocks import NoiseError, block_noise, device_totals, read_entries

OUTPUT = """match_ac tt: gain_at=5.0078, s11_db_2g45=-19.001, peak_ghz=2.508, wake_max=1.3e-08..1.3e-08
Not a sign-off. Schematic of bias, lmatch; runs in build/signoff/datasheet.match_ac.tt/spec
"""


def test_named_figures_as_numbers():
    assert bench_figures(OUTPUT, "match_ac", ["s11_db_2g45", "peak_ghz"]) == {"s11_db_2g45": -19.001,
                                                                            "peak_ghz": 2.508}


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="det_db"):
        bench_figures(OUTPUT, "match_ac", ["peak_ghz", "det_db"])


def test_range_is_not_one_number():
    with pytest.raises(ValueError, match="wake_max"):
        bench_figures(OUTPUT, "match_ac", ["wake_max"])


@pytest.mark.parametrize("line", [
    "match_ac tt: gain_at 5.0, peak_ghz=2.5",
    "match_ac tt: peak_ghz=2.5, det_db=",
    "match_ac tt: ngspice: Error: indexing a scalar (r_coil); see run.log",
])
def test_garbled_line_fails(line):
    with pytest.raises(ValueError):
        bench_figures(line + "\n", "match_ac", ["peak_ghz"])


def test_non_finite_figure_fails():
    with pytest.raises(ValueError, match="finite"):
        bench_figures("match_ac tt: peak_ghz=nan\n", "match_ac", ["peak_ghz"])


def test_time_out_fails():
    text = "sens ss: ngspice had not finished after 60 minutes; see build/signoff/sens/ss/run.log\n"
    with pytest.raises(ValueError):
        bench_figures(text, "sens", ["noise_uv"])


SUMMARY = """onoise_total = 5e-06
onoise_total.m.xdut.xdet.x85.msky130_fd_pr__nfet_01v8_lvt = 3e-06
onoise_total.m.xdut.xdet.x85.msky130_fd_pr__nfet_01v8_lvt.id = 2.9e-06
onoise_total_r.xdut.xdet.x1.x0.rbody = 1e-06
onoise_total_r.xdut.xdet.x1.x0.rbody_thermal = 1e-06
onoise_total_r.xdut.xdet.x3.x0.rbody = 1e-06
onoise_total.m.xdut.xdet.x9.msky130_fd_pr__nfet_01v8_lvt = 1e-06
onoise_total.m.xdut.xdet.x7.msky130_fd_pr__pfet_01v8 = 2e-06
onoise_total.m.xdut.xbias.xmno1.msky130_fd_pr__nfet_01v8 = 2e-06
onoise_total_rsource = 1e-07
onoise_total_rsource_thermal = 1e-07
"""

CELLS = """.subckt detector VDD VSS SRC VG DET_OUT VREF VBNC IBD IBDC
X85 SRC VG n1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
X9 DET_OUT vbncf n1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
X1 DET_OUT net_a VSS sky130_fd_pr__res_high_po_0p35 l=92.11
X3 net_a VSS VSS sky130_fd_pr__res_high_po_0p35 l=92.11
X7 DET_OUT IBDC n2 VDD sky130_fd_pr__pfet_01v8 w=1 l=10
.ends
"""


def test_devices_without_their_generators():
    total, devices = device_totals(read_entries(SUMMARY))
    assert total == 5e-06
    assert sorted(devices) == sorted([
        "m.xdut.xdet.x85.msky130_fd_pr__nfet_01v8_lvt", "r.xdut.xdet.x1.x0.rbody",
        "r.xdut.xdet.x3.x0.rbody", "m.xdut.xdet.x9.msky130_fd_pr__nfet_01v8_lvt",
        "m.xdut.xdet.x7.msky130_fd_pr__pfet_01v8", "m.xdut.xbias.xmno1.msky130_fd_pr__nfet_01v8",
        "rsource"])


def test_blocks_by_path_and_connectivity():
    _, power = block_noise(read_entries(SUMMARY), CELLS)
    assert power["pair"] == pytest.approx(10e-12)
    assert power["rd"] == pytest.approx(2e-12)
    assert power["load"] == pytest.approx(4e-12)
    assert power["bias"] == pytest.approx(4e-12)
    assert power["match"] == pytest.approx(1e-14)


def test_unknown_device_fails():
    with pytest.raises(NoiseError):
        block_noise(read_entries(SUMMARY + "onoise_total.m.xdut.xdet.x99.msky130_fd_pr__nfet_01v8 = 1e-06\n"),
                    CELLS)


def test_garbled_summary_fails():
    with pytest.raises(NoiseError):
        read_entries(SUMMARY + "onoise_total.m.xdut.xbq = \n")
