import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench" / "lib"))
import lane  # noqa: E402

BIAS = {"iref": 0.398, "nbias": 0.3526, "pbias": 0.317, "xbias.src": 0.0417}


def test_code_bits_known_answers():
    weight, s0, s1 = lane.code_bits(0)
    assert sum(weight) == 0 and (s0, s1) == (0, 0)
    weight, s0, s1 = lane.code_bits(5)
    assert weight[:5] == [1] * 5 and sum(weight) == 5 and (s0, s1) == (0, 0)
    weight, s0, s1 = lane.code_bits(32)
    assert sum(weight) == 32 and (s0, s1) == (1, 0)
    weight, s0, s1 = lane.code_bits(70)
    assert sum(weight) == 6 and (s0, s1) == (1, 1)
    weight, s0, s1 = lane.code_bits(127)
    assert sum(weight) == 1 and (s0, s1) == (0, 1)


def test_every_step_moves_one_cell_and_flips_quadrant_only_at_zero_weight():
    for code in range(128):
        before = lane.code_bits(code)
        after = lane.code_bits((code + 1) % 128)
        moved = sum(a != b for a, b in zip(before[0], after[0]))
        assert moved == 1
        weight = sum(after[0])
        if before[1] != after[1]:
            assert 32 - weight == 0      # pair A carries nothing when its input swaps
        if before[2] != after[2]:
            assert weight == 0           # pair B carries nothing when its input swaps


def test_code_bits_rejects_out_of_range():
    with pytest.raises(lane.LaneError):
        lane.code_bits(128)
    with pytest.raises(lane.LaneError):
        lane.code_bits(-1)


def test_device_count_follows_the_hierarchy():
    netlist = """.subckt nikso_term PADP PADN CT VSS
R1 PADP CT 50
.ends
.subckt nikso_comp A B
N1 a b c d nmos_lvt
N2 a b c d nmos_lvt
.ends
"""
    text = """.subckt top A
X1 A
+ B nikso_comp
X2 A B nikso_comp
X3 A A A A nikso_term
.ends
"""
    assert lane.count_devices(netlist + text, top="top", rx_text="") == 4


def square(time, period, delay, vdd=0.7):
    """Rail-to-rail clock rising at delay + k * period, with 5 ps edges."""
    phase = ((time - delay) / period) % 1.0
    value = np.where(phase < 0.5, vdd, 0.0)
    rise = phase > 1 - 2.5e-12 / period
    value[rise] = vdd * (phase[rise] - (1 - 2.5e-12 / period)) * period / 5e-12
    return value


def test_word_bits_reads_each_output_between_edges():
    time = np.arange(0, 3e-9, 1e-12)
    edges = np.array([0.5e-9, 1.0e-9, 1.5e-9])
    data = {"time": time}
    pattern = [[1, 0, 0, 1], [0, 1, 1, 0], [1, 1, 0, 0]]
    for bit in range(4):
        value = np.zeros_like(time)
        for word, edge in enumerate(edges):
            value[(time >= edge + 20e-12) & (time < edge + 520e-12)] = 0.7 * pattern[word][bit]
        data[f"v(de{bit})"] = value
    assert lane.word_bits(data, 0.7, edges, "de").tolist() == pattern
    with pytest.raises(lane.LaneError):
        lane.word_bits(data, 0.7, edges, "do")


def test_output_delay_is_measured_from_the_preceding_edge():
    time = np.arange(0, 3e-9, 1e-12)
    edges = np.array([0.5e-9, 1.0e-9, 1.5e-9, 2.0e-9])
    data = {"time": time}
    for stream in ("de", "do"):
        for bit in range(4):
            value = np.zeros_like(time)
            for word, edge in enumerate(edges):
                level = (word + bit) % 2
                value[time >= edge + 23e-12] = 0.7 * level
            data[f"v({stream}{bit})"] = value
    assert lane.output_delay(data, 0.7, edges) == pytest.approx(23e-12, abs=1.5e-12)
    for key in list(data):
        if key != "time":
            data[key] = np.zeros_like(time)
    with pytest.raises(lane.LaneError):
        lane.output_delay(data, 0.7, edges)


