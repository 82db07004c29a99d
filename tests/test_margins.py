import pytest

import margins
from margins import ROWS, MarginError, Row, cell, number, replace_table, rst, table
from wire2 import CORNERS, Run


def run(**figures):
    found = Run("abc1234", "2026-12-22")
    found.figures.update(figures)
    return found


def row(label):
    return next(entry for entry in ROWS if entry.label.startswith(label))


# FIGURES AND MARGINS
def test_number_rounds_half_up_to_significant_digits():
    assert number(2.635, 3) == "2.64"
    assert number(0.007113, 3) == "0.00711"
    assert number(10320.0, 0) == "10320"
    assert number(-8320.0, 0) == "\u22128320"
    assert number(4.7005, 3) == "4.70"
    assert number(1234.5, 3) == "1235"


def test_margin_below_a_maximum():
    assert cell(row("lock_typical"), run(lock_error_ps=2.635)) == "2.64 (2.37)"
    assert cell(row("lock_typical"), run(lock_error_ps=6.0)) == "6.00 (\u22121.00, missed)"


def test_margin_above_a_minimum():
    assert cell(row("range_high"), run(fmax_ghz=4.9349)) == "4.93 (0.435)"
    assert cell(row("range_high"), run(fmax_ghz=3.7294)) == "3.73 (\u22120.771, missed)"


def test_range_low_is_a_maximum():
    assert cell(row("range_low"), run(fmin_ghz=2.0)) == "2.00 (1.00)"
    assert cell(row("range_low"), run(fmin_ghz=3.5)) == "3.50 (\u22120.500, missed)"


@pytest.mark.parametrize("lowest, highest, expected", [
    (8.5, 11.0, "8.50 to 11.0 (0.500)"),
    (10.0, 15.0, "10.0 to 15.0 (1.00)"),
    (7.5, 12.0, "7.50 to 12.0 (\u22120.500, missed)"),
    (10.0, 17.0, "10.0 to 17.0 (\u22121.00, missed)"),
])
def test_bandwidth_takes_the_nearer_limit(lowest, highest, expected):
    found = run(bandwidth_min_mhz=lowest, bandwidth_max_mhz=highest)
    assert cell(row("bandwidth"), found) == expected


def test_swapped_bandwidth_ends_fail():
    with pytest.raises(MarginError, match="below"):
        cell(row("bandwidth"), run(bandwidth_min_mhz=12.0, bandwidth_max_mhz=9.0))
    with pytest.raises(MarginError, match="without bandwidth_max_mhz"):
        cell(row("bandwidth"), run(bandwidth_min_mhz=12.0))


def test_divider_margin_at_the_search_top_is_a_lower_bound():
    assert cell(row("divider_margin"), run(divider_margin_pct=100.0)) == "\u2265 100 (\u2265 90.0)"
    assert cell(row("divider_margin"), run(divider_margin_pct=55.0)) == "55.0 (45.0)"


def test_open_cold_lock_is_a_lower_bound():
    assert cell(row("cold_lock"), run(cold_lock_ns=10320.0, cold_lock_open=1)) == \
        "\u2265 10320 (\u2264 \u22128320, missed)"
    assert cell(row("cold_lock"), run(cold_lock_ns=1800.0, cold_lock_open=0)) == "1800 (200)"
    with pytest.raises(MarginError, match="cold_lock_open"):
        cell(row("cold_lock"), run(cold_lock_ns=1800.0))


def test_failed_bench_is_shown_and_a_missing_figure_fails():
    assert cell(row("lock_typical"), run(exit=1.0)) == "loop bench failed"
    with pytest.raises(MarginError, match="printed no lock_error_ps"):
        cell(row("lock_typical"), run(exit=0.0))
    with pytest.raises(MarginError, match="no loop run"):
        cell(row("lock_typical"), None)


