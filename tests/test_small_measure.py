import math
from pathlib import Path

import pytest

from empex.measure import MeasureError, operating_point

LOG = (Path(__file__).parent / "cases" / "operating_point.log").read_text()


def test_reads_node_voltages():
    voltages = operating_point(LOG)
    assert len(voltages) == 7
    assert voltages["xbias.ng"] == pytest.approx(0.855457)
    assert voltages["xprescaler.modeb"] == pytest.approx(1.26093e-07)
    assert voltages["vdd"] == 1.8 and voltages["vss"] == 0.0


def test_leaves_out_branch_currents():
    assert not any("#" in name for name in operating_point(LOG))


def test_stops_at_the_end_of_the_table():
    assert "No." not in operating_point(LOG + "\nstray 1.0\n")


def test_log_without_table_fails():
    with pytest.raises(MeasureError, match="no initial transient solution"):
        operating_point(LOG.replace("Initial Transient Solution", "Operating point"))


def test_missing_header_fails():
    with pytest.raises(MeasureError, match="no node table"):
        operating_point(LOG.replace("----                                   -------", ""))


@pytest.mark.parametrize("row", ["tap0 low", "tap0", "tap0 0.1 0.2", "tap0 nan"])
def test_garbled_row_fails(row):
    with pytest.raises(MeasureError, match="does not read"):
        operating_point(LOG.replace("tap0                                 0.0145866", row))


def test_empty_table_fails():
    head = LOG.split("vdd                                        1.8")[0]
    with pytest.raises(MeasureError, match="empty"):
        operating_point(head + "\n\n")


def test_values_are_finite():
    assert all(math.isfinite(value) for value in operating_point(LOG).values())
