import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench" / "lib"))
import halfspeed  # noqa: E402
import lane  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 250e-12


def linear_table(offset=10e-12):
    """DE firing times advancing one 128th of the 4 GHz period a code, DO half a period later."""
    codes = np.arange(128)
    de = (offset + codes * PERIOD / 128) % PERIOD
    return de, (de + PERIOD / 2) % PERIOD


def write_folder(folder, table_text=None, figures_text=None, pulse=None):
    folder.mkdir(parents=True, exist_ok=True)
    de, do = linear_table()
    if table_text is None:
        lines = ["# code t_de t_do t_ee t_eo"]
        lines += [f"{code} {de[code]:.6e} {do[code]:.6e} {de[code]:.6e} {do[code]:.6e}" for code in range(128)]
        table_text = "\n".join(lines) + "\n"
    (folder / "pi_table_half.txt").write_text(table_text)
    (folder / "figures.txt").write_text(figures_text or "# run\nfe_tau_s = 5e-12\nfe_step_delay_s = 20e-12\n")
    if pulse is None:
        pulse = np.exp(-0.5 * ((np.arange(2500) * 1e-12 - 100e-12) / 40e-12) ** 2)
    (folder / "pulse_8g.txt").write_text("# pulse\n" + "".join(f"{value:.6e}\n" for value in pulse))


def test_centred_code_known_answer():
    de, do = linear_table()
    # DE at code c fires at 10 ps + c * 1.953 ps; 60 ps lies at code 25.6
    code, error = halfspeed.centred_code(de, do, 60e-12)
    assert code == 26
    assert error == pytest.approx(abs(10e-12 + 26 * PERIOD / 128 - 60e-12), abs=1e-15)


def test_centred_code_takes_either_data_sampler():
    de, do = linear_table()
    # a target one UI later is the same bit phase for the other sampler
    assert halfspeed.centred_code(de, do, 60e-12)[0] == halfspeed.centred_code(de, do, 60e-12 + 125e-12)[0]


def test_centred_code_wraps_round_the_unit_interval():
    de, do = linear_table(offset=120e-12)
    code, error = halfspeed.centred_code(de, do, 1e-12)
    # 120 ps + c * 1.953 ps reaches 126 ps (1 ps after one UI) at code 3.07
    assert code == 3
    assert error < 1e-12


def test_sampler_peak_adds_delay_and_pole_lag():
    pulse = np.exp(-0.5 * ((np.arange(2500) * 1e-12 - 100e-12) / 40e-12) ** 2)
    bare = halfspeed.sampler_peak(pulse, 0.01e-12, 0.0)
    assert bare == pytest.approx(100e-12, abs=1e-12)
    assert halfspeed.sampler_peak(pulse, 0.01e-12, 20e-12) == pytest.approx(120e-12, abs=1e-12)
    lagged = halfspeed.sampler_peak(pulse, 10e-12, 0.0)
    assert 103e-12 < lagged < 112e-12


def test_sampler_peak_rejects_a_negative_pole():
    with pytest.raises(halfspeed.HalfSpeedError):
        halfspeed.sampler_peak(np.ones(100), -1e-12, 0.0)


def test_pick_code_on_a_written_folder(tmp_path):
    write_folder(tmp_path)
    code, figures = halfspeed.pick_code(tmp_path)
    target = (lane.DATA_START + figures["sampler_peak_ps"] * 1e-12) % 125e-12
    assert figures["target_phase_ps"] == pytest.approx(target * 1e12)
    de, do = linear_table()
    assert code == halfspeed.centred_code(de, do, target)[0]
    assert figures["code_phase_error_ps"] < 1.0


def test_garbled_phase_table_fails(tmp_path):
    write_folder(tmp_path, table_text="# code t_de t_do t_ee t_eo\n0 1e-12 2e-12 3e-12\n")
    with pytest.raises(halfspeed.HalfSpeedError):
        halfspeed.pick_code(tmp_path)
    write_folder(tmp_path, table_text=(CASES / "pi_table_half_garbled.txt").read_text())
    with pytest.raises(halfspeed.HalfSpeedError):
        halfspeed.pick_code(tmp_path)


def test_missing_or_garbled_figures_fail(tmp_path):
    write_folder(tmp_path, figures_text="fe_tau_s = 5e-12\n")
    with pytest.raises(halfspeed.HalfSpeedError):
        halfspeed.pick_code(tmp_path)
    write_folder(tmp_path, figures_text="fe_tau_s = 5e-12\nfe_step_delay_s = twenty\n")
    with pytest.raises(halfspeed.HalfSpeedError):
        halfspeed.pick_code(tmp_path)
    (tmp_path / "pulse_8g.txt").unlink()
    with pytest.raises(halfspeed.HalfSpeedError):
        halfspeed.pick_code(tmp_path)


def test_half_speed_lane_deck(monkeypatch):
    for name in ("UI", "PERIOD", "BIT_RATE", "HALF", "RTL_CYCLES_NS"):
        monkeypatch.setattr(lane, name, getattr(lane, name))
    bias = {"iref": 0.398, "nbias": 0.3526, "pbias": 0.317, "xbias.src": 0.0417}
    full = lane.bench_text([0, 1, 1, 0], [(0.0, 5)], 1e-9, 2e-12, 0.7, bias)
    lane.half_speed()
    half = lane.bench_text([0, 1, 1, 0], [(0.0, 5)], 1e-9, 2e-12, 0.7, bias)
    # two CK2G cycles of nikso_des2, CK2G at 1 GHz
    assert lane.RTL_CYCLES_NS == pytest.approx(2.0)
    assert "bench_clocks period=250p" in half and "period=" not in full.split("bench_clocks")[1].split("\n")[0]
    assert "Vhalf half_src 0 0.7\n" in half and "Vhalf half_src 0 0\n" in full
    # the first data edge sits one UI after the data start: 1.5 ns + 125 ps
    assert "1617.5p 0 1632.5p 1" in half and "1555p 0 1570p 1" in full
