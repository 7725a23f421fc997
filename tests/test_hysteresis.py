import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import hysteresis  # noqa: E402
import junction  # noqa: E402
import deck  # noqa: E402
import mismatch_cells  # noqa: E402


def test_trim_levels_are_sign_and_magnitude():
    assert hysteresis.trim_levels(0, 0.7) == [0.0] * 8
    assert hysteresis.trim_levels(5, 1.0) == [1, 0, 1, 0, 0, 0, 0, 0]
    assert hysteresis.trim_levels(-5, 1.0) == [1, 0, 1, 0, 0, 0, 0, 1]
    assert hysteresis.trim_levels(127, 1.0) == [1] * 7 + [0]
    assert hysteresis.trim_levels(-64, 1.0) == [0] * 6 + [1, 1]
    with pytest.raises(hysteresis.BenchError):
        hysteresis.trim_levels(128, 0.7)
    with pytest.raises(hysteresis.BenchError):
        hysteresis.trim_levels(-128, 0.7)


def test_hysteresis_code_bits():
    assert hysteresis.hyst_levels(0, 0.7) == (0, 0)
    assert hysteresis.hyst_levels(1, 0.7) == (0.7, 0)
    assert hysteresis.hyst_levels(2, 0.7) == (0, 0.7)
    assert hysteresis.hyst_levels(3, 0.7) == (0.7, 0.7)


def test_noise_between_samples_has_the_asked_rms():
    samples = hysteresis.noise_pwl(20001, 1e-3, 5)
    assert np.array_equal(samples, hysteresis.noise_pwl(20001, 1e-3, 5))
    fine = np.linspace(0, samples.size - 1, 10 * samples.size)
    joined = np.interp(fine, np.arange(samples.size), samples)
    assert np.sqrt(np.mean(joined ** 2)) == pytest.approx(1e-3, rel=0.03)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(hysteresis.BenchError):
        hysteresis.bench(tmp_path, "* tt\n", ".subckt nikso_term A B C D\n.ends nikso_term\n", 0.7, [])


def test_held_samplers_are_one_scaled_copy():
    text = hysteresis.front_end("n", "nikso_comp", "nikso_gain", "nikso_bias")
    samplers = [line.split()[-1] for line in text.splitlines() if line.startswith("xs")]
    assert samplers == ["nikso_sampler_held_x4"]
    assert "ckhold" in text and "nikso_sampler\n" not in text
    idle = hysteresis.idle_deck(0.7, 1e-9)
    clocked = [line.split()[3] for line in idle.splitlines() if line.startswith("xs")]
    assert clocked == ["ckdb", "ckd", "ckhold"]
    assert "nikso_sampler_held_x2" in idle and "cqde qde 0 1f" in idle and "cqheld" not in idle


def test_reduced_cells_of_the_kit_netlist():
    netlist = deck.netlist(deck.cell_files(["nikso_sampler", "nikso_comp"]))
    text = hysteresis.reduced_cells(netlist)
    cells = mismatch_cells.subcircuits(text)
    assert sorted(cells) == ["nikso_comp_trim0", "nikso_comp_trimp64", "nikso_sampler_held_x2",
                             "nikso_sampler_held_x4", "nikso_sampler_trim0"]
    code64 = [line for line in cells["nikso_comp_trimp64"].splitlines() if line.startswith("NT")]
    assert code64[:4] == [junction.refit("NT0A U0A NBIAS VSS VSS nmos_lvt l=21n nfin=126"),
                          junction.refit("NT0B U0B NBIAS U0A VSS nmos_lvt l=21n nfin=63"),
                          junction.refit("NT0C U0C NBIAS U0B VSS nmos_lvt l=21n nfin=63"),
                          junction.refit("NT0S TRIM TRIMC0 U0C VSS nmos_lvt l=21n nfin=63")]
    assert code64[7] == junction.refit("NT6S TRIM TRIMC6 U6C VSS nmos_lvt l=21n nfin=64")
    assert [line.split()[0] for line in code64[8:]] == ["NT7P", "NT7N"]
    varactors = [line for line in cells["nikso_sampler_trim0"].splitlines() if line.startswith("NV")]
    assert varactors == [junction.refit("NVA0 VSS XA VSS VDD pmos_lvt l=21n nfin=64"), junction.refit("NVB5 VSS XB VSS VDD pmos_lvt l=21n nfin=64")]
    held = [line.split()[0] for line in cells["nikso_sampler_held_x4"].splitlines()[1:-1]]
    assert held == ["NTAIL", "NINP", "NINN", "NRXA", "NRXB", "CW_TAIL", "CW_XA", "CW_XB"]
    assert junction.refit("NINP XA INP TAIL VDD pmos_lvt l=21n nfin=48") in cells["nikso_sampler_held_x4"]
    comparator = cells["nikso_comp_trim0"]
    stacks = [line for line in comparator.splitlines() if line.startswith("NT")]
    assert stacks[:4] == [junction.refit("NT0A U0A NBIAS VSS VSS nmos_lvt l=21n nfin=254"),
                          junction.refit("NT0B U0B NBIAS U0A VSS nmos_lvt l=21n nfin=127"),
                          junction.refit("NT0C U0C NBIAS U0B VSS nmos_lvt l=21n nfin=127"),
                          junction.refit("NT0S TRIM TRIMC0 U0C VSS nmos_lvt l=21n nfin=127")]
    assert [line.split()[0] for line in stacks[4:]] == ["NT7P", "NT7N"]
    assert "CW_U0A U0A VSS {7*(0.15f*wire_scale)}" in comparator


