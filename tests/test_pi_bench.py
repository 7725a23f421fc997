import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "bench" / "lib"))
import interpolator_code  # noqa: E402
import parallel_cells  # noqa: E402
import pi  # noqa: E402

RX = (ROOT / "spice" / "nikso_rx.sp").read_text()
VDD = 0.7


# NETLIST SURGERY

def test_sweep_slice_drops_front_end_and_register():
    text, ports = pi.bench_slice(RX, False, "sweep")
    instances = [line.split()[-1] for line in text.splitlines() if line.startswith("X")]
    assert "nikso_picode" not in instances and "nikso_comp" not in instances
    assert instances.count("nikso_pi") == 2 and instances.count("nikso_sampler") == 4
    assert instances.count("nikso_deser_x4") == 1 and "nikso_deser" not in instances
    assert "nikso_div4" in instances and "nikso_retime" in instances
    assert "W31" in ports and "PIW0" not in ports and "PADP" not in ports
    assert "CW_COMPP" not in text and "CW_CKEB" in text and "CW_W0" in text


def test_sweep_slice_scales_the_word_output_wire_of_the_merged_copy():
    text, _ = pi.bench_slice(RX, False, "sweep")
    assert "CW_DE0 DE0 VSS {4*cw_slice_output*wire_scale}" in text.splitlines()
    assert "CW_DO0" not in text and "CW_CKD CKD VSS {cw_sampler_clock*wire_scale}" in text.splitlines()
    slip, _ = pi.bench_slice(RX, True, "slip")
    assert "*cw_slice_output" not in slip


def test_output_wire_scaling_leaves_other_lines_and_refuses_a_bare_value():
    assert pi.scaled_output_wire("CW_EO3 EO3 VSS {cw_slice_output*wire_scale}", 8) == \
        "CW_EO3 EO3 VSS {8*cw_slice_output*wire_scale}"
    assert pi.scaled_output_wire("CW_CKD CKD VSS {cw_sampler_clock*wire_scale}", 8).endswith(
        "{cw_sampler_clock*wire_scale}")
    assert pi.scaled_output_wire("XDESER QDE CKD CK2G DE0 nikso_deser_x4", 8).startswith("XDESER")
    with pytest.raises(pi.BenchError, match="DE2"):
        pi.scaled_output_wire("CW_DE2 DE2 VSS 0.8f", 8)


def test_sweep_slice_merges_the_deserialisers_on_the_first_ones_nets():
    text, ports = pi.bench_slice(RX, False, "sweep")
    merged = [line.split() for line in text.splitlines() if line.endswith("nikso_deser_x4")]
    assert merged == [["XDESER", "QDE", "CKD", "CK2G", "DE0", "DE1", "DE2", "DE3", "VDD", "VSS",
                       "nikso_deser_x4"]]
    assert "DO0" not in ports and "EE0" not in ports and "DE3" in ports
    assert "cde0 de0 0 4f" in pi.outputs(ports, 4) and "cck2g ck2g 0 1f" in pi.outputs(ports, 4)


def test_merged_deserialisers_need_shared_clocks():
    lines = ["XA DA CKD CK2G A0 A1 A2 A3 VDD VSS nikso_deser",
             "XB DB CKDB CK2G B0 B1 B2 B3 VDD VSS nikso_deser"]
    with pytest.raises(pi.BenchError):
        pi.merged_deserialisers(lines)
    merged, copies = pi.merged_deserialisers(lines[:1] + [lines[0].replace("XA DA", "XB DB")])
    assert copies == 2 and merged[-1].split()[-1] == "nikso_deser_x2"


def test_scaled_deserialiser_has_four_times_the_clock_fins():
    netlist = (ROOT / "spice" / "nikso_deser.sp").read_text()

    def clock_fins(text, cell):
        _, body = pi.subckt_body(text, cell)
        return sum(int(re.search(r"nfin=(\d+)", line).group(1)) for line in body
                   if line.startswith("N") and line.split()[2] == "CK")

    assert clock_fins(parallel_cells.scaled_cell(netlist, "nikso_deser", 4), "nikso_deser_x4") == \
        4 * clock_fins(netlist, "nikso_deser") == 80


NETLIST = "\n".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in (pi.DESER, pi.SAMPLER))
CELL_PORTS = {cell: pi.subckt_body(NETLIST, cell)[0][2:] for cell in (pi.DESER, pi.SAMPLER)}


