import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import array_check  # noqa: E402
import make_array_decks  # noqa: E402
import pattern  # noqa: E402

VDD = 1.2


def clean_log(cycles, delay=1.0e-9, split=0.2, low=1.2, peak=0.02):
    """The log of a run that did everything right, with the given figures."""
    lines, held = [], pattern.expected_q(cycles)
    first = next(index for index, cycle in enumerate(cycles) if cycle.kind == "read")
    for index, cycle in enumerate(cycles):
        if index >= first:
            lines += [f"q_{index}_{bit} = {VDD if held[index] >> bit & 1 else 0.0:e}" for bit in range(8)]
        if cycle.kind == "read":
            before = held[index - 1]
            for bit in range(8):
                if before is not None and (before >> bit & 1) != (cycle.data >> bit & 1):
                    lines.append(f"c2q_{index}_{bit}          =  {delay:e} targ= 1e-8 trig= 1e-8")
            for slice in range(8):
                sign = 1 if cycle.data >> slice & 1 else -1
                lines += [f"split_{index}_{slice} = {sign * split:e}", f"dl_{index}_{slice} = {low:e}", f"dlb_{index}_{slice} = {VDD:e}"]
    lines += [f"wlpk_{row} = {peak:e}" for row in range(16)]
    return "\n".join(lines)


def figures(text, name="short"):
    return array_check.judge(pattern.sequence(name), array_check.read_log(text), VDD)


def test_clean_run_gives_known_figures():
    found = figures(clean_log(pattern.sequence("short"), delay=1.25e-9, split=0.2, low=1.15, peak=0.03))
    assert found["bit_errors"] == 0
    assert found["clk_to_q_ns"] == pytest.approx(1.25)
    assert found["split_min_mv"] == pytest.approx(200)
    assert found["dl_deficit_mv"] == pytest.approx(50)
    assert found["wl_unselected_peak_mv"] == pytest.approx(30)


def test_wrong_bit_and_changed_hold_are_counted():
    cycles = pattern.sequence("short")
    text = clean_log(cycles)
    read = next(index for index, cycle in enumerate(cycles) if cycle.kind == "read" and cycle.data == 0)
    write = next(index for index, cycle in enumerate(cycles) if cycle.kind == "write" and index > read)
    text = text.replace(f"q_{read}_3 = 0.000000e+00", f"q_{read}_3 = 1.100000e+00")
    held_bit = pattern.expected_q(cycles)[write] >> 5 & 1
    text = text.replace(f"q_{write}_5 = {VDD if held_bit else 0.0:e}", f"q_{write}_5 = {0.0 if held_bit else VDD:e}")
    found = figures(text)
    assert (found["read_errors"], found["q_hold_errors"], found["bit_errors"]) == (1, 1, 2)


def test_split_of_wrong_sign_is_negative():
    cycles = pattern.sequence("short")
    read = next(index for index, cycle in enumerate(cycles) if cycle.kind == "read" and cycle.data == 0xFF)
    text = clean_log(cycles, split=0.2).replace(f"split_{read}_2 = 2.000000e-01", f"split_{read}_2 = -1.000000e-02")
    assert figures(text)["split_min_mv"] == pytest.approx(-10)


@pytest.mark.parametrize("order", [(0.8e-9, 1.6e-9), (1.6e-9, 0.8e-9)])
def test_worst_delay_is_the_largest_in_either_order(order):
    cycles = pattern.sequence("short")
    text = clean_log(cycles, delay=1.0e-9)
    names = [line.split()[0] for line in text.splitlines() if line.startswith("c2q_")]
    lines = text.splitlines()
    for name, value in zip(names[:2], order):
        lines = [f"{name} = {value:e}" if line.startswith(name + " ") else line for line in lines]
    assert figures("\n".join(lines))["clk_to_q_ns"] == pytest.approx(1.6)


@pytest.mark.parametrize("order", [(0.3, 0.1), (0.1, 0.3)])
def test_worst_split_is_the_smallest_in_either_order(order):
    cycles = pattern.sequence("short")
    lines = clean_log(cycles, split=0.2).splitlines()
    splits = [index for index, line in enumerate(lines) if line.startswith("split_")]
    for place, value in zip(splits[:2], order):
        name = lines[place].split()[0]
        sign = -1 if lines[place].split()[2].startswith("-") else 1
        lines[place] = f"{name} = {sign * value:e}"
    assert figures("\n".join(lines))["split_min_mv"] == pytest.approx(100)


def test_missing_q_edge_is_not_a_delay():
    cycles = pattern.sequence("short")
    text = clean_log(cycles)
    name = next(line.split()[0] for line in text.splitlines() if line.startswith("c2q_"))
    text = "\n".join(f"Error: measure  {name}  trig : out of interval" if line.startswith(name + " ") else line for line in text.splitlines())
    found = figures(text)
    assert found["missing_q_edges"] == 1


def test_garbled_value_fails():
    text = clean_log(pattern.sequence("short")).replace("wlpk_3 = 2.000000e-02", "wlpk_3 = 2.0e-0x2")
    with pytest.raises(array_check.BadLog):
        figures(text)


def test_missing_sample_fails():
    cycles = pattern.sequence("short")
    text = "\n".join(line for line in clean_log(cycles).splitlines() if not line.startswith("q_8_"))
    with pytest.raises(array_check.BadLog):
        figures(text)


def test_empty_log_fails():
    with pytest.raises(array_check.BadLog):
        figures("")


def test_checkerboard_is_physical():
    # bit i of word w sits in row w >> 1 and column 2 i + (w & 1): neighbours differ in both directions
    cell = lambda row, column: pattern.checkerboard(2 * row + column % 2) >> (column // 2) & 1
    for row in range(15):
        for column in range(15):
            assert cell(row, column) != cell(row + 1, column)
            assert cell(row, column) != cell(row, column + 1)


def test_distinct_words_differ():
    assert len({pattern.distinct(word) for word in range(32)}) == 32


def test_deck_measures_every_read_and_row():
    text = make_array_decks.deck("checkerboard")
    reads = sum(cycle.kind == "read" for cycle in pattern.sequence("checkerboard"))
    assert reads == 64
    assert text.count("meas tran split_") == reads * 8
    assert text.count("print wlpk_") == 16
