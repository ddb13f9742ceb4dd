"""Crossings script: reading bench logs and limits"""

import subprocess
from pathlib import Path

import pytest

from bustar import crossings
from bustar.crossings import Row
from bustar.waves import MeasurementError

CASES = Path(__file__).parent / "cases"
WINDOW = Row("lockwin_window", "tw_ns", 0.9, 1.8, "ns")
CYCLES = Row("lockwin_cycles", "errors", None, 0)
POLE = Row("tuning_pole", "pole_mhz", 14.5, None, "MHz")


def run_folder(tmp_path, bench, log):
    """A signoff sim output folder holding one bench log."""
    folder = tmp_path / "spec" / bench / "ff_temp_125.0_vdd_0.665_wires_1.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text((CASES / log).read_text())
    return tmp_path


def lockwin_run():
    return crossings.Run(crossings.CROSSINGS[1], next(b for b in crossings.BENCHES if b.name == "lockwin"))


# Figure lines
def test_known_log_gives_its_figures():
    print("reading a lock window log")
    figures = crossings.parse_figures((CASES / "crossings_lockwin_known.log").read_text())
    assert figures == {"errors": [0.0], "tw_ns": [1.3878], "cpu_min": [0.75]}


def test_repeated_figure_keeps_every_value():
    figures = crossings.parse_figures("errors = 0\nerrors = 2\ncpu_min = 1e-1\n")
    assert figures == {"errors": [0.0, 2.0], "cpu_min": [0.1]}


def test_garbled_figure_fails():
    with pytest.raises(MeasurementError):
        crossings.parse_figures((CASES / "crossings_lockwin_garbled.log").read_text())


def test_retry_is_read():
    text = (CASES / "crossings_ring_step_stopped.log").read_text()
    assert crossings.retries(text) == ["2p to 1p"]


# Signoff summary
def test_summary_of_figures_is_not_a_stop():
    text = crossings.summary((CASES / "crossings_lockwin_signoff.out").read_text(), "lockwin")
    assert text == "errors=0, tw_ns=1.3878, cpu_min=0.75"
    assert crossings.stopped_reason(text) is None


def test_fault_summary_is_a_stop():
    text = crossings.summary((CASES / "crossings_ring_step_stopped.out").read_text(), "ring_step")
    assert crossings.stopped_reason(text).startswith("command exited with code 1")


def test_missing_summary_fails():
    with pytest.raises(MeasurementError):
        crossings.summary((CASES / "crossings_lockwin_signoff.out").read_text(), "pfd")


# Worst value and reading
@pytest.mark.parametrize("values", [[1.2, 1.9], [1.9, 1.2]])
def test_worst_beyond_high_limit(values):
    assert crossings.worst(WINDOW, values) == 1.9
    assert crossings.reading(WINDOW, values) == (1.9, "missed")


@pytest.mark.parametrize("values", [[0.95, 1.7], [1.7, 0.95]])
def test_worst_nearer_low_limit(values):
    assert crossings.reading(WINDOW, values) == (0.95, "met")


@pytest.mark.parametrize("values", [[22.7, 11.3], [11.3, 22.7]])
def test_worst_below_lone_min(values):
    assert crossings.reading(POLE, values) == (11.3, "missed")


def test_lone_max_met_at_limit_and_missed_above():
    assert crossings.reading(CYCLES, [0.0]) == (0.0, "met")
    assert crossings.reading(CYCLES, [0.0, 1.0]) == (1.0, "missed")


def test_no_value_fails():
    with pytest.raises(MeasurementError):
        crossings.worst(WINDOW, [])


# Whole runs
def test_known_run_is_read(tmp_path):
    folder = run_folder(tmp_path, "lockwin", "crossings_lockwin_known.log")
    run = lockwin_run()
    output = (CASES / "crossings_lockwin_signoff.out").read_text()
    crossings.read_run(run, output, folder, [CYCLES, WINDOW])
    assert run.state == "ran"
    assert crossings.reading(WINDOW, run.figures["tw_ns"]) == (1.3878, "met")