def test_idle_count_runs_at_its_step_after_a_finer_start():
    idle = hysteresis.idle_deck(0.7, 3e-9)
    assert f"tran {hysteresis.IDLE_PRINT} 3.0000e-09 0 {hysteresis.IDLE_STEP} uic" in idle
    guide = next(line for line in idle.splitlines() if line.startswith("vguide"))
    corners = guide[guide.index("(") + 1:-1].split()[::2]
    assert corners[:3] == ["0p", "3p", "6p"]
    assert 0 <= float(corners[-1][:-1]) * 1e-12 - hysteresis.IDLE_START < hysteresis.IDLE_START_STEP
    assert "nikso_comp_trim0" in idle
    clocked = [line.split() for line in idle.splitlines() if line.startswith(("xsde", "xsdo"))]
    assert [words[-1] for words in clocked] == ["nikso_sampler_trim0"] * 2
    # the merged varactors hold only where the trim bits and VSS are the same node
    assert all(words[6:12] == ["0"] * 6 and words[13] == "0" for words in clocked)


def test_sweeps_run_both_ways_about_their_common_mode():
    text = hysteresis.sweep("w", "s3", 5e-5, 0.40)
    analyses = [line for line in text.splitlines() if line.startswith("dc ")]
    assert analyses == ["dc vsp 0.365 0.435 5e-05", "dc vsp 0.435 0.365 -5e-05"]
    assert "wrdata w_up.txt pads3 outs3" in text
    assert "wrdata w_down.txt pads3 outs3" in text
    assert "let outs3 = v(sampps3) - v(sampns3)" in text


def test_the_line_is_balanced_about_the_common_mode_source():
    lines = hysteresis.sweep_sources().splitlines()
    assert lines == ["vcm cm 0 0.45", "vsp sp 0 dc 0.45", "bsn sn 0 v = 2 * v(cm) - v(sp)"]


def test_window_deck_reads_every_code_at_common_mode_and_the_end_codes_at_each_end():
    assert hysteresis.window_runs() == [(0.45, (0, 1, 2, 3)), (0.40, (0, 2)), (0.50, (0, 2))]
    assert [hysteresis.cm_suffix(cm) for cm in (0.45, 0.40, 0.50)] == ["", "_cm040", "_cm050"]
    assert [hysteresis.cm_suffix(cm) for cm in (0.35, 0.375, 0.525)] == ["_cm035", "_cm0375", "_cm0525"]
    scan = hysteresis.window_runs(scan=True)
    assert [cm for cm, _ in scan] == [0.35, 0.375, 0.4, 0.425, 0.45, 0.475, 0.5, 0.525, 0.55]
    assert all(codes == (0, 2) for _, codes in scan)
    text = hysteresis.window_deck(0.7)
    control = text[text.index(".control"):]
    moves = [line for line in control.splitlines() if line.startswith("alter vcm")]
    assert moves == ["alter vcm dc = 0.45", "alter vcm dc = 0.4", "alter vcm dc = 0.5"]
    files = [line.split()[1] for line in control.splitlines() if line.startswith("wrdata")]
    assert files[:2] == ["window_code0_coarse_up.txt", "window_code0_coarse_down.txt"]
    assert files[8:] == ["window_code0_cm040_coarse_up.txt", "window_code0_cm040_coarse_down.txt",
                         "window_code2_cm040_coarse_up.txt", "window_code2_cm040_coarse_down.txt",
                         "window_code0_cm050_coarse_up.txt", "window_code0_cm050_coarse_down.txt",
                         "window_code2_cm050_coarse_up.txt", "window_code2_cm050_coarse_down.txt"]
    # the code-2 sweeps at 0.40 V run with the hysteresis bits of code 2, over the whole span
    at_low = control[control.index("alter vcm dc = 0.4\n"):control.index("window_code2_cm040_coarse_up")]
    assert at_low.rstrip().splitlines()[-6:-4] == ["alter vh0 dc = 0.0", "alter vh1 dc = 0.7"]
    assert "dc vsp 0.365 0.435 0.0005" in at_low and "tran" not in text


