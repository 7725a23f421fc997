import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "bench" / "lib"))
import offset  # noqa: E402

CELL = """.subckt nikso_comp INP INN OUTP OUTN HYST0 HYST1 TRIMC0 TRIMC1 TRIMC2 TRIMC3 TRIMC4
+ TRIMC5 TRIMC6 TRIMC7 NBIAS VDD VSS
NM1 OUTN INP TAIL VSS nmos_lvt l=21n nfin=400 $ pair
NP1 OUTN OUTN VDD VDD pmos_lvt l=21n nfin=1
CW_TAIL TAIL VSS {0.15f*wire_scale}
.ends nikso_comp
.subckt other A B
NX1 A B 0 0 nmos_lvt l=21n nfin=4
.ends other
"""


def test_ports_and_devices():
    assert offset.comparator_trim_pins(CELL)
    assert offset.subckt_devices(CELL, "nikso_comp") == [("nm1", 400), ("np1", 1)]
    untrimmed = CELL.replace("TRIMC0 TRIMC1 TRIMC2 TRIMC3 TRIMC4\n+ TRIMC5 TRIMC6 TRIMC7 ", "")
    assert not offset.comparator_trim_pins(untrimmed)


def test_partial_trim_port_list_fails():
    with pytest.raises(offset.OffsetError):
        offset.comparator_trim_pins(CELL.replace("TRIMC7 ", ""))
    with pytest.raises(offset.OffsetError):
        offset.subckt_devices(CELL, "nikso_gain")


def test_mismatch_sigma_scales_with_fins():
    devices = [("n.a", 4), ("n.b", 1), ("n.c", 400)]
    shifts = offset.mismatch(devices, 7)
    draws = np.random.default_rng(7).standard_normal(3)
    assert shifts[0] == pytest.approx(8e-3 * draws[0])
    assert shifts[1] == pytest.approx(16e-3 * draws[1])
    assert shifts[2] == pytest.approx(0.8e-3 * draws[2])
    assert offset.mismatch(devices, 7) == shifts
    assert offset.mismatch(devices, 8) != shifts


def test_firing_order_and_clock_pins():
    start = offset.CLOCK_START + offset.EDGE / 2
    assert offset.firing(0) == ("de", pytest.approx(start))
    assert offset.firing(1) == ("ee", pytest.approx(start + offset.PERIOD / 4))
    assert offset.firing(2) == ("do", pytest.approx(start + offset.PERIOD / 2))
    assert offset.firing(7) == ("eo", pytest.approx(start + 1.75 * offset.PERIOD))
    assert offset.CLOCK_PIN == {"de": "ckdb", "ee": "ckeb", "do": "ckd", "eo": "cke"}
    assert offset.first_firing(start + 1e-15) == 1
    assert offset.first_firing(start) == 0


def test_step_firings_take_each_sampler_once_after_settling():
    moment = 1e-9
    firings, end = offset.step_firings(moment, offset.SETTLE_STEP, 4)
    assert sorted(name for name, _ in firings) == sorted(offset.SAMPLERS)
    assert firings[0][1] >= moment + offset.SETTLE_STEP
    assert end == pytest.approx(firings[-1][1] + offset.READ_DELAY + 1e-12)
    assert offset.after_steps(moment, 2, offset.SETTLE_STEP) == offset.step_firings(end, offset.SETTLE_STEP, 4)[1]


def rows(residuals, centres=(0.0, 0.0)):
    table = []
    for seed, (values, centre) in enumerate(zip(residuals, centres)):
        row = {"seed": seed, "offset_pad_mv": 1.0 + seed, "comparator_direction": -1,
               **{f"ramp_gap_{name}_mv": 2.0 for name in offset.SAMPLERS}, "comparator_range_mv": 20.0 - seed,
               "gain": 15.0 + seed, "window_mv": 14.0 + seed, "centre_mv": centre,
               "idle_margin_mv": 7.0 - seed}
        row.update({f"residual_{name}_mv": value for name, value in zip(offset.SAMPLERS, values)})
        row.update({f"trim_{name}": 0 for name in offset.SAMPLERS})
        row.update({f"check_{name}": "0/1" for name in offset.SAMPLERS})
        if seed == 0:
            row.update({f"trip_{name}_code-32_mv": 96.0 for name in offset.SAMPLERS})
            row.update({f"trip_{name}_code31_mv": -93.0 for name in offset.SAMPLERS})
        table.append(row)
    return table


