"""ngspice run cache tests."""
import json

import pytest

from wenmere import run_cache
from wenmere.spice import Session, SimulationFailed

CELLS = """* The cells of bench one
.param rload=1k
.subckt divider a y vss
R1 a y {rload} $ top leg
R2 y vss {rload}
.ends divider
.subckt unused a vss
R1 a vss 5k
.ends unused
"""

DECK = """Divider
.include {cells}
vin a 0 1
xdut a y 0 divider
.control
op
wrdata out.dat v(y)
print v(y)
.endc
.end
"""


def write(folder, text, name="cells.spice"):
    path = folder / name
    path.write_text(text)
    return path


def digest(folder, cells_text, deck=DECK):
    cells = write(folder, cells_text)
    return run_cache.key(deck.format(cells=cells), folder, {"PATH": "/usr/bin:/bin:/usr/local/bin"})


def test_key_ignores_comments_and_subcircuits_that_nothing_places(tmp_path):
    first = digest(tmp_path, CELLS)
    assert first is not None
    assert digest(tmp_path, CELLS.replace("* The cells of bench one", "* The cells of bench two")) == first
    assert digest(tmp_path, CELLS.replace("$ top leg", "$ another reason")) == first
    assert digest(tmp_path, CELLS.replace("R1 a vss 5k", "R1 a vss 7k")) == first


def test_key_follows_placed_devices_parameters_and_the_deck(tmp_path):
    first = digest(tmp_path, CELLS)
    assert digest(tmp_path, CELLS.replace("R2 y vss {rload}", "R2 y vss 2k")) != first
    assert digest(tmp_path, CELLS.replace(".param rload=1k", ".param rload=2k")) != first
    assert digest(tmp_path, CELLS, DECK.replace("vin a 0 1", "vin a 0 0.5")) != first


def test_key_follows_a_subcircuit_placed_inside_another(tmp_path):
    nested = CELLS.replace("R2 y vss {rload}", "x2 y vss unused")
    first = digest(tmp_path, nested)
    assert digest(tmp_path, nested.replace("R1 a vss 5k", "R1 a vss 7k")) != first


def test_key_is_none_for_a_missing_include(tmp_path):
    deck = DECK.format(cells=tmp_path / "absent.spice")
    assert run_cache.key(deck, tmp_path, {"PATH": "/usr/bin:/bin"}) is None


def test_key_is_none_for_an_instance_of_no_known_subcircuit(tmp_path):
    assert digest(tmp_path, CELLS, DECK.replace("xdut a y 0 divider", "xdut a y 0 nosuchcell")) is None
    assert digest(tmp_path, CELLS, DECK.replace("xdut a y 0 divider", "xdut")) is None


def test_root_for_a_sign_off_run_and_its_faults(tmp_path):
    spec = tmp_path / "build" / "signoff" / "pll" / "spec" / "model" / "tt"
    fault = tmp_path / "build" / "signoff" / "pll" / "faults" / "f" / "run" / "spec" / "model" / "tt"
    expected = tmp_path / "build" / "signoff" / "pll" / "run_cache"
    assert run_cache.root_for(spec, {"SIGNOFF_DIR": str(spec)}) == expected
    assert run_cache.root_for(fault, {"SIGNOFF_DIR": str(fault)}) == expected
    assert run_cache.root_for(spec, {}) is None
    assert run_cache.root_for(spec, {"SIGNOFF_DIR": str(spec), "WENMERE_RUN_CACHE": "off"}) is None
    assert run_cache.root_for(spec, {"WENMERE_RUN_CACHE": str(tmp_path / "c")}) == tmp_path / "c"


def session(tmp_path, monkeypatch, name):
    folder = tmp_path / name
    folder.mkdir()
    header = write(folder, ".param vdd=0.7\n", "header.spice")
    cells = write(folder, CELLS.replace("one", name))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("WENMERE_RUN_CACHE", str(tmp_path / "cache"))
    said = []
    return Session(folder=folder, say=said.append), said


def deck_of(session_):
    return "\n".join(["Divider", *session_.includes()] + DECK.split("\n")[2:])


def test_second_bench_takes_the_first_ones_log_and_outputs(tmp_path, monkeypatch):
    first, _ = session(tmp_path, monkeypatch, "one")
    log = first.run("divider", deck_of(first))
    second, said = session(tmp_path, monkeypatch, "two")
    assert second.run("divider", deck_of(second)) == log
    assert (second.folder / "out.dat").read_text() == (first.folder / "out.dat").read_text()
    value = float((second.folder / "out.dat").read_text().split()[-1])
    assert value == pytest.approx(0.5, abs=1e-6)
    assert second.runs == 1
    assert said == [f"ngspice run divider: the same deck and inputs ran in {first.folder}, whose log and outputs "
                    "are taken"]


def test_a_failed_run_fails_again_from_the_cache(tmp_path, monkeypatch):
    broken = "Broken\n{includes}\nvin a 0 1\nxdut a y 0 divider\nrload y 0 {{nosuchparam}}\n.control\nop\n.endc\n.end\n"
    for name in ("one", "two"):
        ran, said = session(tmp_path, monkeypatch, name)
        with pytest.raises(SimulationFailed):
            ran.run("broken", broken.format(includes="\n".join(ran.includes())))
    assert len(said) == 1 and "the same deck and inputs ran in" in said[0]


def test_an_entry_that_lost_an_output_fails(tmp_path, monkeypatch):
    first, _ = session(tmp_path, monkeypatch, "one")
    first.run("divider", deck_of(first))
    for meta in (tmp_path / "cache").rglob("entry.json"):
        (meta.parent / "outputs" / "out.dat").unlink()
    second, _ = session(tmp_path, monkeypatch, "two")
    with pytest.raises(run_cache.CacheError):
        second.run("divider", deck_of(second))


def test_an_entry_records_its_source_and_exit_code(tmp_path, monkeypatch):
    first, _ = session(tmp_path, monkeypatch, "one")
    first.run("divider", deck_of(first))
    metas = list((tmp_path / "cache").rglob("entry.json"))
    assert len(metas) == 1
    meta = json.loads(metas[0].read_text())
    assert meta == {"returncode": 0, "outputs": ["out.dat"], "source": str(first.folder)}
