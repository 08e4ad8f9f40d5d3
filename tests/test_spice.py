"""ngspice session tests."""
import statistics

import pytest

from wenmere.spice import Session, SimulationFailed, figures, kit_files, with_mismatch

INVERTER = """* inverter
.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=4 $ four fins
Np y a vdd vdd pmos_lvt l=20n nfin=16
.ends inv
.subckt other a vss
Nx a a vss vss nmos_lvt l=20n nfin=1
.ends other
"""


def offsets(text):
    found = {}
    for line in text.splitlines():
        if "delvtrand=" in line:
            found[line.split()[0]] = float(line.split("delvtrand=")[1].split()[0])
    return found


def test_figures_reads_last_value_of_each_name():
    log = "vc = 0.5\nnoise line\nduty_pct = 50.2\nvc = 6.1e-01\nnot = a number\n  spur_dbc = -42\n"
    assert figures(log) == {"vc": 0.61, "duty_pct": 50.2, "spur_dbc": -42.0}


def test_figures_keeps_signs_and_exponents():
    assert figures("step = -1.5e-3\n") == {"step": -1.5e-3}


def test_mismatch_sigma_follows_fin_count():
    # Many devices of 4 and of 16 fins: sigma must be 15 mV and 7.5 mV, not the other way round
    lines = [".subckt big a vss"]
    lines += [f"N4_{index} a a vss vss nmos_lvt l=20n nfin=4" for index in range(800)]
    lines += [f"N16_{index} a a vss vss nmos_lvt l=20n nfin=16" for index in range(800)]
    lines.append(".ends big")
    drawn = offsets(with_mismatch("\n".join(lines), seed=3))
    four = [value for name, value in drawn.items() if name.startswith("N4_")]
    sixteen = [value for name, value in drawn.items() if name.startswith("N16_")]
    assert statistics.pstdev(four) == pytest.approx(0.015, rel=0.1)
    assert statistics.pstdev(sixteen) == pytest.approx(0.0075, rel=0.1)


def test_mismatch_is_fixed_by_seed_and_keeps_comments():
    first = with_mismatch(INVERTER, seed=7)
    assert first == with_mismatch(INVERTER, seed=7)
    assert first != with_mismatch(INVERTER, seed=8)
    assert "$ four fins" in first
    assert set(offsets(first)) == {"Nn", "Np", "Nx"}


def test_mismatch_only_named_cells():
    assert set(offsets(with_mismatch(INVERTER, seed=1, only={"other"}))) == {"Nx"}


def test_mismatch_refuses_netlists_it_cannot_read():
    with pytest.raises(SimulationFailed):
        with_mismatch("* nothing here\nR1 a b 1k\n", seed=1)
    with pytest.raises(SimulationFailed):
        with_mismatch("Nn y a vss vss nmos_lvt l=20n\n", seed=1)


def test_session_runs_and_reports_errors(tmp_path):
    session = Session("tt", folder=tmp_path / "run", say=lambda text: None)
    cells = tmp_path / "inverter.spice"
    cells.write_text(INVERTER)
    deck = "\n".join(["Session check", *session.includes(cells), "vdd vdd 0 {vdd}", "va a 0 0",
                      "x1 a y vdd 0 inv", ".control", "op", "echo vy = $&v(y)", ".endc", ".end", ""])
    assert figures(session.run("high", deck))["vy"] == pytest.approx(0.7, abs=0.01)
    with pytest.raises(SimulationFailed):
        session.run("broken", deck.replace("x1 a y vdd 0 inv", "x1 a y vdd 0 missing_cell"))


def test_session_refuses_unknown_corner(tmp_path):
    with pytest.raises(SimulationFailed):
        Session("nokit", folder=tmp_path / "run")


def test_every_threshold_flavour_gets_an_offset_without_shifting_the_rest():
    lvt = "Na y a vss vss nmos_lvt l=20n nfin=4\nNb z y vss vss nmos_lvt l=20n nfin=4\n"
    for flavour in ("rvt", "slvt", "sram"):
        other = lvt.replace("Na y a vss vss nmos_lvt", f"Na y a vss vss nmos_{flavour}")
        drawn, reference = offsets(with_mismatch(other, seed=5)), offsets(with_mismatch(lvt, seed=5))
        assert set(drawn) == {"Na", "Nb"}
        assert drawn == reference
    pmos = "Np y a vdd vdd pmos_rvt l=20n nfin=256\n"
    assert set(offsets(with_mismatch(pmos, seed=1))) == {"Np"}


def test_session_refuses_a_folder_that_is_not_the_kit_before_writing(tmp_path, monkeypatch):
    nokit = tmp_path / "nokit"
    nokit.mkdir()
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("PDK_ROOT", str(nokit))
    folder = tmp_path / "run"
    with pytest.raises(SimulationFailed, match="not the ASAP7 kit"):
        Session("tt", folder)
    assert not folder.exists()


def test_session_refuses_an_unset_kit_before_writing(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    folder = tmp_path / "run"
    with pytest.raises(SimulationFailed, match="PDK_ROOT is not set"):
        Session("tt", folder)
    assert not folder.exists()


def test_kit_files_names_the_model_card_and_the_device_build():
    found = kit_files()
    assert [path.name for path in found] == ["7nm_TT.pm", "bsimcmg.osdi"]
    assert all(path.is_file() for path in found)
