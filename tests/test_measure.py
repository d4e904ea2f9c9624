# Result row tests

import pytest

from zupathcheck.measure import MeasureError, Section, parse_rows


@pytest.fixture
def section():
    return Section(text="", fields=("a", "b"), label="CELL A->Y", points=["p0", "p1", "p2"])


def test_rows_in_any_order_come_back_in_point_order(section):
    rows = parse_rows("2,5.5,6.5\n0,1.5,2.5\n\n1,3.5,4.5\n", section)
    assert rows.tolist() == [[1.5, 2.5], [3.5, 4.5], [5.5, 6.5]]


def test_failed_meas_names_label_point_and_field(section):
    with pytest.raises(MeasureError) as caught:
        parse_rows("0,1.5,2.5\n1,3.5,\n2,5.5,6.5\n", section)
    message = str(caught.value)
    assert "CELL A->Y" in message and "point 1 (p1)" in message
    assert message.endswith("measure failed: b")


def test_both_fields_failed_are_named(section):
    with pytest.raises(MeasureError, match="point 0 \\(p0\\): measure failed: a, b"):
        parse_rows("0, ,\n1,3.5,4.5\n2,5.5,6.5\n", section)


def test_missing_point_is_named(section):
    with pytest.raises(MeasureError) as caught:
        parse_rows("0,1.5,2.5\n1,3.5,4.5\n", section)
    assert str(caught.value) == "CELL A->Y point 2 (p2): no result"


def test_empty_text_names_every_point(section):
    with pytest.raises(MeasureError) as caught:
        parse_rows("", section)
    assert all(f"point {i} (p{i}): no result" in str(caught.value) for i in range(3))


@pytest.mark.parametrize("text, pattern", [
    ("0,1.5,2.5\n1,3.5,4.5\n2,5.5,6.5\n3,7.5,8.5\n", "unknown point 3"),
    ("-1,0,0\n0,1.5,2.5\n1,3.5,4.5\n2,5.5,6.5\n", "unknown point -1"),
    ("0,1.5,2.5\n1,3.5,4.5,9.5\n2,5.5,6.5\n", "point 1 \\(p1\\): 3 values, expected 2"),
    ("0,1.5,2.5\n1,3.5\n2,5.5,6.5\n", "point 1 \\(p1\\): 1 values, expected 2"),
    ("0,1.5,2.5\n1,3.5,x\n2,5.5,6.5\n", "point 1 \\(p1\\): unreadable value"),
    ("0,1.5,2.5\none,3.5,4.5\n2,5.5,6.5\n", "unreadable row"),
], ids=["index-past-end", "negative-index", "too-many", "too-few", "non-numeric", "bad-index"])
def test_garbled_rows_are_refused(section, text, pattern):
    with pytest.raises(MeasureError, match=pattern):
        parse_rows(text, section)


def test_repeated_point_is_refused(section):
    with pytest.raises(MeasureError, match="point 1"):
        parse_rows("0,1.5,2.5\n1,3.5,4.5\n2,5.5,6.5\n1,9.5,9.5\n", section)