def test_summary_picks_data_and_edge_worst_in_both_orders():
    first = (1.0, -9.0, -4.0, 2.0)        # de, ee, do, eo
    second = (2.5, 3.0, 1.0, -6.0)
    for order in ((first, second), (second, first)):
        figures = offset.summary(rows(order), trimmed=True)
        assert figures["residual_mv"] == pytest.approx(4.0)
        assert figures["edge_residual_mv"] == pytest.approx(9.0)
        assert figures["idle_margin_mv"] == pytest.approx(6.0)
        assert figures["comparator_trim_range_mv"] == pytest.approx(19.0)
        assert figures["comparator_offset_worst_mv"] == pytest.approx(2.0)
    figures = offset.summary(rows((first, second), centres=(0.3, -0.8)), trimmed=False)
    assert figures["window_centre_worst_mv"] == pytest.approx(0.8)
    assert figures["comparator_trim_range_mv"] == 0.0
    assert (figures["window_min_mv"], figures["window_max_mv"]) == (14.0, 15.0)


def test_summary_refuses_a_missing_residual():
    table = rows(((1.0, 2.0, 3.0, 4.0),))
    table[0]["residual_do_mv"] = math.nan
    with pytest.raises(Exception):
        offset.summary(table, trimmed=True)


def test_density():
    assert offset.density({"de": 1, "ee": 0, "do": 1, "eo": 1}) == 0.75


def test_sampler_range_and_untrimmed_offsets():
    table = rows(((1.0, -2.0, 0.5, 0.0), (0.0, 1.0, -1.5, 2.0)))
    table[0]["trip_do_code-32_mv"] = 70.0                 # DO spans 163 mV, the others 189
    table[0]["trim_ee"] = -10                             # 3 mV a code: -2 - 30 = -32 mV
    table[1]["trim_do"] = 12                              # 163/63 a code: -1.5 + 31.05
    figures = offset.sampler_range(table)
    assert figures["sampler_trim_range_mv"] == pytest.approx(163.0 / 2)
    assert figures["sampler_offset_worst_mv"] == pytest.approx(32.0)
    table[1]["trim_do"] = 20                              # now seed 1 holds the worst
    assert offset.sampler_range(table)["sampler_offset_worst_mv"] == pytest.approx(-1.5 + 20 * 163 / 63)


def test_sampler_range_refuses_a_trim_that_moves_the_wrong_way():
    table = rows(((1.0, -2.0, 0.5, 0.0),))
    table[0]["trip_de_code31_mv"] = 120.0
    with pytest.raises(offset.OffsetError):
        offset.sampler_range(table)


class Window:
    """DC sweeps of a comparator with a window from lower to upper, continued point to point.

    A sweep starts from its operating point, which inside the window takes the state given,
    and then holds its state until the input leaves the window. A held sweep runs first with
    the line moved by hold and continues from there.
    """

    def __init__(self, lower, upper, start_state=False, gain=1.0):
        self.lower, self.upper, self.start_state, self.gain = lower, upper, start_state, gain
        self.sweeps = []

    def sweep(self, start, stop, step, name, hold=0.0):
        count = round((stop - start) / step)
        pad = np.array([start + index * step for index in range(count + 1)])
        self.sweeps.append((start, stop, step, hold))
        if self.lower == self.upper:
            output = self.gain * (pad - self.lower)
            if hold:
                return pad, output, output, self.gain * (pad[0] + hold - self.lower)
            return pad, output, output
        state, passes = None, []
        for moved in ([pad + hold, pad] if hold else [pad]):
            output = []
            for level in moved:
                if state is None:
                    state = level > self.upper or (level >= self.lower and self.start_state)
                elif level > self.upper:
                    state = True
                elif level < self.lower:
                    state = False
                output.append(0.3 if state else -0.3)
            passes.append(np.array(output))
        if hold:
            return pad, passes[1], passes[1], passes[0][0]
        return pad, passes[0], passes[0]