def test_fine_sweeps_cover_only_their_limits():
    limits = {(cm, code): (cm - 0.01, cm + 0.004) for cm, codes in hysteresis.window_runs() for code in codes}
    limits[(0.40, 2)] = (0.3912345678, 0.4087654321)
    text = hysteresis.window_deck(0.7, limits=limits)
    control = text[text.index(".control"):]
    files = [line.split()[1] for line in control.splitlines() if line.startswith("wrdata")]
    assert files[10:12] == ["window_code2_cm040_up.txt", "window_code2_cm040_down.txt"]
    at_low = control[control.index("alter vcm dc = 0.4\n"):control.index("window_code2_cm040_down")]
    assert "dc vsp 0.39123457 0.40876543 5e-05" in at_low and "dc vsp 0.40876543 0.39123457 -5e-05" in at_low
    assert "dc vsp 0.39 0.404 5e-05" in at_low


def test_a_moved_grid_moves_every_sweep_by_part_of_its_step():
    coarse = hysteresis.window_deck(0.7, shift=0.5)
    assert "dc vsp 0.41525 0.48525 0.0005" in coarse and "dc vsp 0.48525 0.41525 -0.0005" in coarse
    limits = {(cm, code): (cm - 0.01, cm + 0.004) for cm, codes in hysteresis.window_runs() for code in codes}
    fine = hysteresis.window_deck(0.7, limits=limits, shift=0.5)
    assert "dc vsp 0.440025 0.454025 5e-05" in fine
    trim = hysteresis.trim_window_deck(0.7, 64, shift=0.25)
    assert "dc vsp 0.4150125 0.4850125 5e-05" in trim


def test_a_deck_that_stops_runs_again_on_each_moved_grid(tmp_path, monkeypatch):
    tried = []

    def stops_once(name, text, folder, header_text, netlist_text):
        tried.append(text)
        if len(tried) == 1:
            raise hysteresis.BenchError("Timestep too small")
        return {"_cpu_seconds": 1.0}

    monkeypatch.setattr(hysteresis, "run", stops_once)
    _, stopped = hysteresis.run_window("w", lambda shift: f"grid {shift}", tmp_path, "", "")
    assert tried == ["grid 0.0", "grid 0.5"] and stopped == 1

    def always_stops(name, text, folder, header_text, netlist_text):
        tried.append(text)
        raise hysteresis.BenchError("Timestep too small")

    tried.clear()
    monkeypatch.setattr(hysteresis, "run", always_stops)
    with pytest.raises(hysteresis.BenchError):
        hysteresis.run_window("w", lambda shift: f"grid {shift}", tmp_path, "", "")
    assert tried == ["grid 0.0", "grid 0.5", "grid 0.25"]


def coarse_sweep(path, rise, fall, tag="n"):
    """A made-up coarse sweep whose output crosses zero at the given source levels."""
    level = np.linspace(0.45 - 0.035, 0.45 + 0.035, 141)
    for direction, drive, trip in (("up", level, rise), ("down", level[::-1], fall)):
        columns = [drive, 0.92 * (drive - 0.45), np.clip(50 * (drive - trip), -0.3, 0.3)]
        rows = "\n".join(" ".join(f"{value:.9g}" for value in row) for row in np.array(columns).T)
        (path.parent / f"{path.name}_coarse_{direction}.txt").write_text(
            f"v-sweep pad{tag} out{tag}\n" + rows + "\n")