def test_clock_start_finds_the_steady_clock_and_late_clocks_fail():
    time = np.arange(0, 8e-9, 0.5e-12)
    clock = np.where(time > 0.25e-9, square(time, lane.PERIOD, 0.0), 0.0)
    ck2g = np.where(time > 0.4e-9, square(time, 4 * lane.PERIOD, 0.05e-9), 0.0)
    data = {"time": time, "v(xrx.cke)": clock, "v(ck2g)": ck2g}
    assert lane.clock_start(data, "xrx.cke", 0.7, lane.PERIOD) == pytest.approx(0.25e-9, abs=3e-12)
    started, words = lane.check_start(data, 0.7)
    assert words == pytest.approx(0.55e-9, abs=3e-12)
    late = dict(data)
    late["v(xrx.cke)"] = np.where(time > lane.RESET_RELEASE - lane.PERIOD, clock, 0.0)
    with pytest.raises(lane.LaneError):
        lane.check_start(late, 0.7)
    stepped = dict(data)
    jump = 3.6e-9
    stepped["v(ck2g)"] = np.where(time > 0.4e-9, square(np.where(time > jump, time - 30e-12, time),
                                                         4 * lane.PERIOD, 0.05e-9), 0.0)
    with pytest.raises(lane.LaneError):
        lane.check_start(stepped, 0.7)
    assert lane.check_start(stepped, 0.7, [jump - 0.2e-9])[1] == pytest.approx(words, abs=3e-12)
    with pytest.raises(lane.LaneError):
        lane.check_start(stepped, 0.7, [jump + 1.0e-9])
    stopped = dict(data)
    stopped["v(xrx.cke)"] = np.zeros_like(time)
    with pytest.raises(lane.LaneError):
        lane.clock_start(stopped, "xrx.cke", 0.7, lane.PERIOD)


def word_edges(stop, delay, phase):
    """Word clock edges that the lane reads, for a CK2G phase in UI."""
    edges = lane.DATA_START + (phase + 8 * np.arange(200)) * lane.UI
    first = lane.DATA_START + delay + lane.FIRST_WORD_UI * lane.UI
    return edges[(edges > first) & (edges + 4 * lane.PERIOD < stop)]


def test_lane_stop_gives_enough_words_at_any_word_phase():
    for delay in (0.3e-9, 0.77e-9, 1.2e-9):
        stop = lane.lane_stop(delay, lane.LANE_BITS_MIN)
        counts = [word_edges(stop, delay, phase).size for phase in np.linspace(0, 8, 33)]
        assert 8 * min(counts) >= lane.LANE_BITS_MIN
        # and no more than one spare word is simulated
        assert 8 * min(counts) <= lane.LANE_BITS_MIN + 16


def test_bench_deck_meters_the_clock_pins_and_saves_the_capture_nets():
    text = lane.bench_text(np.array([0, 1] * 8), [(0.0, 0)], 3e-9, 2e-12, 0.7, BIAS)
    for pin in lane.CLOCK_PINS:
        assert f"vi{pin} {pin}_src {pin} 0" in text
        assert f"i(vi{pin})" in text
    saved = next(line for line in text.splitlines() if line.startswith(".save"))
    for net in lane.CAPTURE_NETS:
        assert f"v({net})" in saved
    assert len(lane.CAPTURE_NETS) == 16
    assert "tran 2.000e-12 3.0000e-09 0 2.000e-12 uic" in text
    assert "\nvdd vdd 0 0.7\n" in text
    assert "\n.ic v(vdd)=0.7 v(en)=0.7 v(iref)=0.398 v(xrx.nbias)=0.3526" in text
    assert ".options method=gear klu\n" in text


def test_code_schedule_steps_late_then_early_and_wraps():
    schedule, stop = lane.code_schedule(120, 20e-9)
    assert [code for _, code in schedule] == [120, (120 + 16) % 128, 104]
    late, early = schedule[1][0], schedule[2][0]
    assert late == pytest.approx(20e-9 - lane.CODE_LEAD)
    assert early - late == pytest.approx(lane.PD_WORDS * 4 * lane.PERIOD)
    assert stop - early == pytest.approx(lane.PD_WORDS * 4 * lane.PERIOD + lane.CODE_LEAD - 2 * lane.PERIOD)
    assert [code for _, code in lane.code_schedule(3, 20e-9)[0]] == [3, 19, 115]
    with pytest.raises(Exception):
        lane.code_schedule(128, 20e-9)


def test_ck1g_words_interleave_streams_in_time_order():
    streams = {name: np.zeros((2, 4), dtype=np.int8) for name in ("de", "do", "ee", "eo")}
    streams["de"][0, 0] = 1      # first bit in time
    streams["do"][1, 3] = 1      # last bit in time
    streams["eo"][0, 0] = 1      # ahead of the first data bit
    streams["ee"][0, 1] = 1      # between DE1 and DO1, so ahead of data bit 3
    data_words, edge_words = lane.ck1g_words(streams)
    assert data_words == [(1 << 0) | (1 << 15)]
    assert edge_words == [(1 << 0) | (1 << 3)]


