import numpy as np
import pytest

from model import budget, trim

TARGET = 954.0


@pytest.fixture
def table():
    return trim.load_table()


def test_part_on_the_table_trims_within_half_a_step(table):
    error, code = budget.trimmed_error(TARGET, table, table)
    assert (error, code) == (pytest.approx(0.0, abs=1e-9), 16)
    error, code = budget.trimmed_error(TARGET / table[3], table, table)
    assert (error, code) == (pytest.approx(0.0, abs=1e-9), 3)


def test_ratio_departure_carries_into_the_trimmed_error(table):
    ratios = table.copy()
    ratios[3] *= 1.02
    error, code = budget.trimmed_error(TARGET / table[3], ratios, table)
    assert code == 3
    assert error == pytest.approx(2.0, rel=1e-9)
    ratios[3] = table[3] * 0.97
    assert budget.trimmed_error(TARGET / table[3], ratios, table)[0] == pytest.approx(-3.0, rel=1e-9)


def test_worst_trimmed_error_is_half_the_largest_step_met(table):
    # readings over one code's span land at most half a step either side of the target
    step = table[17] / table[16]
    worst, reading = budget.worst_trimmed_error(TARGET / table[17], table, table, 0.02)
    assert worst == pytest.approx(100 * (np.sqrt(step) - 1), rel=0.02)
    assert TARGET / table[17] * 0.98 <= reading <= TARGET / table[17] * 1.02
    assert budget.worst_trimmed_error(TARGET, table, table, 0.0) == (pytest.approx(0.0, abs=1e-9), TARGET)


def test_worst_trimmed_error_takes_the_largest_in_either_order(table):
    ratios = table.copy()
    ratios[15] *= 1.01
    ratios[17] *= 0.985
    worst, reading = budget.worst_trimmed_error(TARGET, ratios, table, 0.04)
    assert worst >= 1.5
    assert trim.pick_code(reading, table) == 17
    flipped = table.copy()
    flipped[15] *= 0.985
    flipped[17] *= 1.01
    worst, reading = budget.worst_trimmed_error(TARGET, flipped, table, 0.04)
    assert worst >= 1.5
    assert trim.pick_code(reading, table) == 15


def test_error_budget_sums_its_terms(table):
    result = budget.error_budget(1000.0, table, table, -0.025, 1.5)
    assert result.untrimmed_pct == pytest.approx(100 * (1000 / TARGET - 1))
    assert result.wire_pct == pytest.approx(-2.5)
    assert result.mismatch_pct == 1.5
    assert result.total_pct == pytest.approx(result.trim_pct + 1.5)
    assert 0 < result.trim_pct < 2.5


@pytest.mark.parametrize("arguments", [(1000.0, "ratios", "table", 0.0, -1.0), (1000.0, "ratios", "table", 0.6, 1.5),
                                       (1000.0, "short", "table", 0.0, 1.5), (5000.0, "ratios", "table", 0.0, 1.5),
                                       (1000.0, "ratios", "table", float("nan"), 1.5)])
def test_error_budget_rejects(table, arguments):
    f16, ratios, _, wire, mismatch = arguments
    ratios = table[:31] if ratios == "short" else table
    with pytest.raises(ValueError):
        budget.error_budget(f16, ratios, table, wire, mismatch)


def config_text(first="max = 1.5", statistic='"3sigma"'):
    return f'''
[[spec]]
name = "dac_ratio_k00_mismatch"
figure = "dac.ratio_error_k00_pct"
{first}
statistic = {statistic}

[[spec]]
name = "dac_ratio_k31_mismatch"
figure = "dac.ratio_error_k31_pct"
max = 1.25
statistic = "3sigma"
'''


def test_mismatch_allocation_reads_the_rows(tmp_path):
    path = tmp_path / "channel.toml"
    path.write_text(config_text())
    assert budget.mismatch_allocation(path) == 1.5
    path.write_text(config_text("max = 1.0"))
    assert budget.mismatch_allocation(path) == 1.25


def test_mismatch_allocation_of_the_project():
    assert budget.mismatch_allocation(budget.Path(__file__).resolve().parents[1] / "signoff" / "channel.toml") == 1.5


@pytest.mark.parametrize("text", [config_text("min = 0"), config_text(statistic='"sigma"'),
                                  config_text().replace("dac_ratio_k31_mismatch", "other"), "[[spec]\n"])
def test_mismatch_allocation_rejects(tmp_path, text):
    path = tmp_path / "channel.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        budget.mismatch_allocation(path)
    with pytest.raises(ValueError):
        budget.mismatch_allocation(tmp_path / "absent.toml")