def test_grid_sweep_linear_matches_the_full_sweep():
    window = Window(3.3e-3, 3.3e-3, gain=20.0)
    pad, output = offset.Bench.grid_sweep(window, -40e-3, 40e-3, 1e-3, 8, "dc", 2)
    assert offset.trip.zero_crossing(pad, output)[0] == pytest.approx(3.3e-3)
    assert [sweep[2] for sweep in window.sweeps] == [pytest.approx(8e-3), pytest.approx(1e-3)]
    assert window.sweeps[1][:2] == (pytest.approx(0.0), pytest.approx(8e-3))
    assert window.sweeps[1][3] == pytest.approx(-40e-3)
    full = window.sweep(-40e-3, 40e-3, 1e-3, "full")
    assert offset.trip.zero_crossing(full[0], full[2]) == offset.trip.zero_crossing(pad, output)


@pytest.mark.parametrize("start_state", [False, True])
def test_grid_sweep_window_on_the_fine_grid(start_state):
    window = Window(-5.1e-3, 7.3e-3, start_state)
    rising = offset.Bench.grid_sweep(window, -16e-3, 16e-3, 0.2e-3, 10, "up", 1)
    falling = offset.Bench.grid_sweep(window, 16e-3, -16e-3, -0.2e-3, 10, "down", 1)
    upper, lower = offset.trip.window(rising[0], rising[1], falling[0], falling[1])
    assert upper == pytest.approx(7.3e-3)
    assert lower == pytest.approx(-5.1e-3)
    # each fine pass is held at its sweep's start, whatever state the window would take inside
    assert [value for sweep in window.sweeps for value in sweep[2:]] == pytest.approx(
        [2e-3, 0.0, 0.2e-3, -22e-3, -2e-3, 0.0, -0.2e-3, 20e-3])
    assert rising[0].size == 17 + 9 and np.all(np.diff(rising[0]) > 0)


def test_grid_sweep_falls_back_to_the_whole_fine_sweep():
    window = Window(-5.1e-3, 7.3e-3)
    original = window.sweep

    def unheld(start, stop, step, name, hold=0.0):
        pad, output, _ = original(start, stop, step, name)
        return (pad, output, output, 0.3) if hold else (pad, output, output)
    window.sweep = unheld
    falling = offset.Bench.grid_sweep(window, 16e-3, -16e-3, -0.2e-3, 10, "down", 1)
    assert offset.trip.jump(*falling)[0] == pytest.approx(-5.1e-3)
    assert falling[0].size == 161


def test_grid_sweep_refines_only_near_a_level():
    window = Window(-5.1e-3, 7.3e-3)
    pad, output = offset.Bench.grid_sweep(window, 64e-3, -8e-3, -0.2e-3, 10, "fold", 1, near=0.0)
    assert len(window.sweeps) == 1 and pad.size == 37
    window = Window(-0.3e-3, 12e-3)
    pad, output = offset.Bench.grid_sweep(window, 64e-3, -8e-3, -0.2e-3, 10, "fold", 1, near=0.0)
    assert len(window.sweeps) == 2 and output[np.argmin(np.abs(pad))] > 0


def test_grid_sweep_refuses_a_span_off_the_coarse_grid():
    with pytest.raises(offset.OffsetError):
        offset.Bench.grid_sweep(Window(0, 1e-3), -16e-3, 15e-3, 0.2e-3, 10, "up", 1)


def test_grid_sweep_without_a_turn_keeps_the_coarse_pass():
    window = Window(-40e-3, 40e-3)
    pad, output = offset.Bench.grid_sweep(window, -16e-3, 16e-3, 0.2e-3, 10, "up", 1)
    assert len(window.sweeps) == 1 and pad.size == 17 and not np.any(output > 0)


def test_same_solution():
    assert offset.same_solution(0.3001, 0.3)
    assert not offset.same_solution(-0.3, 0.3)
    assert not offset.same_solution(0.02, 0.3)


def test_comparator_check_after_the_sampler_trims():
    table = rows(((1.0, 2.0, 3.0, 4.0), (1.0, 2.0, 3.0, 4.0)))
    assert offset.summary(table, trimmed=True)["comparator_check_after_samplers_failures"] == 0
    table[1]["check_eo"] = "1/1"                          # 25% below the result is not under 25%
    assert offset.summary(table, trimmed=True)["comparator_check_after_samplers_failures"] == 1


# LINEAR SOLVER AND THE NOISE DECK

