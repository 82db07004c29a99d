from dataclasses import replace
from pathlib import Path

import pytest

from model.loop import Pll, pointer_step, preset_levels
from model.params import load

CASE = Path(__file__).parent / "cases" / "model_loop.json"


def flags(*cells):
    """Comparator samples with the named cells (1 to 8) set."""
    return [k + 1 in cells for k in range(8)]


NONE = flags()


# POINTER RULES

def test_scripted_sequence():
    # (cmp_hi cells, cmp_lo cells, pointer after the edge, move)
    script = [
        ((), (), 4, 0),
        ((5,), (), 5, 1),          # U = cell 5 at Vu: up
        ((6,), (), 5, 0),          # no move for two cycles after a move
        ((6,), (), 5, 0),
        ((6,), (), 6, 1),
        ((), (6,), 6, 0),
        ((), (6,), 6, 0),
        ((), (6,), 5, -1),         # L = cell 6 at Vd: down
        ((), (5,), 5, 0),
        ((), (5,), 5, 0),
        ((), (5,), 4, -1),
        ((), (), 4, 0),
        ((), (), 4, 0),
        ((5,), (4,), 4, 0),        # both flags at once: the pointer stays
        ((5,), (), 5, 1),
    ]
    pointer, holdoff = 4, 0
    for high, low, expected, expected_move in script:
        pointer, holdoff, move = pointer_step(pointer, holdoff, flags(*high), flags(*low))
        assert (pointer, move) == (expected, expected_move)


def test_flags_of_other_cells_move_nothing():
    # Only U's cmp_hi and L's cmp_lo count: cell 4 (L) high and cell 5 (U) low do not.
    assert pointer_step(4, 0, flags(4, 6), flags(5, 3)) == (4, 0, 0)


def test_pointer_stays_inside_its_range():
    assert pointer_step(7, 0, flags(8), NONE) == (7, 0, 0)
    assert pointer_step(1, 0, NONE, flags(1)) == (1, 0, 0)
    assert pointer_step(6, 0, flags(7), NONE) == (7, 2, 1)
    assert pointer_step(2, 0, NONE, flags(2)) == (1, 2, -1)


def test_preset_is_mid_scale():
    assert preset_levels(4, 0.7) == [0.7, 0.7, 0.7, 0.7, 0.0, 0.0, 0.0, 0.0]


# POINTER IN THE LOOP, WITH EACH CELL'S TRIP POINTS

def test_moves_use_each_cells_own_trip_points():
    loop, _ = load(CASE)
    cells = list(loop.cells)
    cells[4] = replace(cells[4], trip_high=0.56)            # cell 5, U at p = 4
    loop = replace(loop, cells=tuple(cells))
    pll = Pll(loop, 16, 10, pointer=4)
    pll.ignore = 0
    pll.levels[4] = 0.54                                    # above Vu, below this cell's trip
    pll._reference_edge()
    assert pll.pointer == 4 and not pll.moves
    pll.levels[4] = 0.561
    pll._reference_edge()
    assert pll.pointer == 5
    assert [direction for _, direction, _ in pll.moves] == [1]


def test_up_move_latches_old_lower_cell_and_releases_the_next():
    loop, _ = load(CASE)
    pll = Pll(loop, 16, 10, pointer=4)
    pll.ignore = 0
    pll.levels[3], pll.levels[4] = 0.62, 0.53
    pll._reference_edge()
    assert pll.pointer == 5
    assert not pll.active(3) and pll.active(4) and pll.active(5)
    # The weak hold switch takes old L toward VDD over microseconds, not at once.
    pll.run_until(pll.time + 0.5e-9)
    assert 0.62 < pll.levels[3] < 0.63
    pll.levels[3] = 0.62
    pll.run_until(pll.time + 10e-6)
    assert pll.levels[3] == pytest.approx(0.7, abs=2e-3)


def test_first_samples_after_start_are_ignored():
    loop, _ = load(CASE)
    pll = Pll(loop, 16, 10, pointer=4)
    pll.levels[4] = 0.6
    pll._reference_edge()
    pll._reference_edge()
    assert pll.pointer == 4
    pll._reference_edge()
    assert pll.pointer == 5