def test_wrong_votes_count_the_opposite_sign_in_each_phase():
    late_phase = [(5, 1), (6, 0)]
    early_phase = [(2, 4), (0, 7)]
    result = lane.wrong_votes(late_phase, early_phase)
    assert result == {"pd_wrong_votes": 3, "pd_right_votes": 22}
    swapped = lane.wrong_votes(early_phase, late_phase)
    assert swapped["pd_wrong_votes"] == 22
    with pytest.raises(lane.LaneError):
        lane.wrong_votes([(1, 0)], early_phase)


def test_read_codes_needs_every_code_as_an_integer(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("code = 37\ntrimc = -3\ntrim_de = 2\ntrim_do = -1\ntrim_ee = 0\ntrim_eo = 5\n")
    assert lane.read_codes(path) == {"code": 37, "trimc": -3, "trim_de": 2, "trim_do": -1,
                                     "trim_ee": 0, "trim_eo": 5}
    path.write_text("code = 37\ntrimc = 131\n")
    with pytest.raises(lane.LaneError):
        lane.read_codes(path)
    path.write_text("code = 37.5\ntrimc = 131\ntrim_de = 2\ntrim_do = 63\ntrim_ee = 0\ntrim_eo = 5\n")
    with pytest.raises(lane.LaneError):
        lane.read_codes(path)
    path.write_text("code 37\n")
    with pytest.raises(lane.LaneError):
        lane.read_codes(path)
    with pytest.raises(lane.LaneError):
        lane.read_codes(tmp_path / "missing.txt")


def test_controls_drive_the_trim_buses():
    text = lane.controls([(0.0, 0)], 0.7, {"trimc": -1, "trim_de": -1, "trim_do": 1})
    assert "Vtrimc0 trimc0_src 0 0.7\n" in text
    assert "Vtrimc7 trimc7_src 0 0.7\n" in text
    assert "Vtrimc1 trimc1_src 0 0\n" in text
    assert all(f"Vtrimde{bit} trimde{bit}_src 0 0.7\n" in text for bit in range(6))
    assert "Vtrimdo0 trimdo0_src 0 0.7\n" in text
    assert "Vtrimdo5 trimdo5_src 0 0\n" in text
    assert "Rtrimdo5 trimdo5_src trimdo5 1k\n" in text
    positive = lane.controls([(0.0, 0)], 0.7, {"trimc": 3})
    assert "Vtrimc7 trimc7_src 0 0\n" in positive
    assert "Vtrimc1 trimc1_src 0 0.7\n" in positive
    with pytest.raises(lane.LaneError):
        lane.controls([(0.0, 0)], 0.7, {"trim_do": 32})
    with pytest.raises(lane.LaneError):
        lane.controls([(0.0, 0)], 0.7, {"trimc": -128})


def test_controls_hold_their_level_from_the_start_and_rstb_steps_late():
    text = lane.controls([(0.0, 0)], 0.7)
    assert "Ven en_src 0 0.7\nRen en_src en 1k\n" in text
    assert f"Xrstb rstb bench_level level=0.7 delay={lane.RESET_RELEASE:.4e}\n" in text
    assert "Vhalf half_src 0 0\n" in text


def test_initial_conditions_set_vdd_with_the_bias_lines():
    line = lane.initial_conditions(0.665, BIAS)
    assert line.startswith(".ic ")
    assert "v(vdd)=0.665" in line and "v(en)=0.665" in line
    assert "v(xrx.nbias)=0.3526" in line and "v(xrx.pbias)=0.317" in line
    assert "v(iref)=0.398" in line and "v(xrx.xbias.src)=0.0417" in line
    with pytest.raises(lane.LaneError):
        lane.initial_conditions(0.7, {name: value for name, value in BIAS.items() if name != "pbias"})


def test_read_bias_takes_every_node_from_the_print_lines():
    text = ("Doing analysis at TEMP = 25.000000\nv(iref) = 3.983383e-01\n"
            "v(nbias) = 3.525746e-01\nv(pbias) = 3.170480e-01\nv(xbias.src) = 4.173766e-02\n")
    assert lane.read_bias(text) == pytest.approx({"iref": 0.3983383, "nbias": 0.3525746,
                                                  "pbias": 0.3170480, "xbias.src": 0.04173766})
    with pytest.raises(lane.LaneError):
        lane.read_bias(text.replace("v(pbias) = 3.170480e-01\n", ""))
    with pytest.raises(lane.LaneError):
        lane.read_bias(text.replace("v(nbias) = 3.525746e-01", "v(nbias) = nan"))
    with pytest.raises(lane.LaneError):
        lane.read_bias("")


def test_bias_deck_prints_every_node_at_the_corner_supply():
    text = lane.bias_text(0.735)
    assert "vdd vdd 0 0.735\n" in text and "ven en 0 0.735\n" in text
    assert "bench_iref initial=20u" in text
    printed = next(line for line in text.splitlines() if line.startswith("print"))
    assert all(f"v({node})" in printed for node in lane.BIAS_NODES)
