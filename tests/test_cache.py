import json
import os
from types import SimpleNamespace

import pytest

from recoverfit import cache
from recoverfit.cache import SCHEMA, Cache, included_files, run_key
from recoverfit.errors import RunError

DECK = """* recovery bench
.lib 'models/corner.lib' mos_tt
.include netlist/cell.sp
* .include commented.sp
.tran 1p 10n
"""
PROBES = {"vdd": 1.2, "nodes": ["q", "clk"], "levels": [20.0, 50.0, 80.0]}
KEY = "ab" + "0" * 62


@pytest.fixture
def bench(tmp_path, monkeypatch):
    files = {
        "models/corner.lib": ".LIB mos_tt\n.include params.lib\n.ENDL mos_tt\n",
        "models/params.lib": ".param toxo=1\n.include shared.inc\n",
        "params.lib": ".param decoy=1\n",
        "search/shared.inc": ".param shared=1\n.include ../models/params.lib\n",
        "netlist/cell.sp": ".subckt cell a y\n.ends\n",
        "kit/cells.cdl": ".subckt cell a y\n.ends\n",
        "kit/.spiceinit": "set ngbehavior=hsa\n",
        "kit/psp103_nqs.osdi": "osdi\n",
    }
    for name, text in files.items():
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    monkeypatch.setattr(cache, "ngspice_version", lambda: "ngspice-45.2")
    kit = SimpleNamespace(cdl=tmp_path / "kit/cells.cdl", spiceinit=tmp_path / "kit/.spiceinit",
                          osdi=[tmp_path / "kit/psp103_nqs.osdi"])
    return SimpleNamespace(folder=tmp_path, kit=kit, search=[tmp_path / "search"])


def key(bench, deck=DECK, probes=PROBES):
    return run_key(deck, bench.folder, bench.kit, probes, bench.search)


def rewrite(path, text, keep_time=False):
    stat = path.stat()
    path.write_text(text)
    if keep_time:
        os.utime(path, ns=(stat.st_atime_ns, stat.st_mtime_ns))
    else:
        os.utime(path, ns=(stat.st_atime_ns, stat.st_mtime_ns + 10**9))


# included files

def test_included_files_in_reading_order(bench):
    names = [path.relative_to(bench.folder).as_posix() for path in included_files(DECK, bench.folder, bench.search)]
    assert names == ["models/corner.lib", "models/params.lib", "search/shared.inc", "netlist/cell.sp"]


def test_library_section_header_skipped(bench):
    assert included_files(".lib mos_tt\n.LIB mos_ss\n", bench.folder) == []


def test_missing_include(bench):
    with pytest.raises(RunError, match="nothere.sp not found"):
        included_files(DECK + ".include nothere.sp\n", bench.folder, bench.search)


def test_include_outside_search_path(bench):
    with pytest.raises(RunError, match="shared.inc not found"):
        included_files(DECK, bench.folder)


# run key

def test_key_stable(bench):
    first = key(bench)
    rewrite(bench.folder / "search/shared.inc", ".param shared=1\n.include ../models/params.lib\n")
    assert key(bench) == first


def test_key_follows_inner_include(bench):
    first = key(bench)
    rewrite(bench.folder / "search/shared.inc", ".param shared=2.5\n.include ../models/params.lib\n")
    assert key(bench) != first


def test_key_follows_same_size_edit(bench):
    first = key(bench)
    rewrite(bench.folder / "search/shared.inc", ".param shared=2\n.include ../models/params.lib\n", keep_time=True)
    assert key(bench) != first


def test_key_follows_kit_file(bench):
    first = key(bench)
    rewrite(bench.kit.osdi[0], "osdi rebuilt\n")
    assert key(bench) != first


def test_key_follows_probes(bench):
    first = key(bench)
    assert key(bench, probes={**PROBES, "nodes": ["q", "q_n"]}) != first
    assert key(bench, probes=dict(reversed(PROBES.items()))) == first


def test_key_follows_deck_and_ngspice(bench, monkeypatch):
    first = key(bench)
    assert key(bench, deck=DECK.replace("10n", "11n")) != first
    monkeypatch.setattr(cache, "ngspice_version", lambda: "ngspice-44")
    assert key(bench) != first


# stored records

RECORD = {"schema": SCHEMA, "tstop": 4e-9, "final": {"q": 1.2}, "crossings": {"q": {"rise50": [1.5e-9]}},
          "marks": {}, "windows": {}, "run_id": "tt-20261222T120000Z", "cpu_seconds": 0.5}


def test_round_trip(tmp_path):
    record = dict(RECORD)
    store = Cache(tmp_path)
    store.put(KEY, record)
    assert store.get(KEY) == record
    assert store.path(KEY) == tmp_path / "ab" / f"{KEY}.json"


def test_absent_entry(tmp_path):
    assert Cache(tmp_path).get(KEY) is None


@pytest.mark.parametrize("content", [b'{"schema": 1, "final": {"q"', b"\xff\xfe\x00", b"",
                                     json.dumps({"schema": SCHEMA + 1}).encode(), b'{"final": {}}',
                                     json.dumps({"schema": SCHEMA}).encode(),
                                     json.dumps({**RECORD, "final": [1.2]}).encode(),
                                     json.dumps({key: value for key, value in RECORD.items() if key != "marks"}).encode()],
                         ids=["cut", "binary", "empty", "other schema", "no schema", "schema alone", "final not a table",
                              "no marks"])
def test_unreadable_entry_is_a_miss(tmp_path, content):
    store = Cache(tmp_path)
    store.path(KEY).parent.mkdir(parents=True)
    store.path(KEY).write_bytes(content)
    assert store.get(KEY) is None


@pytest.mark.parametrize("content", ["[1, 2]", "null"])
def test_entry_not_an_object_is_a_miss(tmp_path, content):
    store = Cache(tmp_path)
    store.path(KEY).parent.mkdir(parents=True)
    store.path(KEY).write_text(content)
    assert store.get(KEY) is None


def test_no_temporary_files(tmp_path):
    store = Cache(tmp_path)
    store.put(KEY, {"schema": SCHEMA, "final": {}})
    store.put(KEY, {"schema": SCHEMA, "final": {"q": 0.0}})
    assert [path.name for path in tmp_path.rglob("*") if path.is_file()] == [f"{KEY}.json"]


def test_no_temporary_file_after_failed_put(tmp_path):
    store = Cache(tmp_path)
    with pytest.raises(TypeError):
        store.put(KEY, {"schema": SCHEMA, "final": {"q": {1.2}}})
    assert [path for path in tmp_path.rglob("*") if path.is_file()] == []
