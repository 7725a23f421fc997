import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench" / "lib"))
import stimulus  # noqa: E402


def runs(bits):
    """Run lengths of a periodic sequence, counted around the wrap."""
    start = next(k for k in range(len(bits)) if bits[k] != bits[k - 1])
    rotated = bits[start:] + bits[:start]
    counts = {}
    length = 1
    for k in range(1, len(rotated) + 1):
        if k < len(rotated) and rotated[k] == rotated[k - 1]:
            length += 1
            continue
        key = (rotated[k - 1], length)
        counts[key] = counts.get(key, 0) + 1
        length = 1
    return counts


# PRBS GENERATORS

def test_prbs7_first_bits_from_all_ones():
    assert stimulus.prbs7(16) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]


def test_prbs7_period_is_127():
    bits = stimulus.prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert all(bits[shift:shift + 127] != bits[:127] for shift in range(1, 127))
    assert sum(bits[:127]) == 64


def test_prbs7_run_lengths():
    counts = runs(stimulus.prbs7(127))
    expected = {(1, 7): 1, (0, 6): 1}
    for length in range(1, 6):
        expected[(0, length)] = expected[(1, length)] = 2 ** (5 - length)
    assert counts == expected


def test_prbs7_obeys_its_polynomial():
    bits = stimulus.prbs7(300, seed=0x35)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 300))


def test_prbs31_obeys_its_polynomial():
    bits = stimulus.prbs31(2000, seed=0x1234567)
    assert all(bits[n] == bits[n - 28] ^ bits[n - 31] for n in range(31, 2000))
    assert 900 < sum(bits) < 1100


def test_seeds_differ():
    assert stimulus.prbs31(64, seed=1) != stimulus.prbs31(64, seed=2)


@pytest.mark.parametrize("seed", [0, 128, -1, 1.0, True, "7f"])
def test_prbs7_rejects_bad_seed(seed):
    with pytest.raises(ValueError):
        stimulus.prbs7(10, seed=seed)


def test_prbs31_rejects_zero_seed():
    with pytest.raises(ValueError):
        stimulus.prbs31(10, seed=0)


# PWL SOURCE

def test_pwl_edges_on_bit_boundaries():
    points = stimulus.pwl_points([0, 1, 1, 0], ui=62.5e-12, edge=10e-12, low=0.0, high=1.0,
                                 start=100e-12)
    expected = [(0.0, 0.0),
                (157.5e-12, 0.0), (167.5e-12, 1.0),
                (282.5e-12, 1.0), (292.5e-12, 0.0)]
    assert len(points) == len(expected)
    for (t, v), (t_ref, v_ref) in zip(points, expected):
        assert t == pytest.approx(t_ref, abs=1e-18)
        assert v == v_ref


def test_pwl_levels_follow_the_bits():
    points = stimulus.pwl_points([1, 0], ui=100e-12, edge=20e-12, low=-0.2, high=0.3)
    assert [v for _, v in points] == [0.3, 0.3, -0.2]
    assert points[1][0] == pytest.approx(90e-12)
    assert points[2][0] == pytest.approx(110e-12)


def test_pwl_source_text():
    text = stimulus.pwl_source("VDATA", "DATA", "0", [0, 1], ui=62.5e-12, edge=10e-12,
                               low=0, high=1, start=0)
    assert text.startswith("VDATA DATA 0 pwl(")
    assert "57.5p 0 67.5p 1" in text
    assert text.rstrip().endswith(")")


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [0, -1], [0, 0.5], [1, True], ["1", "0"]])
def test_pwl_rejects_garbled_bits(bits):
    with pytest.raises(ValueError):
        stimulus.pwl_points(bits, ui=62.5e-12, edge=10e-12, low=0, high=1)


@pytest.mark.parametrize("ui, edge, start", [(-62.5e-12, 10e-12, 0), (0, 10e-12, 0),
                                             (62.5e-12, 0, 0), (62.5e-12, 70e-12, 0),
                                             (62.5e-12, 10e-12, -1e-12),
                                             (float("nan"), 10e-12, 0)])
def test_pwl_rejects_bad_timing(ui, edge, start):
    with pytest.raises(ValueError):
        stimulus.pwl_points([0, 1], ui=ui, edge=edge, low=0, high=1, start=start)
