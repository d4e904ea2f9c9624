# Result row tests

import pytest

from zupathcheck import decks
from zupathcheck.cache import Cache
from zupathcheck.measure import MeasureError, Section, cache_lines, parse_rows


@pytest.fixture
def section():
    return Section(text="", fields=("a", "b"), label="CELL A->Y", points=["p0", "p1", "p2"])


def test_rows_in_any_order_come_back_in_point_order(section):
    rows = parse_rows("2,5.5,6.5,end\n0,1.5,2.5,end\n\n1,3.5,4.5,end\n", section)
    assert rows.tolist() == [[1.5, 2.5], [3.5, 4.5], [5.5, 6.5]]


def test_failed_meas_names_label_point_and_field(section):
    with pytest.raises(MeasureError) as caught:
        parse_rows("0,1.5,2.5,end\n1,3.5,,end\n2,5.5,6.5,end\n", section)
    message = str(caught.value)
    assert "CELL A->Y" in message and "point 1 (p1)" in message
    assert message.endswith("measure failed: b")


def test_both_fields_failed_are_named(section):
    with pytest.raises(MeasureError, match="point 0 \\(p0\\): measure failed: a, b"):
        parse_rows("0, , ,end\n1,3.5,4.5,end\n2,5.5,6.5,end\n", section)


def test_missing_point_is_named(section):
    with pytest.raises(MeasureError) as caught:
        parse_rows("0,1.5,2.5,end\n1,3.5,4.5,end\n", section)
    assert str(caught.value) == "CELL A->Y point 2 (p2): no result"


def test_empty_text_names_every_point(section):
    with pytest.raises(MeasureError) as caught:
        parse_rows("", section)
    assert all(f"point {i} (p{i}): no result" in str(caught.value) for i in range(3))


@pytest.mark.parametrize("text, pattern", [
    ("0,1.5,2.5,end\n1,3.5,4.5,end\n2,5.5,6.5,end\n3,7.5,8.5,end\n", "unknown point 3"),
    ("-1,0,0,end\n0,1.5,2.5,end\n1,3.5,4.5,end\n2,5.5,6.5,end\n", "unknown point -1"),
    ("0,1.5,2.5,end\n1,3.5,4.5,9.5,end\n2,5.5,6.5,end\n", "point 1 \\(p1\\): 3 values, expected 2"),
    ("0,1.5,2.5,end\n1,3.5,end\n2,5.5,6.5,end\n", "point 1 \\(p1\\): 1 values, expected 2"),
    ("0,1.5,2.5,end\n1,3.5,x,end\n2,5.5,6.5,end\n", "point 1 \\(p1\\): unreadable value"),
    ("0,1.5,2.5,end\none,3.5,4.5,end\n2,5.5,6.5,end\n", "unreadable row"),
], ids=["index-past-end", "negative-index", "too-many", "too-few", "non-numeric", "bad-index"])
def test_garbled_rows_are_refused(section, text, pattern):
    with pytest.raises(MeasureError, match=pattern):
        parse_rows(text, section)


def test_repeated_point_is_refused(section):
    with pytest.raises(MeasureError, match="point 1"):
        parse_rows("0,1.5,2.5,end\n1,3.5,4.5,end\n2,5.5,6.5,end\n1,9.5,9.5,end\n", section)


# End marker

ROWS = "0,1.5,2.5,end\n1,3.5,4.5,end\n"


def test_row_with_its_end_marker_is_read(section):
    assert parse_rows(ROWS + "2,5.5,1.2345e-11,end\n", section)[2].tolist() == [5.5, 1.2345e-11]


@pytest.mark.parametrize("last", ["2,5.5,1.2", "2,5.5,1.2345e-11", "2,5.5,1.2345e-11,", "2,5.5,1.2345e-11,en",
                                  "2,5.5,1.2345e-11,ned", "2,5.5,1.2345e-11,endx", "2"],
                         ids=["cut-after-digit", "no-marker", "empty-marker", "cut-marker", "garbled-marker",
                              "long-marker", "index-only"])
def test_row_without_its_end_marker_is_refused(section, last):
    with pytest.raises(MeasureError, match="CELL A->Y point 2 \\(p2\\): row not closed by 'end'"):
        parse_rows(ROWS + last + "\n", section)


def test_cached_rows_read_back_through_the_cache(section, tmp_path):
    print("writing three rows to the cache")
    lines = cache_lines([[1.5, 2.5], [3.5, 4.5], [5.5, 1.2345e-11]])
    assert all(line.endswith("," + decks.ROW_END) for line in lines)
    store = Cache(tmp_path)
    store.put("ab" * 32, lines)
    read = store.get("ab" * 32, section.rows, len(section.fields))
    assert parse_rows("\n".join(read), section).tolist() == [[1.5, 2.5], [3.5, 4.5], [5.5, 1.2345e-11]]
