# Results cache tests

import os

import pytest

from zupathcheck import cache
from zupathcheck.cache import Cache, CacheError

KEY = "ab" + "0123456789abcdef" * 3 + "0123456789abcd"
MODEL = b"* model card\n.model nmos_rvt nmos level=72 phig=4.2466\n"
NETLIST = ".subckt INVx1_ASAP7_75t_R A VDD VSS Y\nMM0 Y A VSS VSS nmos_rvt w=54e-9 l=20e-9 nfin=2\n.ends\n"


@pytest.fixture(autouse=True)
def fixed_version(monkeypatch):
    # Stand in for ngspice -v, so no simulator is started
    monkeypatch.setattr(cache, "ngspice_version", lambda: "ngspice-44.2")


@pytest.fixture
def inputs(tmp_path):
    model = tmp_path / "7nm_TT.pm"
    model.write_bytes(MODEL)
    netlist = tmp_path / "R.sp"
    netlist.write_text(NETLIST)
    return model, netlist


def key_of(inputs, common="* common\n", section="alterparam slew=5e-12\n"):
    return cache.section_key(common, section, list(inputs))


def rewrite(path, data):
    """Write new content and move the mtime on a second, as a coarse file-system clock may not."""
    stat = path.stat()
    path.write_bytes(data)
    os.utime(path, ns=(stat.st_atime_ns, stat.st_mtime_ns + 1_000_000_000))


# Keys

def test_equal_inputs_give_equal_keys(inputs):
    assert key_of(inputs) == key_of(inputs)
    assert key_of(inputs) == key_of(reversed(inputs))


def test_one_byte_of_an_included_file_changes_the_key(inputs):
    model, _ = inputs
    before = key_of(inputs)
    rewrite(model, MODEL.replace(b"4.2466", b"4.2467"))
    assert key_of(inputs) != before


def test_one_byte_changes_the_key_within_one_clock_tick(inputs):
    model, _ = inputs
    before = key_of(inputs)
    stat = model.stat()
    model.write_bytes(MODEL.replace(b"4.2466", b"4.2467"))
    os.utime(model, ns=(stat.st_atime_ns, stat.st_mtime_ns))
    assert key_of(inputs) != before


def test_one_netlist_line_changes_the_key(inputs):
    _, netlist = inputs
    before = key_of(inputs)
    rewrite(netlist, NETLIST.replace("nfin=2", "nfin=3").encode())
    assert key_of(inputs) != before


def test_section_and_deck_text_change_the_key(inputs):
    before = key_of(inputs)
    assert key_of(inputs, section="alterparam slew=6e-12\n") != before
    assert key_of(inputs, common="* common \n") != before


def test_ngspice_version_changes_the_key(inputs, monkeypatch):
    before = key_of(inputs)
    monkeypatch.setattr(cache, "ngspice_version", lambda: "ngspice-45")
    assert key_of(inputs) != before


def test_missing_included_file_is_refused(inputs, tmp_path):
    with pytest.raises(CacheError, match="nokit.pm is missing"):
        key_of([*inputs, tmp_path / "nokit.pm"])


# Entries

ROWS = ["0,1.5e-12,2.25e-12,end", "1,3.5e-12,4.75e-12,end", "2,5.5e-12,6.125e-12,end"]


def test_round_trip(tmp_path):
    store = Cache(tmp_path / "cache")
    store.put(KEY, ROWS)
    assert store.get(KEY, 3, 2) == ROWS


def test_put_overwrites_and_leaves_no_temporary_file(tmp_path):
    store = Cache(tmp_path / "cache")
    store.put(KEY, ["0,9,9,end"])
    store.put(KEY, ROWS)
    assert store.get(KEY, 3, 2) == ROWS
    assert [p.name for p in (tmp_path / "cache").rglob("*") if p.is_file()] == [f"{KEY}.csv"]


def test_missing_key_is_no_hit(tmp_path):
    assert Cache(tmp_path / "cache").get(KEY, 3, 2) is None


@pytest.mark.parametrize("last", [
    "",
    "2,5.5e-12\n",
    "2,5.5e-12,,end\n",
    "2,5.5e-12,6.1e,end\n",
    "2,5.5e-12,6.1\n",
    "2,5.5e-12,6.125e-12\n",
    "2,5.5e-12,6.125e-12,en\n",
    "2,5.5e-12,6.125e-12,ned\n",
    "2,5.5e-12,6.125e-12,end,end\n",
], ids=["short", "cut-fields", "empty-field", "cut-number", "cut-after-digit", "no-marker", "cut-marker",
        "garbled-marker", "two-markers"])
def test_damaged_entry_is_no_hit(tmp_path, last):
    store = Cache(tmp_path / "cache")
    store.put(KEY, ROWS)
    store.path(KEY).write_text("0,1.5e-12,2.25e-12,end\n1,3.5e-12,4.75e-12,end\n" + last)
    assert store.get(KEY, 3, 2) is None


def test_empty_entry_is_no_hit(tmp_path):
    store = Cache(tmp_path / "cache")
    store.put(KEY, ROWS)
    store.path(KEY).write_text("")
    assert store.get(KEY, 3, 2) is None


def test_extra_row_is_no_hit(tmp_path):
    store = Cache(tmp_path / "cache")
    store.put(KEY, ROWS + ["3,7.5e-12,8e-12,end"])
    assert store.get(KEY, 3, 2) is None
