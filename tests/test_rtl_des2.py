import pytest

from rtl_tools import CASES, RTL, build, rows, run


@pytest.fixture(scope="module")
def cycles(tmp_path_factory):
    folder = tmp_path_factory.mktemp("des2")
    text = run(build(folder, RTL / "nikso_des2.sv", CASES / "des2_tb.sv"))
    reset = next(line.split()[1:] for line in text.splitlines() if line.startswith("reset "))
    assert reset == ["0", "0000", "0000", "0"]
    return [[int(field, 16) for field in fields] for fields in rows(text, "cycle", 64)]


def test_ck1g_is_ck2g_divided_by_two(cycles):
    phases = [c[0] for c in cycles]
    assert all(a != b for a, b in zip(phases, phases[1:]))


def expected_words(first, second):
    """Data and edge word of two CK2G cycles: DE_i, DO_i at bits 2i, 2i+1, EO_i ahead of DE_i."""
    data = edge = 0
    for half, (data_even, data_odd, edge_even, edge_odd) in enumerate((first, second)):
        for i in range(4):
            data |= ((data_even >> i) & 1) << (8 * half + 2 * i)
            data |= ((data_odd >> i) & 1) << (8 * half + 2 * i + 1)
            edge |= ((edge_odd >> i) & 1) << (8 * half + 2 * i)
            edge |= ((edge_even >> i) & 1) << (8 * half + 2 * i + 1)
    return data, edge


def test_expected_words_put_the_earlier_cycle_low():
    assert expected_words((1, 0, 0, 0), (0, 0, 0, 0)) == (0x0001, 0)
    assert expected_words((0, 0, 0, 0), (1, 0, 0, 0)) == (0x0100, 0)
    assert expected_words((0, 0, 0, 1), (0, 0, 8, 0)) == (0, 0x8001)


def test_word_holds_the_earlier_cycle_in_its_low_bits(cycles):
    checked = 0
    for n in range(2, len(cycles) - 1):
        if cycles[n][0] == 1:
            assert cycles[n - 1][0] == 0
            # the word moves with CK1G and holds the two cycles taken before that edge
            assert tuple(cycles[n][5:7]) == expected_words(cycles[n - 2][1:5], cycles[n - 1][1:5])
            # and holds for the whole CK1G period
            assert cycles[n + 1][5:7] == cycles[n][5:7]
            checked += 1
    assert checked >= 30


def test_loop_word_takes_the_second_half_on_the_enabled_falling_edge(cycles):
    checked = 0
    for n in range(2, len(cycles) - 2):
        # the enable is set on the falling edge where CK1G is high, for the next one
        assert cycles[n][9] == cycles[n][0]
        if cycles[n - 1][9] == 1:
            assert cycles[n][0] == 0
            # the second half comes from the slice's last edge, the first from the one before
            assert tuple(cycles[n][7:9]) == expected_words(cycles[n - 1][1:5], cycles[n][1:5])
            assert cycles[n + 1][7:9] == cycles[n][7:9]
            # CK1G takes the same word a quarter of a CK1G period later
            assert cycles[n + 1][5:7] == cycles[n][7:9]
            checked += 1
    assert checked >= 30