def fins_on(text, cell, net, terminal=2):
    _, body = pi.subckt_body(text, cell)
    return sum(int(re.search(r"nfin=(\d+)", line).group(1)) for line in body
               if line.startswith("N") and line.split()[terminal] == net)


def test_held_deserialiser_keeps_every_clock_fin_with_40_devices():
    text, slice_ports = pi.bench_slice(RX, False, "sweep", CELL_PORTS)
    assert [line for line in text.splitlines() if line.startswith("XDESER")] == [
        "XDESER QDE CKD CK2G DE2 DE3 VDD VSS nikso_deser_x4_held"]
    assert "DE2" in slice_ports and "DE0" not in slice_ports and "DE1" not in slice_ports
    scaled = parallel_cells.scaled_cell(NETLIST, pi.DESER, 4)
    held = pi.held_cell(scaled, "nikso_deser_x4", CELL_PORTS[pi.DESER], pi.HELD_PARTNERS)
    for clock in ("CK", "CK2G"):
        assert fins_on(held, "nikso_deser_x4_held", clock) == fins_on(scaled, "nikso_deser_x4", clock)
    assert fins_on(held, "nikso_deser_x4_held", "CK") == 80
    assert sum(line.startswith("N") for line in held.splitlines()) == 40
    assert "cde3 de3 0 8f" in pi.outputs(slice_ports, 4 * pi.OUTPUTS_JOINED)


def test_held_samplers_keep_the_trim_load_in_one_device():
    held = pi.held_cell(NETLIST, pi.SAMPLER, CELL_PORTS[pi.SAMPLER], pi.TRIM_PARTNERS)
    assert held.splitlines()[0] == ".subckt nikso_sampler_held INP INN CLK Q QB VDD VSS"
    assert fins_on(held, "nikso_sampler_held", "XA") == fins_on(NETLIST, pi.SAMPLER, "XA") == 64
    assert "NVA0 VSS XA VSS VDD pmos_lvt l=21n nfin=64" in held
    assert sum(line.startswith("N") for line in held.splitlines()) == 21
    for keep_register, count in ((False, 4), (True, 2)):
        text, ports = pi.bench_slice(RX, keep_register, "run", CELL_PORTS)
        assert sum(line.endswith("nikso_sampler_held") for line in text.splitlines()) == count
        assert not [port for port in ports if port.startswith("TRIM")]


def test_held_copies_need_the_cells_ports():
    with pytest.raises(pi.BenchError):
        pi.bench_slice(RX, False, "sweep", {**CELL_PORTS, pi.DESER: CELL_PORTS[pi.DESER][:-1]})
    with pytest.raises(pi.BenchError):
        pi.bench_slice(RX, True, "slip", {**CELL_PORTS, pi.SAMPLER: CELL_PORTS[pi.SAMPLER][1:]})


def test_slip_slice_keeps_the_register():
    text, ports = pi.bench_slice(RX, True, "slip")
    assert "nikso_picode" in text and "PIW0" in ports and "W0" not in ports
    assert "nikso_div4" in text and "nikso_deser" not in text and "DE0" not in ports


def test_slip_slice_leaves_out_the_data_clocks():
    text, ports = pi.bench_slice(RX, True, "slip")
    instances = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    assert "XCKE" in instances and "XPID" in instances and "XSEO" in instances
    assert not {"XCKD", "XSDE", "XSDO", "XLDD", "XLDB"} & set(instances)
    assert "CKD" not in ports and "CKDB" not in ports and "CW_CKD " not in text


def test_bench_slice_fails_when_a_clock_net_is_gone():
    with pytest.raises(pi.BenchError):
        pi.bench_slice(RX.replace("CKEB", "CKEX"), False, "sweep")


def test_seeded_slices_differ_and_keep_sigma():
    netlist = (ROOT / "spice" / "nikso_pi.sp").read_text()
    text, _ = pi.bench_slice(RX, False, "sweep")
    cells, slices = pi.seeded_slices(netlist, text, 3)
    assert "nikso_pi_d" in slices and "nikso_pi_e" in slices
    shifts = {}
    for tag in "de":
        _, body = pi.subckt_body(cells, f"nikso_pi_{tag}")
        shifts[tag] = [(int(line.split("nfin=")[1].split()[0]), float(line.split("delvtrand=")[1].split()[0]))
                       for line in body if line.startswith("N")]
    assert [s for _, s in shifts["d"]] != [s for _, s in shifts["e"]]
    fours = np.array([s for fins, s in shifts["d"] + shifts["e"] if fins == 4])
    assert 5e-3 < fours.std() < 11e-3
    again, _ = pi.seeded_slices(netlist, text, 3)
    assert again == cells