def test_stopped_run_keeps_its_reason(tmp_path):
    folder = run_folder(tmp_path, "ring_step", "crossings_ring_step_stopped.log")
    run = crossings.Run(crossings.CROSSINGS[1], next(b for b in crossings.BENCHES if b.name == "ring_step"))
    output = (CASES / "crossings_ring_step_stopped.out").read_text()
    crossings.read_run(run, output, folder, [POLE])
    assert run.state == "stopped"
    assert run.reason == "command exited with code 1"
    assert run.retries == ["2p to 1p"]


def test_stopped_run_names_the_simulator_error(tmp_path):
    folder = run_folder(tmp_path, "divider_start", "crossings_ring_step_stopped.log")
    log = next(folder.glob("spec/divider_start/*"))
    (log / "start.log").write_text((CASES / "crossings_start_unknown_cell.log").read_text())
    run = crossings.Run(crossings.CROSSINGS[0], next(b for b in crossings.BENCHES if b.name == "divider_start"))
    output = "divider_start ss temp=-40.0 wires=1.0: command exited with code 1; see start.log\n"
    crossings.read_run(run, output, folder, [])
    assert run.reason == ("command exited with code 1 (first simulator error: "
                          "Error: unknown subckt: xsdm.xreg0.x2 vsdm 0 nand2)")


def test_missing_row_figure_fails(tmp_path):
    folder = run_folder(tmp_path, "lockwin", "crossings_lockwin_known.log")
    output = (CASES / "crossings_lockwin_signoff.out").read_text()
    with pytest.raises(MeasurementError):
        crossings.read_run(lockwin_run(), output, folder, [POLE])


def test_missing_log_fails(tmp_path):
    output = (CASES / "crossings_lockwin_signoff.out").read_text()
    with pytest.raises(MeasurementError):
        crossings.read_run(lockwin_run(), output, tmp_path, [WINDOW])


def test_garbled_run_fails(tmp_path):
    folder = run_folder(tmp_path, "lockwin", "crossings_lockwin_garbled.log")
    output = (CASES / "crossings_lockwin_signoff.out").read_text()
    with pytest.raises(MeasurementError):
        crossings.read_run(lockwin_run(), output, folder, [WINDOW])


# Rows
def test_project_rows_cover_every_bench():
    rows = crossings.read_rows(Path(__file__).parents[1] / "signoff/bustar.toml")
    window = next(row for row in rows["lockwin"] if row.name == "lockwin_window")
    assert (window.low, window.high, window.figure) == (0.9, 1.8, "tw_ns")
    assert all(rows.get(bench.name) for bench in crossings.BENCHES)
    assert not any(row.name.endswith("_wires2") for bench_rows in rows.values() for row in bench_rows)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(MeasurementError):
        crossings.read_rows(tmp_path / "nothing.toml")


def test_row_without_limit_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    config = tmp_path / "signoff" / "bare.toml"
    config.write_text('[[spec]]\nname = "bare"\nfigure = "pfd.sign_errors"\n')
    with pytest.raises(MeasurementError):
        crossings.read_rows(config)


# Earlier invocations
def earlier_folder(tmp_path, minutes):
    folder = run_folder(tmp_path, "lockwin", "crossings_lockwin_known.log")
    (folder / "signoff.out").write_text((CASES / "crossings_lockwin_signoff.out").read_text())
    if minutes is not None:
        (folder / "cpu_min.txt").write_text(minutes)
    return folder


def test_earlier_run_is_read(tmp_path):
    run = lockwin_run()
    crossings.read_earlier(run, earlier_folder(tmp_path, "0.8125\n"), [CYCLES, WINDOW])
    assert (run.state, run.run_cpu_min) == ("ran", 0.8125)
    assert run.figures["tw_ns"] == [1.3878]


def test_earlier_run_without_minutes_fails(tmp_path):
    with pytest.raises(MeasurementError):
        crossings.read_earlier(lockwin_run(), earlier_folder(tmp_path, None), [WINDOW])


