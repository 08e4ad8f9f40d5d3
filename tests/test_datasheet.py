"""Datasheet generator and plot reader tests."""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from datasheet import (DatasheetError, build, misses, read_limits, read_pending, read_report,  # noqa: E402
                       read_values, replace_blocks)
from plot_duty import DutyPlotError, duty_limit, read_log  # noqa: E402
from plot_wires import collect, margins  # noqa: E402
from wires import WiresError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
LABEL = "a test run"


def made(run=CASES / "run", document=None):
    return build(run, LABEL, (CASES / "limits.toml").read_text(), (CASES / "pending").read_text(),
                 document if document is not None else (CASES / "document.md").read_text())


def cells(text, name):
    """The corner cells of one results row, by the row's name."""
    line = next(line for line in text.splitlines() if f"(`{name}`" in line and line.startswith("| "))
    return [cell.strip() for cell in line.strip("|").split("|")][2:4]


def prose(text):
    """The document's lines outside the generated blocks, markers kept."""
    kept, inside = [], False
    for line in text.splitlines():
        if line.startswith("<!-- generated:"):
            inside = True
            kept.append(line)
        elif line == "<!-- end generated -->":
            inside = False
            kept.append(line)
        elif not inside:
            kept.append(line)
    return kept


# Results table

def test_figures_just_outside_are_bold_and_just_inside_are_not():
    text = made()
    assert cells(text, "range_low") == ["2.99", "**3.01**"]
    assert cells(text, "band_overlap") == ["15.01", "**14.99**"]
    assert cells(text, "bandwidth") == ["**7.99**", "**12.01**"]
    assert cells(text, "duty") == ["1.49", "**1.51**"]


def test_limits_and_sources_are_given():
    text = made()
    line = next(line for line in text.splitlines() if "(`bandwidth`)" in line)
    assert "| 8 to 12 MHz |" in line and "model, fed by schematic block runs" in line
    assert "per-corner count targets" in line
    duty = next(line for line in text.splitlines() if "(`duty`)" in line)
    assert "mismatch seeds 1 to 3, at 4 GHz only" in duty
    assert "`spec/model/tt`, `spec/model/ss`" in line
    assert "| at most 3 GHz |" in next(line for line in text.splitlines() if "(`range_low`)" in line)
    assert f"from {LABEL}. The sign-off verdict of that run is FAIL." in text


def test_absent_figures_say_so():
    text = made()
    assert cells(text, "phase_margin") == ["**no figure**", "**no figure**"]
    tt, ss = cells(text, "jitter")
    assert tt == "n/a"
    assert ss.startswith("**no figure**") and "6.5" in ss
    assert cells(text, "setup_slack")[0] == "**not run** (pending `pll:spec:setup_slack`)"
    assert "Sign-off says: 1 of 1 runs gave no value" in text


def test_misses_on_both_sides():
    assert misses(7.99, 8, 12) and misses(12.01, 8, 12)
    assert not misses(8.01, 8, 12) and not misses(11.99, 8, 12)
    assert misses(3.01, None, 3.0) and not misses(2.99, None, 3.0)
    assert misses(14.99, 15, None) and not misses(15.01, 15, None)


def test_pending_block_lists_entries_and_unlisted_misses():
    text = made()
    block = text[text.index("<!-- generated: pending -->"):]
    assert "| Lowest frequency of the slowest band (`range_low`) | Missed at ss" in block
    assert "| Worst setup slack (`setup_slack`) | The flow script of the logic is not built yet. |" in block
    assert "| Wire loads | The doubled-wire-load runs are not finished. |" in block
    assert "| Lowest frequency of the slowest band (`range_low`) | Missed at ss in the run" in block
    assert "(`setup_slack`) | Missed" not in block


# Document

def test_blocks_are_replaced_and_the_prose_kept():
    original = (CASES / "document.md").read_text()
    text = made()
    assert "old results" not in text and "old corners" not in text and "old pending" not in text
    assert prose(text) == prose(original)
    assert made(document=text) == text
    assert "| ss | ss | 0.665 V | 125 °C | 1.2 | 1.1 | 1.0 |" in text


