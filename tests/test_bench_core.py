"""Waveform reading, the logarithmic search and the ngspice log checks of the benches."""

import pytest

from ogee.bench import search, sim
from ogee.bench.wave import Wave, WaveError


def write(path, text):
    path.write_text(text)
    return path


# waveforms

def test_wave_reads_wrdata(tmp_path):
    wave = Wave.read(write(tmp_path / "w.txt", " time v(a) v(b)\n0 0 1\n1e-9 1 0\n2e-9 0.5 0.5\n"), ("v(a)", "v(b)"))
    assert wave.at("v(a)", 0.5e-9) == pytest.approx(0.5)
    assert wave.span("v(a)", 0, 2e-9) == (0, 1)


def test_wave_keeps_the_last_of_repeated_times(tmp_path):
    wave = Wave.read(write(tmp_path / "w.txt", "time v(a)\n0 0\n1 1\n1 2\n"), ("v(a)",))
    assert wave.time == [0, 1] and wave["v(a)"] == [0, 2]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time v(a)\n0 0\n1 x\n", "not numeric"),
    ("time v(a)\n0 0\n1\n", "fields"),
    ("time v(a) v(b)\n0 0 0\n", "columns"),
    ("time v(a)\n1 0\n0 1\n", "backwards"),
    ("time v(a)\n0 0\n", "fewer than two"),
    ("time v(a)\n0 0\n1 nan\n", "not finite"),
])
def test_garbled_waveforms_fail(tmp_path, text, message):
    with pytest.raises(WaveError, match=message):
        Wave.read(write(tmp_path / "w.txt", text), ("v(a)",))


def test_missing_waveform_and_signal_fail(tmp_path):
    with pytest.raises(WaveError, match="missing"):
        Wave.read(tmp_path / "none.txt", ("v(a)",))
    wave = Wave([0, 1], {"v(a)": [0, 1]})
    with pytest.raises(WaveError, match="no signal v\\(b\\)"):
        wave["v(b)"]
    with pytest.raises(WaveError, match="outside"):
        wave.at("v(a)", 2)


def test_span_includes_the_window_ends_between_points():
    wave = Wave([0, 1, 2], {"v(a)": [0, 1, 0]})
    assert wave.span("v(a)", 0.5, 0.75) == (0.5, 0.75)
    assert wave.span("v(a)", 0.5, 1.5) == (0.5, 1)


def test_crossings_in_both_senses():
    wave = Wave([0, 1, 2, 3], {"v(a)": [0, 1, 0, 1]})
    assert wave.crossings("v(a)", 0.5) == [(0.5, 1), (1.5, -1), (2.5, 1)]
    assert wave.crossings("v(a)", 0.5, start=1) == [(1.5, -1), (2.5, 1)]


# search

def test_grid_either_way():
    assert search.grid(1, 8, 1) == [1, 2, 4, 8]
    assert search.grid(8, 1, 1) == [8, 4, 2, 1]
    assert len(search.grid(1, 8, 2)) == 7
    with pytest.raises(search.SearchError):
        search.grid(0, 8, 1)


@pytest.mark.parametrize("limit", [3.0, 5.0])
def test_search_finds_the_limit_going_up(limit):
    found = search.search(lambda value: value <= limit, search.grid(1, 64, 1), 10)
    assert found.passing <= limit < found.failing
    assert found.failing / found.passing < 1.01


def test_search_finds_the_limit_going_down():
    found = search.search(lambda value: value >= 3.0, search.grid(64, 1, 1), 10)
    assert found.failing < 3.0 <= found.passing


def test_search_stops_one_grid_step_after_the_first_failure():
    tried = []

    def trial(value):
        tried.append(value)
        return value <= 4
    search.search(trial, [1, 2, 4, 8, 16, 32], 0)
    assert tried == [1, 2, 4, 8]


