import pytest

from anotherm.circuitbench import shift_from, supply_table
from anotherm.model import ModelError


def test_shift_on_the_trim_slope():
    figures = dict(shift_from([1.0, 1.1, 1.0501, 1.05], ("rippled", "quiet")))
    assert figures["slope_c_per_ratio"] == pytest.approx(1000.0)
    assert figures["shift_c"] == pytest.approx(0.1)
    assert figures["ratio_rippled"] == 1.0501 and figures["ratio_quiet"] == 1.05


def test_shift_is_the_same_in_both_orders():
    one = dict(shift_from([1.0, 1.1, 1.05, 1.0502], ("low", "high")))
    other = dict(shift_from([1.0, 1.1, 1.0502, 1.05], ("low", "high")))
    assert one["shift_c"] == pytest.approx(0.2) and other["shift_c"] == pytest.approx(0.2)


@pytest.mark.parametrize("trims", [(1.1, 1.0), (1.0, float("nan"))])
def test_trim_points_that_do_not_rise_fail(trims):
    with pytest.raises(ModelError, match="trim points at 0 and 100 C"):
        shift_from([*trims, 1.05, 1.05], ("low", "high"))


def test_supply_table_reads_on_the_trim():
    lines, figures = supply_table([1.0, 1.1], [1.08, 1.32], [1.027, 1.0272])
    assert lines[0].split() == ["vdd_v", "ratio", "reading_c"]
    assert lines[1].split() == ["1.08", "1.027000", "27.000"]
    assert dict(figures)["reading_span_c"] == pytest.approx(0.2)