def test_missing_or_broken_markers_are_refused():
    original = (CASES / "document.md").read_text()
    with pytest.raises(DatasheetError, match="lacks the markers of model"):
        made(document=original.replace("<!-- generated: model -->\n<!-- end generated -->\n", ""))
    with pytest.raises(DatasheetError, match="no end marker"):
        replace_blocks("<!-- generated: results -->\ntext\n", {"results": []})
    with pytest.raises(DatasheetError, match="no end marker"):
        replace_blocks("<!-- generated: results -->\n<!-- generated: pending -->\n<!-- end generated -->\n",
                       {"results": [], "pending": []})
    with pytest.raises(DatasheetError, match="unknown generated block"):
        replace_blocks("<!-- generated: plots -->\n<!-- end generated -->\n", {"results": []})
    with pytest.raises(DatasheetError, match="without its start"):
        replace_blocks("prose\n<!-- end generated -->\n", {})


# Refused inputs

def test_missing_or_garbled_values_are_refused(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    values = run / "spec" / "values.csv"
    original = values.read_text()
    values.unlink()
    with pytest.raises(DatasheetError, match="missing or empty"):
        made(run)
    values.write_text(original.replace("2.99", "two"))
    with pytest.raises(DatasheetError, match="no number"):
        made(run)
    values.write_text(original.replace("row,where", "name,where"))
    with pytest.raises(DatasheetError, match="lacks the columns"):
        made(run)
    values.write_text(original.replace("7.99,MHz", "7.99,kHz"))
    with pytest.raises(DatasheetError, match="in kHz"):
        made(run)
    values.write_text(original + "unknown_row,tt,1,,schematic\n")
    with pytest.raises(DatasheetError, match="unknown_row"):
        made(run)
    with pytest.raises(DatasheetError, match="no number"):
        read_values("row,where,value,unit,netlist\nduty,tt,,%,schematic\n")


def test_missing_or_garbled_report_is_refused(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    (run / "report.json").unlink()
    with pytest.raises(DatasheetError, match="report.json"):
        made(run)
    with pytest.raises(DatasheetError, match="report.json"):
        read_report('{"verdict": "FAIL", "checks": {}}')


def test_missing_or_garbled_limits_are_refused():
    text = (CASES / "limits.toml").read_text()
    with pytest.raises(DatasheetError, match="missing or empty"):
        read_limits("")
    with pytest.raises(DatasheetError, match="does not parse"):
        read_limits(text.replace('max = 3.0', 'max = = 3.0'))
    with pytest.raises(DatasheetError, match="neither min nor max"):
        read_limits(text.replace('max = 3.0\n', ''))
    with pytest.raises(DatasheetError, match="above max"):
        read_limits(text.replace('min = 8\nmax = 12', 'min = 12\nmax = 8'))
    with pytest.raises(DatasheetError, match="no named"):
        read_limits('[[spec]]\nname = "x"\nfigure = "a.b"\nmax = 1\n')
    with pytest.raises(DatasheetError, match="a label"):
        build(CASES / "run", " ", text, "", (CASES / "document.md").read_text())


def test_garbled_pending_line_is_refused():
    assert read_pending("# note\nkey   a reason\n\n") == [("key", "a reason")]
    with pytest.raises(DatasheetError, match="no reason"):
        read_pending("key_without_reason\n")


# Duty plot

def test_duty_log_gives_each_case():
    errors = read_log((CASES / "run" / "spec" / "dcc" / "tt" / "command.log").read_text())
    assert errors == {"c40": 0.45, "c50": 0.9, "c60": 0.3, "e40": 1.2, "e60": 0.6}
    assert duty_limit((CASES / "limits.toml").read_text()) == 1.5


def test_duty_log_missing_or_garbled_is_refused():
    with pytest.raises(DutyPlotError, match="duty_error_e60_pct"):
        read_log((CASES / "dcc_missing_case.log").read_text())
    with pytest.raises(DutyPlotError, match="nan"):
        read_log((CASES / "dcc_garbled.log").read_text())
    with pytest.raises(DutyPlotError, match="missing or empty"):
        read_log("")
    with pytest.raises(DutyPlotError, match="no duty row"):
        duty_limit('[[spec]]\nname = "power"\nfigure = "loop.power_mw"\nmax = 20\n')


# Wire margins plot

def test_wire_margins_mark_what_did_not_run():
    table = margins(collect(CASES / "wires" / "results", (CASES / "limits.toml").read_text()))
    found = {name: cells for name, _, cells in table}
    assert "setup_slack" not in found
    assert found["range_low"][("tt", "stated")] == pytest.approx(0.8)
    assert found["range_low"][("tt", "doubled")] == pytest.approx(1.0)
    assert found["band_overlap"][("tt", "stated")] == pytest.approx(8.0)
    assert found["band_overlap"][("tt", "doubled")] == pytest.approx(-1.0)
    assert found["range_low"][("ss", "stated")] == pytest.approx(1.3)
    assert found["range_low"][("ss", "doubled")] == "exit 1"
    assert found["band_overlap"][("ss", "stated")] == "no figure"
    assert found["duty"][("tt", "stated")] == "not run"
    assert found["bandwidth"][("ss", "doubled")] == "not run"


def test_wire_results_garbled_are_refused(tmp_path):
    results = tmp_path / "results"
    shutil.copytree(CASES / "wires" / "results", results)
    limits_text = (CASES / "limits.toml").read_text()
    values = results / "ring-tt-doubled" / "values.csv"
    values.write_text(values.read_text().replace("2.0", "two"))
    with pytest.raises(WiresError, match="no number"):
        collect(results, limits_text)
    shutil.copy(CASES / "wires" / "results" / "ring-tt-stated" / "values.csv", values)
    (results / "ring-tt-doubled" / "header.spice").write_text(".param wscale=1.0\n")
    with pytest.raises(WiresError, match="not 2"):
        collect(results, limits_text)
    (results / "ring-tt-doubled" / "header.spice").write_text(".param wscale=2\n")
    (results / "ring-tt-doubled" / "status.txt").write_text("done\n")
    with pytest.raises(WiresError, match="not an exit code"):
        collect(results, limits_text)


def test_flow_row_that_ran_without_a_figure_says_no_figure(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    report = run / "report.json"
    report.write_text(report.read_text().replace("there is no [[bench]] named flow yet", "the flow log ended early"))
    assert cells(made(run), "setup_slack")[0] == "**no figure**"


def test_wire_run_that_missed_a_row_keeps_its_figures(tmp_path):
    results = tmp_path / "results"
    shutil.copytree(CASES / "wires" / "results", results)
    (results / "ring-tt-doubled" / "status.txt").write_text("1\n")
    table = margins(collect(results, (CASES / "limits.toml").read_text()))
    found = {name: cells for name, _, cells in table}
    assert found["range_low"][("tt", "doubled")] == pytest.approx(1.0)
    assert found["range_low"][("ss", "doubled")] == "exit 1"


def test_project_rows_join_the_table_and_unknown_rows_are_refused(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text() + "phase8_spacing_4g,tt,0.5,ps,schematic\n")
    limits, pending = (CASES / "limits.toml").read_text(), (CASES / "pending").read_text()
    document = (CASES / "document.md").read_text()
    with pytest.raises(DatasheetError, match="phase8_spacing_4g"):
        build(run, LABEL, limits, pending, document)
    project = ('[[spec]]\nname = "phase8_spacing_4g"\nfigure = "phase8.spacing_err_ps_f4"\nmax = 1.0\nunit = "ps"\n'
               'corners = ["tt"]\nreason = "tt alone"\n')
    text = build(run, LABEL, limits, pending, document, project)
    line = next(line for line in text.splitlines() if "(`phase8_spacing_4g`" in line)
    assert "the project's own row" in line and "0.5" in line
    over = project.replace("max = 1.0", "max = 0.25")
    line = next(line for line in build(run, LABEL, limits, pending, document, over).splitlines()
                if "(`phase8_spacing_4g`" in line)
    assert "**0.5**" in line
    with pytest.raises(DatasheetError, match="repeats"):
        build(run, LABEL, limits, pending, document,
              project + '[[spec]]\nname = "range_low"\nfigure = "ring.f_low_ghz"\nmax = 3\n')