def test_replace_subckt_swaps_one_definition():
    netlist = ".subckt a X\nR1 X 0 1\n.ends a\n.subckt b Y\nR2 Y 0 1\n.ends b\n"
    swapped = pi.replace_subckt(netlist, "a", ".subckt a X\nR9 X 0 9\n.ends a\n")
    assert "R9" in swapped and "R1" not in swapped and "R2" in swapped
    with pytest.raises(pi.BenchError):
        pi.replace_subckt(netlist, "c", "")


# CODE SEQUENCES

def test_sweep_visits_every_code_once_and_closes():
    schedule = pi.sweep_schedule(128)
    assert [code for _, code in schedule] == list(range(128)) + [0]
    times = [moment for moment, _ in schedule]
    assert np.allclose(np.diff(times[1:]), pi.CODE_TIME)


def test_sweep_deck_ends_just_after_the_last_window_on_klu():
    text, ports = pi.bench_slice(RX, False, "sweep")
    deck_text, schedule, stop = pi.main_deck(text, ports, VDD, 128, 2e-12, 4)
    last_window_end = schedule[-1][0] + pi.CODE_TIME
    assert last_window_end == pytest.approx(36.0e-9)
    assert stop == pytest.approx(36.02e-9)
    assert "tran 2.000e-12 3.60200e-08 uic" in deck_text
    assert deck_text.index("option klu") < deck_text.index("tran ")
    slip_text, slip_ports = pi.bench_slice(RX, True, "slip")
    slip, _ = pi.slip_deck(slip_text, slip_ports, VDD, pi.slip_codes(), 2e-12)
    assert slip.index("option klu") < slip.index("tran ")


def test_slip_codes_cross_every_boundary_both_ways_with_legal_steps():
    codes = pi.slip_codes()
    assert codes[0] == 0 and codes[-1] == 0
    pairs = set(zip(codes, codes[1:]))
    for boundary in (32, 64, 96, 0):
        below = (boundary - 1) % 128
        assert (below, boundary) in pairs and (boundary, below) in pairs
    for first, second in zip(codes, codes[1:]):
        step = (second - first + 64) % 128 - 64
        assert abs(step) <= pi.SLIP_STEP
        # a quadrant bit flips only at a zero weight of its pair
        _, s0a, s1a = interpolator_code.code_bits(first)
        _, s0b, s1b = interpolator_code.code_bits(second)
        if s0a != s0b:
            assert interpolator_code.weight(second) == 32 or interpolator_code.weight(first) == 32
        if s1a != s1b:
            assert interpolator_code.weight(second) == 0 or interpolator_code.weight(first) == 0


def test_state_file_lists_every_code_in_order():
    lines = pi.state_file([0, 31, 32]).splitlines()
    assert len(lines) == 3
    words = lines[2].split()
    assert words[0] == "2" and words[-1] == "2" and words[-2] == "->"
    bits = [int(word[0]) for word in words[1:35]]
    assert bits == interpolator_code.pins(32)
    assert lines[0].split()[-1] == "1"


# SWEEP MEASUREMENT ON SYNTHETIC CLOCKS

def square(time, fall, duty=0.5):
    """A clock of the bench period that crosses VDD/2 falling at fall(time) with a given duty.

    A cosine shape keeps the crossings exact to well under the sample spacing.
    """
    position = ((time - fall(time)) / pi.PERIOD) % 1.0
    centre = 1.0 - duty / 2
    return VDD / 2 + 0.3 * (np.cos(2 * np.pi * (position - centre)) - np.cos(np.pi * duty))