# TABLE
def results(overrides=None):
    figures = {"osc": dict(fmin_ghz=2.6, fmax_ghz=4.9, overlap_pct=30.0, divider_margin_pct=100.0),
               "loop": dict(lock_error_ps=2.0, settle_spread_ps=0.4, agreement_pct=10.0),
               "model": dict(bandwidth_min_mhz=10.0, bandwidth_max_mhz=12.0, peaking_db=1.0,
                             relock_ns=260.0, cold_lock_ns=3000.0, cold_lock_open=0,
                             move_hit_ps=0.05, cal_failures=0, jitter_ps=14.0),
               "cell": dict(charge_ac=14.0, release_pct=101.0, park_mhz=0.01, pump_ua=12.0)}
    found = {}
    for bench, values in figures.items():
        for corner in CORNERS:
            given = {"exit": 0.0, "cpu_minutes": 1.5, **values}
            found[(bench, corner)] = run(**{**given, **(overrides or {}).get((bench, corner), {})})
    return found


def test_table_puts_kwire_1_beside_kwire_2():
    wire2 = results({("osc", "ss"): dict(fmax_ghz=3.73)})
    header, body = table(results(), wire2)
    assert header[2:4] == ["tt, kwire 1", "tt, kwire 2"]
    high = next(line for line in body if line[0].startswith("range_high"))
    assert high[4:6] == ["4.90 (0.400)", "3.73 (\u22120.770, missed)"]
    jitter = next(line for line in body if line[0].startswith("jitter"))
    assert jitter[2:4] == ["", ""] and jitter[4] == "14.0 (\u221210.0, missed)"


def test_outside_rows_are_not_run_at_kwire_2():
    _, body = table(results(), results())
    spur = next(line for line in body if line[0].startswith("reference_spur"))
    assert spur[3] == spur[5] == spur[7] == "not run at kwire 2"


def test_failed_runs_are_listed_under_the_table():
    wire2 = results()
    wire2[("loop", "ss")] = run(exit=1.0, cpu_minutes=1.4)
    wire2[("loop", "ss")].notes["exit"] = "loop: no band holds 4.00 GHz"
    text = rst(results(), wire2)
    assert "* loop at ss exited 1: loop: no band holds 4.00 GHz" in text
    assert "loop bench failed" in text
    assert text.startswith(margins.BEGIN) and text.rstrip().endswith(margins.END)


def test_table_replaces_only_its_own_lines():
    document = f"Title\n=====\n\nBefore.\n\n{margins.BEGIN}\nold\n{margins.END}\n\nAfter.\n"
    assert replace_table(document, "new\n") == "Title\n=====\n\nBefore.\n\nnew\n\nAfter.\n"
    with pytest.raises(MarginError, match="marks"):
        replace_table("Title\n", "new\n")
    with pytest.raises(MarginError, match="marks"):
        replace_table(f"{margins.END}\n{margins.BEGIN}\n", "new\n")


def test_every_row_has_a_limit():
    for entry in ROWS:
        assert entry.low is not None or entry.high is not None
    assert Row("x", "osc", "x", "ns", high=0).limit() == "at most 0 ns"


def test_cost_table_sums_every_run():
    header, body, total = margins.costs(results({("loop", "ff"): dict(cpu_minutes=30.0)}))
    assert header == ["Bench", "tt", "ss", "ff"]
    assert body[2] == ["loop", "1.5", "1.5", "30.0"] and total == pytest.approx(46.5)
    missing = results()
    del missing[("cell", "ss")].figures["cpu_minutes"]
    with pytest.raises(MarginError, match="no CPU minutes of cell at ss"):
        margins.costs(missing)


def test_margin_keeps_three_digits_where_the_figure_has_four():
    assert cell(row("cell_release"), run(release_pct=101.1)) == "101.1 (2.10)"
    assert cell(row("cell_release"), run(release_pct=98.52)) == "98.52 (\u22120.480, missed)"


def test_spine_power_at_kwire_2_is_named():
    _, body = table(results(), results())
    power = next(line for line in body if line[0].startswith("power"))
    assert power[2] == "about 4.4 (25.6)" and power[3].startswith("not run at kwire 2")
    assert power[4:] == ["", "", "", ""]