def test_fine_limits_span_the_coarse_window(tmp_path, monkeypatch):
    monkeypatch.setattr(hysteresis, "window_runs", lambda scan=False: [(0.45, (2,))])
    coarse_sweep(tmp_path / "window_code2", 0.4571, 0.4431)
    assert hysteresis.fine_limits(tmp_path)[(0.45, 2)] == pytest.approx((0.4421, 0.4581))
    coarse_sweep(tmp_path / "window_s4_code2", 0.4602, 0.4455, "s4")
    assert hysteresis.fine_limits(tmp_path, 4)[(0.45, 2)] == pytest.approx((0.4445, 0.4612))
    # held within the span
    coarse_sweep(tmp_path / "window_code2", 0.4845, 0.4152)
    assert hysteresis.fine_limits(tmp_path)[(0.45, 2)] == pytest.approx((0.415, 0.485))
    # a seed's sweep read as the nominal one's, or a sweep missing, fails
    with pytest.raises(hysteresis.BenchError):
        hysteresis.fine_limits(tmp_path, 5)
    coarse_sweep(tmp_path / "window_code2", 0.4845, 0.4152, "s4")
    with pytest.raises(hysteresis.BenchError):
        hysteresis.fine_limits(tmp_path)
    (tmp_path / "window_s4_code2_coarse_down.txt").unlink()
    with pytest.raises(hysteresis.BenchError):
        hysteresis.fine_limits(tmp_path, 4)


def test_each_front_end_has_a_window_deck_of_its_own():
    nominal = hysteresis.window_deck(0.7)
    seeded = hysteresis.window_deck(0.7, "* seed cells\n", 3)
    assert [line.split()[0] for line in nominal.splitlines() if line.startswith("xcomp")] == ["xcompn"]
    assert [line.split()[0] for line in seeded.splitlines() if line.startswith("xcomp")] == ["xcomps3"]
    assert "wrdata window_s3_code2_coarse_up.txt pads3 outs3" in seeded
    assert "* seed cells" in seeded and "xsheld" not in seeded


def write_sweep(path, rise, fall, tags=("n",), scale=0.92):
    """A made-up up and down sweep whose output crosses zero at the given pad trips, per front end."""
    level = np.linspace(-0.035, 0.035, 141)
    for direction, drive, trip in (("up", level, rise), ("down", level[::-1], fall)):
        names = ["v-sweep"]
        columns = [0.45 + drive]
        for tag in tags:
            pad = scale * drive
            output = np.clip(50 * (pad - trip), -0.3, 0.3)
            names += [f"pad{tag}", f"out{tag}"]
            columns += [pad, output]
        rows = "\n".join(" ".join(f"{value:.9g}" for value in row) for row in np.array(columns).T)
        (path.parent / f"{path.name}_{direction}.txt").write_text(" ".join(names) + "\n" + rows + "\n")


def sweeps_of_every_run(folder, widths):
    for cm, codes in hysteresis.window_runs():
        for code in codes:
            rise, fall = widths[(cm, code)]
            write_sweep(folder / hysteresis.window_prefix(code, cm), rise, fall)


def known_windows():
    widths = {(cm, code): (0.0, 0.0) for cm, codes in hysteresis.window_runs() for code in codes}
    widths[(0.45, 2)] = (7.7e-3, -7.7e-3)
    widths[(0.40, 2)] = (5.0e-3, -0.5e-3)
    widths[(0.50, 2)] = (4.0e-3, -9.0e-3)
    widths[(0.40, 0)] = (1.2e-3, 0.3e-3)
    return widths


def test_window_figures_of_known_sweeps(tmp_path):
    sweeps_of_every_run(tmp_path, known_windows())
    figures = hysteresis.window_figures(tmp_path, [])
    assert figures["width_mv"] == pytest.approx(15.4)
    assert figures["width_cm040_mv"] == pytest.approx(5.5)
    assert figures["width_cm050_mv"] == pytest.approx(13.0)
    assert figures["trip_up_code2_cm040_mv"] == pytest.approx(5.0)
    assert figures["trip_down_code2_cm050_mv"] == pytest.approx(-9.0)
    assert figures["width_code0_cm040_mv"] == pytest.approx(0.9)
    assert figures["width_code0_cm050_mv"] == 0.0
    assert figures["width_code1_mv"] == 0.0
    assert "width_code1_cm040_mv" not in figures and "width_code3_cm050_mv" not in figures