def test_search_without_an_answer_fails():
    with pytest.raises(search.SearchError, match="starting point"):
        search.search(lambda value: False, [1, 2], 3)
    with pytest.raises(search.SearchError, match="end of the grid"):
        search.search(lambda value: True, [1, 2], 3)
    with pytest.raises(search.SearchError, match="empty"):
        search.search(lambda value: True, [], 3)


def test_an_abort_ends_the_search():
    def trial(value):
        if value > 2:
            raise sim.SolverAbort("aborted")
        return True
    with pytest.raises(sim.SolverAbort):
        search.search(trial, [1, 2, 4, 8], 3)


# ngspice logs

def test_an_abort_is_a_solver_abort():
    with pytest.raises(sim.SolverAbort, match="log here"):
        sim.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-4\n", "deck", "here")


def test_errors_fail_and_notes_pass():
    sim.check_log("Note: Simulation executed from .control section\nWarning: vector length\n")
    with pytest.raises(sim.BenchError, match="line 2"):
        sim.check_log("fine\nError: unknown subckt: xdut\n")


def test_instance_connects_ports_by_name(tmp_path):
    path = write(tmp_path / "kit.spice", ".subckt sg13g2_dfrbpq_2 Q CLK D RESET_B VDD VSS\n.ends\n")
    line = sim.instance("x1", "sg13g2_dfrbpq_2", path,
                        {"D": "d", "CLK": "clk", "Q": "q", "RESET_B": "VDD", "VDD": "VDD", "VSS": "VSS"})
    assert line == "x1 q clk d VDD VDD VSS sg13g2_dfrbpq_2"
    with pytest.raises(sim.BenchError, match="RESET_B"):
        sim.instance("x1", "sg13g2_dfrbpq_2", path, {"D": "d", "CLK": "clk", "Q": "q", "VDD": "VDD", "VSS": "VSS"})
    with pytest.raises(sim.BenchError, match="no .subckt"):
        sim.instance("x1", "og_none", path, {})
    with pytest.raises(sim.BenchError, match="cannot read"):
        sim.instance("x1", "og_none", tmp_path / "none.spice", {})


def test_signoff_environment_must_be_whole():
    point = sim.Point.from_signoff({"SIGNOFF_HEADER": "h.spice", "SIGNOFF_CORNER": "typ", "SIGNOFF_VDD": "1.32",
                                    "SIGNOFF_TEMP": "125"})
    assert (point.vdd, point.temp, point.models) == (1.32, 125, (".include h.spice",))
    with pytest.raises(sim.BenchError, match="SIGNOFF_HEADER"):
        sim.Point.from_signoff({"SIGNOFF_CORNER": "typ", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25"})
    with pytest.raises(sim.BenchError, match="garbled"):
        sim.Point.from_signoff({"SIGNOFF_HEADER": "h", "SIGNOFF_CORNER": "typ", "SIGNOFF_VDD": "x",
                                "SIGNOFF_TEMP": "25"})


def test_missing_netlist_names_make_library(tmp_path):
    with pytest.raises(sim.BenchError, match="make library"):
        sim.netlist("og_tspc_dff_2", tmp_path)


def test_command_prints_figures_or_fails_with_one_line(capsys, tmp_path):
    assert sim.command("demo", lambda: {"ratio": 1.4530, "floor_khz": 43.81612}) == 0
    assert capsys.readouterr().out == "ratio = 1.453\nfloor_khz = 43.8161\n"

    def incomplete():
        raise sim.EnvironmentIncomplete("signoff's bench environment has no SIGNOFF_HEADER")

    def failing():
        raise sim.SolverAbort("ngspice aborted the transient (deck d, log l)")

    def unreadable():
        return (tmp_path / "none.txt").read_text()

    for measure, status, words in ((incomplete, 2, "SIGNOFF_HEADER"), (lambda: {}["SIGNOFF_DIR"], 2, "SIGNOFF_DIR"),
                                   (failing, 1, "log l"), (unreadable, 1, "none.txt")):
        assert sim.command("demo", measure) == status
        output = capsys.readouterr()
        assert output.out == "" and words in output.err and output.err.count("\n") == 1
