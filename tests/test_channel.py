import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "bench" / "lib"))
import channel_check  # noqa: E402


def gaussian_case(delay=200e-12, f0=10e9):
    """A Gaussian low-pass with a pure delay, whose pulse response is a difference of erfs."""
    freq = np.arange(1, 4001) * 10e6
    response = np.exp(-(freq / f0) ** 2 - 2j * np.pi * freq * delay)
    times = np.arange(0, 2e-9, 0.25e-12)
    points = channel_check.pulse_points(0.4)
    start = channel_check.PULSE_START + channel_check.PULSE_EDGE / 2
    stop = start + channel_check.UI
    erf = np.vectorize(math.erf)
    exact = 0.2 * (erf(np.pi * f0 * (times - start - delay))
                   - erf(np.pi * f0 * (times - stop - delay)))
    return freq, response, points, times, exact


# MEASUREMENT KNOWN ANSWERS

def test_prediction_matches_gaussian_pulse():
    freq, response, points, times, exact = gaussian_case()
    predicted = channel_check.predict_pulse(freq, response, points, times)
    assert np.max(np.abs(predicted - exact)) < 0.005 * exact.max()
    peak = times[np.argmax(predicted)]
    assert peak == pytest.approx(channel_check.PULSE_START + channel_check.UI / 2 + 200e-12,
                                 abs=1e-12)


def test_compare_catches_factor_two_and_shift():
    _, _, _, times, exact = gaussian_case()
    assert channel_check.compare(times, exact, exact)["rms_error_pct"] == pytest.approx(0, abs=1e-9)
    assert channel_check.compare(times, 2 * exact, exact)["peak_error_pct"] == pytest.approx(100)
    assert channel_check.compare(times, 0.5 * exact, exact)["peak_error_pct"] == pytest.approx(-50)
    shifted = np.interp(times - 10e-12, times, exact)
    result = channel_check.compare(times, shifted, exact)
    assert result["peak_time_error_ps"] == pytest.approx(10, abs=0.3)
    assert result["rms_error_pct"] > 10
    assert channel_check.compare(times, -exact, exact)["peak_error_pct"] < -99


def test_cursors_of_a_known_pulse():
    times = np.arange(0, 1e-9, 0.5e-12)
    pulse = np.interp(times, [0, 200e-12, 300e-12, 500e-12, 1e-9], [0, 0.01, 0.1, 0, 0])
    cursors = channel_check.cursors(times, pulse)
    assert cursors["main"] == pytest.approx(0.1)
    assert cursors["pre"] == pytest.approx(0.01 + 0.09 * 37.5 / 100)
    assert cursors["post1"] == pytest.approx(0.1 * (1 - 62.5 / 200))
    assert cursors["post2"] == pytest.approx(0.1 * (1 - 125 / 200))


def test_loss_reads_sdd21_not_the_half_transfer():
    freq = np.array([4e9, 8e9])
    response = np.array([0.5, 0.5 * 10 ** (-7 / 20)])
    assert channel_check.loss_db(freq, response, 8e9) == pytest.approx(7)
    assert channel_check.loss_db(freq, response, 4e9) == pytest.approx(0)


def test_prediction_rejects_uneven_grid():
    freq, response, points, times, _ = gaussian_case()
    with pytest.raises(channel_check.ChannelError):
        channel_check.predict_pulse(freq[::-1], response, points, times)


# CHANNEL AT TT

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    result, _ = channel_check.run("tt", folder=tmp_path_factory.mktemp("channel_tt"))
    return result


def test_loss_at_nyquist(typical):
    assert typical["loss_8ghz_db"] == pytest.approx(7.0, abs=0.3)
    assert 3 < typical["loss_4ghz_db"] < typical["loss_8ghz_db"]


def test_pulse_agrees_with_fft(typical):
    assert abs(typical["peak_error_pct"]) < 5
    assert abs(typical["peak_time_error_ps"]) <= 1
    assert typical["rms_error_pct"] < 2


def test_pulse_is_plausible(typical):
    assert 80 < typical["pulse_peak_mv"] < 200
    assert 100 < typical["pulse_delay_ps"] < 200
    assert typical["cursor_post1_mv"] < 0.5 * typical["cursor_main_mv"]


# MISSING OR GARBLED INPUT

def test_missing_channel_fails(tmp_path):
    with pytest.raises(channel_check.ChannelError):
        channel_check.run("tt", channel=tmp_path / "absent.sp", folder=tmp_path)
    command = [sys.executable, str(ROOT / "bench" / "channel_check.py"),
               "--channel", str(tmp_path / "absent.sp"), "--out", str(tmp_path)]
    assert subprocess.run(command, capture_output=True).returncode != 0


def test_garbled_channel_fails(tmp_path):
    garbled = tmp_path / "garbled.sp"
    text = (ROOT / "bench" / "models" / "channel.sp").read_text()
    garbled.write_text(text.replace(".ends bench_channel\n", ""))
    with pytest.raises(channel_check.ChannelError):
        channel_check.run("tt", channel=garbled, folder=tmp_path / "run")


def test_channel_without_subckt_fails(tmp_path):
    empty = tmp_path / "empty.sp"
    empty.write_text("* nothing here\n")
    with pytest.raises(channel_check.ChannelError):
        channel_check.run("tt", channel=empty, folder=tmp_path / "run")