def test_bench_deck_takes_klu_and_the_noise_deck_sparse():
    sweeps = offset.bench_text(True, 0.7)
    noise = offset.bench_text(True, 0.7, "sparse")
    assert ".options klu" in sweeps.splitlines()
    assert "klu" not in noise.lower()
    assert sweeps.replace(".options klu\n", "") == noise
    assert sweeps.rstrip().endswith(".end") and noise.rstrip().endswith(".end")
    with pytest.raises(offset.OffsetError):
        offset.bench_text(True, 0.7, "umfpack")


class Recorder:
    def __init__(self):
        self.sent = []
        self.closed = False

    def command(self, *lines):
        self.sent.append(list(lines))
        return []

    def close(self):
        self.closed = True


def two_process_bench(monkeypatch):
    bench = offset.Bench.__new__(offset.Bench)
    bench.folder = Path("/nonexistent")
    bench.vdd, bench.trimmed, bench.running, bench.now = 0.7, True, False, 0.0
    bench.devices = [("n.xcomp.nm1", 400)]
    bench.levels, bench.dc_levels = {}, {}
    bench.spice, bench.dc = Recorder(), Recorder()
    table = np.array([[0, -1e-3, -0.2, -0.1], [1, 1e-3, 0.2, 0.1]])
    monkeypatch.setattr(offset.trip, "read_columns", lambda path, count: table)
    return bench


def test_sweeps_go_to_the_sweep_process_with_the_present_levels(monkeypatch):
    bench = two_process_bench(monkeypatch)
    bench.apply_mismatch([2e-3])
    assert bench.spice.sent == bench.dc.sent == [["alter @n.xcomp.nm1[delvtrand]=2.000000e-03"]]
    bench.hysteresis(2)
    assert ["alter vhyst1 dc=0.7", "alter @vhyst1[pwl] = [ 0 0.7 ]"] == [
        line for line in bench.spice.sent[-1] if "hyst1" in line]
    pad, comp, samp = bench.sweep(-1e-3, 1e-3, 2e-3, "s")
    assert list(pad) == [-1e-3, 1e-3] and list(comp) == [-0.2, 0.2] and list(samp) == [-0.1, 0.1]
    assert sorted(bench.dc.sent[1]) == ["alter vhyst0 dc=0.0", "alter vhyst1 dc=0.7"]
    assert bench.dc.sent[2][0].startswith("dc vu -1.000000e-03 1.000000e-03")
    assert not any(line.startswith("dc ") for lines in bench.spice.sent for line in lines)

    # only what changed since the last sweep
    bench.hysteresis(0)
    bench.sweep(-1e-3, 1e-3, 2e-3, "s")
    assert bench.dc.sent[3] == ["alter vhyst1 dc=0.0"]
    bench.sweep(-1e-3, 1e-3, 2e-3, "s")
    assert bench.dc.sent[4][0].startswith("dc vu")
    bench.close()
    assert bench.spice.closed and bench.dc.closed


def failing(recorder):
    def command(*lines):
        recorder.sent.append(list(lines))
        if lines[0].startswith("dc "):
            raise offset.session.SessionError("Timestep too small")
        return []
    return command


def test_a_sweep_that_fails_on_klu_runs_again_on_sparse(monkeypatch):
    bench = two_process_bench(monkeypatch)
    bench.dc.command = failing(bench.dc)
    pad, comp, samp, held = bench.sweep(-1e-3, 1e-3, 2e-3, "s", hold=60e-3)
    assert list(pad) == [1e-3] and held == -0.2
    assert bench.dc.sent[-1] == ["destroy all", "alter vu dc=0", "alter vhold dc=0"]
    assert bench.spice.sent[-1][0] == bench.dc.sent[-2][0]
    assert bench.spice.sent[-1][0].endswith("vhold 6.000000e-02 0 -6.000000e-02")


def test_a_sweep_that_fails_on_both_solvers_fails(monkeypatch):
    bench = two_process_bench(monkeypatch)
    bench.dc.command = failing(bench.dc)
    bench.spice.command = failing(bench.spice)
    with pytest.raises(offset.session.SessionError):
        bench.sweep(-1e-3, 1e-3, 2e-3, "s")
    assert bench.dc.sent[-1] == bench.spice.sent[-1] == ["destroy all", "alter vu dc=0", "alter vhold dc=0"]