def synthetic(lag=90.0, duty=0.5, stuck=None, swap=False, gate_tau=1e-12):
    schedule = pi.sweep_schedule(128)
    starts = np.array([moment for moment, _ in schedule])
    starts[0] = -1.0
    starts[1:] += 10e-12                    # a step right at a window edge would glitch the square
    time = np.arange(0.0, pi.CODE_LEAD + 128 * pi.CODE_TIME + pi.TAIL, 0.25e-12)
    index = np.searchsorted(starts, time, side="right") - 1
    code = np.array([c for _, c in schedule])[index].astype(float)
    if stuck is not None:
        code[code == stuck] = stuck - 1

    def fall(offset):
        return lambda t: pi.CLOCK_EDGE / 2 + (offset / 360 + code[:t.size] / 128) * pi.PERIOD

    data = {"time": time,
            "v(ckdb)": square(time, fall(40.0), duty),
            "v(ckeb)": square(time, fall(40.0 + lag), duty),
            "v(ckd)": square(time, fall(220.0), duty),
            "v(cke)": square(time, fall(220.0 + lag), duty)}
    if swap:
        data["v(cke)"], data["v(ckeb)"] = data["v(ckeb)"], data["v(cke)"]
    bits = np.array([interpolator_code.pins(int(c))[32:] for c in code]) * VDD
    for bit in (0, 1):
        pin = bits[:, bit]
        data[f"v(s{bit})"] = pin
        gate = np.empty_like(pin)
        gate[0] = VDD - pin[0]
        step = time[1] - time[0]
        for k in range(1, pin.size):
            gate[k] = gate[k - 1] + (VDD - pin[k] - gate[k - 1]) * (1 - np.exp(-step / gate_tau))
        for net in pi.QUADRANT_GATES[bit::2]:
            data[f"v({net})"] = gate
    for net in ("pidp", "piep"):
        data[f"v({net})"] = 0.6 + 0.1 * np.sin(2 * np.pi * time / pi.PERIOD)
    for net in ("pidn", "pien"):
        data[f"v({net})"] = 0.6 - 0.1 * np.sin(2 * np.pi * time / pi.PERIOD)
    return data, schedule


def test_ideal_clocks_measure_clean():
    data, schedule = synthetic()
    figures, _ = pi.sweep_figures(data, schedule, VDD)
    assert figures["nonmonotonic_steps"] == 0
    assert figures["codes_measured"] == 128
    assert figures["inl_deg"] < 0.05
    assert abs(figures["dnl_worst_lsb"]) < 0.05
    assert figures["quadrature_error_deg"] < 0.1
    assert figures["duty_worst_pct"] < 0.2
    assert figures["swing_min_vppd"] == pytest.approx(0.4, rel=0.01)
    assert figures["quadrant_settle_ps"] < 5.0


def test_quadrature_duty_and_a_stuck_code_show():
    data, schedule = synthetic(lag=84.0, duty=0.53, stuck=70)
    figures, _ = pi.sweep_figures(data, schedule, VDD)
    assert figures["quadrature_error_deg"] == pytest.approx(6.0, abs=0.1)
    assert figures["duty_worst_pct"] == pytest.approx(3.0, abs=0.2)
    assert figures["duty_ckd_pct"] == pytest.approx(53.0, abs=0.2)
    assert figures["nonmonotonic_steps"] == 1
    assert figures["dnl_worst_lsb"] == pytest.approx(-1.0, abs=0.05) or \
        figures["dnl_worst_lsb"] == pytest.approx(1.0, abs=0.05)


def test_slow_quadrant_gate_shows_its_settling():
    data, schedule = synthetic(gate_tau=300e-12)
    figures, _ = pi.sweep_figures(data, schedule, VDD)
    assert figures["quadrant_settle_ps"] == pytest.approx(300 * np.log(10), rel=0.02)


def test_swapped_edge_clock_fails_quadrature():
    data, schedule = synthetic(swap=True)
    figures, _ = pi.sweep_figures(data, schedule, VDD)
    assert figures["quadrature_error_deg"] > 170.0


def test_missing_clock_fails():
    data, schedule = synthetic()
    del data["v(cke)"]
    with pytest.raises(pi.BenchError):
        pi.sweep_figures(data, schedule, VDD)


def test_slip_run_left_out_only_where_no_row_judges_it(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_WIRE_SCALE", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_WIRE_SCALE", "2")
    assert pi.slip_judged("tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert not pi.slip_judged("tt")
    assert not pi.slip_judged("ss_hot")
    assert pi.slip_judged("ff_hot_low_rc_high")
    monkeypatch.setenv("SIGNOFF_WIRE_SCALE", "1")
    assert pi.slip_judged("tt")