def test_earlier_run_with_garbled_minutes_fails(tmp_path):
    with pytest.raises(MeasurementError):
        crossings.read_earlier(lockwin_run(), earlier_folder(tmp_path, "0.8 min"), [WINDOW])


# Committed revision
def make_repository(folder):
    def git(*words):
        subprocess.run(["git", "-c", "user.name=bustar-tests", "-c", "user.email=tests@localhost", *words],
                       cwd=folder, check=True, capture_output=True)
    folder.mkdir()
    git("init", "-q")
    (folder / "deck.sp").write_text("committed\n")
    git("add", "deck.sp")
    git("commit", "-q", "-m", "first")
    return git


def test_export_holds_the_committed_revision(tmp_path):
    print("checking that the exported tree holds the commit, not the work tree's change")
    repository = tmp_path / "repository"
    git = make_repository(repository)
    (repository / "deck.sp").write_text("changed\n")
    (repository / "loose.sp").write_text("not committed\n")
    short, tree = crossings.export("HEAD", tmp_path / "out", cwd=repository)
    assert tree == tmp_path / "out" / f"tree_{short}"
    assert (tree / "deck.sp").read_text() == "committed\n"
    assert not (tree / "loose.sp").exists()
    state = crossings.tree_state(short, tree, cwd=repository)
    assert f"The runs were made on revision {short}" in state
    assert "not in these runs: `deck.sp`, `loose.sp`." in state

    print("checking that a later commit gets a tree of its own")
    git("commit", "-q", "-a", "-m", "second")
    later, other = crossings.export("HEAD", tmp_path / "out", cwd=repository)
    assert later != short and other != tree
    assert (other / "deck.sp").read_text() == "changed\n"
    assert (tree / "deck.sp").read_text() == "committed\n"
    assert "The work tree stood at" not in crossings.tree_state(later, other, cwd=repository)
    assert f"The work tree stood at revision {later}." in crossings.tree_state(short, tree, cwd=repository)


def test_export_of_an_unknown_revision_fails(tmp_path):
    make_repository(tmp_path / "repository")
    with pytest.raises(MeasurementError):
        crossings.export("nokit", tmp_path / "out", cwd=tmp_path / "repository")


def test_export_outside_git_fails(tmp_path):
    with pytest.raises(MeasurementError):
        crossings.export("HEAD", tmp_path / "out", cwd=tmp_path)


def test_failed_build_fails(tmp_path):
    (tmp_path / "Makefile").write_text("netlist:\n\tfalse\nmodel:\n\ttrue\n")
    with pytest.raises(MeasurementError):
        crossings.build_tree(tmp_path)


# Benches
def test_osc_and_supply_run_last():
    names = [bench.name for bench in crossings.BENCHES]
    assert names[-2:] == ["supply", "osc"]
    assert "osc" not in crossings.LEFT_OUT and "supply" not in crossings.LEFT_OUT


def test_document_without_limits_fails(tmp_path):
    with pytest.raises(MeasurementError):
        crossings.write_doc(tmp_path / "crossings.md", [], {}, "state", tmp_path)


def test_document_gives_stopped_osc_rows(tmp_path):
    print("checking that a stopped osc run stands in the document with its reason")
    root = Path(__file__).parents[1]
    folder = run_folder(tmp_path, "osc", "crossings_ring_step_stopped.log")
    osc = next(bench for bench in crossings.BENCHES if bench.name == "osc")
    run = crossings.Run(crossings.CROSSINGS[1], osc)
    output = "osc ff temp=125.0 vdd=0.665 wires=1.0: command exited with code 1; see command.log\n"
    crossings.read_run(run, output, folder, [POLE])
    doc = tmp_path / "crossings.md"
    crossings.write_doc(doc, [run], {"osc": [POLE]}, "The runs were made on revision abc1234.", root)
    text = doc.read_text()
    assert "The runs were made on revision abc1234." in text
    assert "| osc | all | | | stopped: command exited with code 1 | none printed |" in text