def test_window_figures_keep_each_common_mode_apart(tmp_path):
    widths = known_windows()
    widths[(0.40, 2)], widths[(0.50, 2)] = widths[(0.50, 2)], widths[(0.40, 2)]
    sweeps_of_every_run(tmp_path, widths)
    figures = hysteresis.window_figures(tmp_path, [])
    assert figures["width_cm040_mv"] == pytest.approx(13.0)
    assert figures["width_cm050_mv"] == pytest.approx(5.5)


def test_seed_spread_from_each_seeds_own_sweeps(tmp_path):
    for first, second in (((8e-3, -6e-3), (6e-3, -6.5e-3)), ((6e-3, -6.5e-3), (8e-3, -6e-3))):
        sweeps_of_every_run(tmp_path, known_windows())
        for seed, (rise, fall) in ((1, first), (2, second)):
            for cm, codes in hysteresis.window_runs():
                for code in codes:
                    trips = (rise, fall) if (cm, code) == (0.45, 2) else (0.0, 0.0)
                    write_sweep(tmp_path / hysteresis.window_prefix(code, cm, seed), *trips, tags=(f"s{seed}",))
        figures = hysteresis.window_figures(tmp_path, [1, 2])
        assert figures["width_mv"] == pytest.approx(15.4)
        assert figures["seed_width_min_code2_mv"] == pytest.approx(12.5)
        assert figures["seed_width_max_code2_mv"] == pytest.approx(14.0)
        assert figures["seed_centre_worst_code2_mv"] == pytest.approx(1.0)
        assert figures["seeds"] == 2


def test_window_figures_fail_on_a_missing_or_garbled_sweep(tmp_path):
    sweeps_of_every_run(tmp_path, known_windows())
    (tmp_path / "window_code2_cm050_down.txt").unlink()
    with pytest.raises(hysteresis.BenchError):
        hysteresis.window_figures(tmp_path, [])
    sweeps_of_every_run(tmp_path, known_windows())
    (tmp_path / "window_code0_cm040_up.txt").write_text("v-sweep padn outn\n0.415 nan\n0.45 rubbish 0\n")
    with pytest.raises(hysteresis.BenchError):
        hysteresis.window_figures(tmp_path, [])


def test_a_sweep_that_starts_inside_the_window_fails(tmp_path):
    # an up sweep that never leaves the high state has no upward trip
    sweeps_of_every_run(tmp_path, known_windows())
    write_sweep(tmp_path / "window_code2_cm040", -0.05, -0.5e-3)
    with pytest.raises(hysteresis.BenchError):
        hysteresis.window_figures(tmp_path, [])


def test_decks_at_one_trim_code_use_a_merged_comparator():
    comparators = {}
    for name, text in (("window", hysteresis.window_deck(0.7)),
                       ("noise", hysteresis.noise_deck(0.7)),
                       ("trim", hysteresis.trim_deck(0.7)),
                       ("trim_window", hysteresis.trim_window_deck(0.7, 64))):
        comparators[name] = [line.split()[-1] for line in text.splitlines() if line.startswith("xcomp")]
    assert comparators == {"window": ["nikso_comp_trim0"], "noise": ["nikso_comp_trim0"],
                           "trim": ["nikso_comp"], "trim_window": ["nikso_comp_trimp64"]}
    seeded = hysteresis.window_deck(0.7, "", 3)
    assert "xcomps3 " in seeded and " nikso_comp_s3\n" in seeded


def test_the_stacks_that_a_trim_code_switches_off():
    assert hysteresis.off_bits(0) == list(range(7))
    assert hysteresis.off_bits(64) == [0, 1, 2, 3, 4, 5]
    assert hysteresis.off_bits(-5) == [1, 3, 4, 5, 6]
    assert hysteresis.trim_comparator(-5) == "nikso_comp_trimm5"
    assert hysteresis.trim_comparator(126) == "nikso_comp"
    assert hysteresis.trim_comparator(127) == "nikso_comp"
