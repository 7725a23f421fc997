import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench" / "lib"))
import deck  # noqa: E402
import junction  # noqa: E402

BARE = "NM1 OUTN INP TAIL VSS nmos_lvt l=21n nfin=12 $ pair"


def test_every_transistor_of_the_cells_carries_its_junction():
    for path in sorted((ROOT / "spice").glob("*.sp")):
        text = path.read_text()
        lines = junction.device_lines(text)
        assert len(lines) == len(re.findall(r"[np]mos_lvt", text)), path.name
        junction.check_text(text)


def test_refit_writes_the_four_terms_for_the_fins_and_keeps_the_comment():
    line = junction.refit(BARE)
    assert line == ("NM1 OUTN INP TAIL VSS nmos_lvt l=21n nfin=12 asej={12*fin_area} adej={12*fin_area} "
                    "psej={12*fin_perim} pdej={12*fin_perim} $ pair")
    junction.check(line)


def test_refit_replaces_terms_left_from_another_fin_count():
    stale = junction.refit(BARE).replace("nfin=12", "nfin=24")
    with pytest.raises(junction.JunctionError, match="not 24 times"):
        junction.check(stale)
    fixed = junction.refit(stale)
    junction.check(fixed)
    assert fixed.count("{24*fin_area}") == 2 and "{12*" not in fixed


def test_a_parameter_fin_count_carries_over():
    line = junction.refit("NLP VDD CK VDD VDD pmos_lvt l=21n nfin={pfins}")
    assert "psej={pfins*fin_perim}" in line
    junction.check(line)


@pytest.mark.parametrize("broken", [
    BARE,
    junction.refit(BARE).replace(" pdej={12*fin_perim}", ""),
    junction.refit(BARE).replace("psej={12*fin_perim}", "psej={12*fin_area}"),
    junction.refit(BARE).replace("adej={12*fin_area}", "adej={6*fin_area}"),
    junction.refit(BARE).replace("adej={12*fin_area}", "adej=1e-15"),
    junction.refit(BARE).replace(" $ pair", " asej=2e-16 $ pair"),
])
def test_a_missing_or_wrong_term_fails(broken):
    with pytest.raises(junction.JunctionError):
        junction.check(broken)


def test_a_device_without_fins_fails():
    with pytest.raises(junction.JunctionError, match="without nfin"):
        junction.refit("NM1 A B C D nmos_lvt l=21n")


def test_continued_lines_are_joined_before_the_check():
    text = ".subckt a X Y\nNM1 X Y VSS VSS nmos_lvt l=21n\n+ nfin=4\n.ends a\n"
    with pytest.raises(junction.JunctionError, match="without asej"):
        junction.check_text(text)


def test_a_composed_deck_includes_the_diffusion_and_refuses_a_bare_device():
    text = deck.compose("title\nV1 a 0 1\n.end\n", "* header\n", junction.refit(BARE))
    assert f".include {junction.DIFFUSION}" in text.splitlines()
    with pytest.raises(deck.DeckError, match="without asej"):
        deck.compose("title\n" + BARE + "\n.end\n", "* header\n", "")


def test_the_per_fin_estimate_follows_the_design_rules():
    gate_pitch, gate_length, tfin = 54e-9, 20e-9, 6.5e-9
    between = gate_pitch - gate_length
    values = dict(re.findall(r"(\w+)=([-+0-9.e]+)", junction.params_line()))
    assert float(values["fin_area"]) == pytest.approx(between * tfin / 2)
    assert float(values["fin_perim"]) == pytest.approx((between + tfin) * 2 / 2)


def test_a_fin_drain_carries_its_overlap_and_the_junction_sidewall(tmp_path):
    text = deck.compose((ROOT / "bench" / "decks" / "drain_cap.sp").read_text(), deck.header("tt"), "")
    path = tmp_path / "drain_cap.sp"
    path.write_text(text)
    figures, _ = deck.run(path, tmp_path)
    overlap_af = 11.5
    junction_af = 40.5e-9 * 5e-10 * 1e18
    for kind in "np":
        measured = figures[f"drain_cap_af_per_fin_{kind}"]
        assert overlap_af + 0.8 * junction_af < measured < overlap_af + junction_af
