"""One-line messages and a non-zero exit from the ogee command."""

import builtins
import errno
import io
import os
import re
import shutil
from pathlib import Path

import pytest

from layout import tspc
from ogee import cells, cli, files, layoutcmd, netlist
from ogee.bench import hold_floor, toggle, values
from ogee.errors import OgeeError

CASES = Path(__file__).parent / "cases"
CELL = "og_tspc_dff_2"


def fails(capsys, argv):
    """Runs the command, which must fail with one line on stderr and nothing on stdout."""
    assert cli.main(argv) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.count("\n") == 1, output.err
    return output.err


def hold_floor_cells():
    names = [cell.name for cell in cells.drawn()]
    return [name for name in hold_floor.CELLS if name in names]


# cells of the hold-floor bench

def test_hold_floor_names_its_flops_for_a_drawn_flop_of_another_kind(capsys):
    error = fails(capsys, ["hold-floor", "og_msdff_2"])
    assert error == (f"ogee hold-floor: og_msdff_2 is drawn, but the hold-floor bench takes only TSPC flops "
                     f"({', '.join(hold_floor_cells())})\n")


def test_hold_floor_keeps_unknown_cell_for_a_name_outside_the_set(capsys):
    error = fails(capsys, ["hold-floor", "og_nosuch_1"])
    assert error.startswith("ogee hold-floor: unknown cell 'og_nosuch_1' (the hold-floor bench takes ")


def test_hold_floor_offers_only_drawn_flops_and_says_when_one_is_not_drawn(capsys):
    error = fails(capsys, ["hold-floor", "og_tspc_dff_4"])
    assert error.startswith("ogee hold-floor: og_tspc_dff_4 is not drawn yet (")
    offered = error.rstrip(")\n").rpartition("takes ")[2].split(", ")
    assert offered == hold_floor_cells()
    assert "og_tspc_dff_4" not in offered


# --corner, read alike by every command

@pytest.mark.parametrize("argv", [
    ["hold-floor", CELL],
    ["toggle", CELL, "--div2"],
    ["char"],
])
@pytest.mark.parametrize("corner", ["", " ", "typ,,slow", "typ,"])
def test_blank_corner_is_refused(capsys, argv, corner):
    error = fails(capsys, [*argv, "--corner", corner])
    assert f"--corner {corner!r} holds an empty name (known: typ, slow" in error


@pytest.mark.parametrize("argv, known", [
    (["hold-floor", CELL], "typ, slow, typ_hot, fast_hot"),
    (["toggle", CELL, "--div2"], "typ, slow"),
    (["char"], "typ, slow"),
])
def test_unknown_corner_is_refused_with_the_commands_own_list(capsys, argv, known):
    error = fails(capsys, [*argv, "--corner", "typ", "--corner", "nokit"])
    assert error.endswith(f": unknown corner 'nokit' (known: {known})\n")


@pytest.mark.parametrize("command, module, function, extra", [
    ("hold-floor", hold_floor, "show", [CELL]),
    ("toggle", toggle, "command", [CELL, "--div2"]),
    ("char", None, "main", []),
])
def test_corners_are_comma_separated_repeatable_and_kept_once(monkeypatch, command, module, function, extra):
    if module is None:
        from ogee.char import report as module
    seen = []
    monkeypatch.setattr(module, function, lambda *args, **options: seen.append(args) or 0)
    assert cli.main([command, *extra, "--corner", "slow, typ", "--corner", "slow", "--corner", "typ"]) == 0
    assert ["slow", "typ"] in [list(argument) for argument in seen[0] if isinstance(argument, list)]


def test_corner_names_keep_the_default_when_not_given():
    assert cli.corner_names(None, ["typ", "slow"], ("typ",)) == ["typ"]
    with pytest.raises(OgeeError, match="unknown corner 'fast'"):
        cli.corner_names(["fast"], ["typ", "slow"])


# toggle figures of the last signoff run

TABLE = "row,where,value,unit,netlist\ntoggle_tspc_ghz,typ,4.1771,GHz,layout\ntoggle_tspc_ghz,slow,2.6219,GHz,layout\n"


@pytest.fixture
def table(tmp_path, monkeypatch):
    path = tmp_path / "values.csv"
    path.write_text(TABLE)
    monkeypatch.setattr(values, "VALUES", path)
    return path


def test_toggle_prints_each_corner(table, capsys):
    assert cli.main(["toggle", CELL, "--div2", "--corner", "slow,typ"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        f"{CELL} divide-by-2 at slow: 2.6219 GHz (from {table})",
        f"{CELL} divide-by-2 at typ: 4.1771 GHz (from {table})",
    ]


def test_toggle_of_a_flop_signoff_does_not_measure_points_to_simulate(table, capsys):
    error = fails(capsys, ["toggle", "og_msdff_2", "--div2", "--corner", "slow"])
    assert error == ("ogee toggle: the last signoff run has no toggle figure of og_msdff_2 at slow, because its "
                     "toggle bench measures only og_tspc_dff_2 and sg13g2_dfrbpq_2; "
                     "pass --simulate to run the bench here\n")


def test_toggle_at_a_corner_missing_from_the_run_points_to_simulate(table, capsys):
    table.write_text(TABLE.replace(",slow,", ",typ temp=125,"))
    error = fails(capsys, ["toggle", CELL, "--div2", "--corner", "typ,slow"])
    assert error == (f"ogee toggle: the last signoff run has no toggle figure of {CELL} at slow, because {table} "
                     f"has no toggle_tspc_ghz at slow (it has typ, typ temp=125); "
                     f"pass --simulate to run the bench here\n")


# build folders that cannot be written

def _refuse(folder, original, path_of, writes=lambda *args, **options: True):
    def guarded(*args, **options):
        path = path_of(*args, **options)
        if isinstance(path, (str, os.PathLike)) and writes(*args, **options):
            if Path(os.path.abspath(path)).is_relative_to(folder):
                raise PermissionError(errno.EACCES, os.strerror(errno.EACCES), str(path))
        return original(*args, **options)
    return guarded


@pytest.fixture
def read_only(monkeypatch):
    """Makes folders read-only. Where chmod does not bind, as for root, writes under them are refused instead."""
    made = []

    def make(folder):
        folder.mkdir(parents=True, exist_ok=True)
        folder.chmod(0o555)
        made.append(folder)
        probe = folder / ".probe"
        try:
            probe.touch()
        except PermissionError:
            return folder
        probe.unlink()

        folder = folder.resolve()
        changing = os.O_WRONLY | os.O_RDWR | os.O_CREAT
        monkeypatch.setattr(os, "mkdir", _refuse(folder, os.mkdir, lambda path, *rest, **options: path))
        monkeypatch.setattr(os, "open", _refuse(folder, os.open, lambda path, flags, *rest, **options: path,
                                                lambda path, flags, *rest, **options: flags & changing))
        monkeypatch.setattr(os, "replace", _refuse(folder, os.replace, lambda source, target, **options: target))
        opened = _refuse(folder, io.open, lambda path, mode="r", *rest, **options: path,
                         lambda path, mode="r", *rest, **options: set(mode) & set("wax+"))
        monkeypatch.setattr(io, "open", opened)
        monkeypatch.setattr(builtins, "open", opened)
        return folder

    yield make
    for folder in made:
        folder.chmod(0o755)


def test_install_into_a_read_only_folder_leaves_the_old_file(tmp_path, read_only, sentinel):
    target = sentinel(tmp_path / "out" / "cell.gds")
    read_only(target.parent)
    with pytest.raises(files.WriteError, match=re.escape(f"cannot write {target}: Permission denied")):
        files.install(target, lambda path: Path(path).write_text("new"))
    assert target.read_text() == "earlier output\n"
    assert os.listdir(target.parent) == ["cell.gds"]


def test_install_all_stages_nothing_when_one_folder_is_read_only(tmp_path, read_only, sentinel):
    first = sentinel(tmp_path / "lib" / "typ.lib")
    second = sentinel(tmp_path / "verilog" / "cell.v")
    read_only(second.parent)
    with pytest.raises(files.WriteError, match=re.escape(f"cannot write {second}: Permission denied")):
        files.install_all({first: "new\n", second: "new\n"})
    assert first.read_text() == second.read_text() == "earlier output\n"
    assert os.listdir(first.parent) == ["typ.lib"]


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A tree under tmp_path with the cell's schematic, netlist and layout, for the commands to find."""
    (tmp_path / "cells").mkdir()
    shutil.copy(cells.CELLS[CELL].schematic, tmp_path / "cells")
    for module in (cells, netlist, layoutcmd):
        monkeypatch.setattr(module, "ROOT", tmp_path)
    build = tmp_path / "build"
    (build / "netlist").mkdir(parents=True)
    shutil.copy(CASES / "lef_og_tspc_dff_2.cdl", build / "netlist" / f"{CELL}.cdl")
    (build / "gds").mkdir()
    tspc.og_tspc_dff_2().save(str(build / "gds" / f"{CELL}.gds"))
    (build / "lef").mkdir()
    (build / "lef" / f"{CELL}.lef").write_text("earlier output\n")
    return build


@pytest.mark.parametrize("command, kept, named", [
    ("netlist", f"netlist/{CELL}.cdl", f"netlist/run/{CELL}"),
    ("layout", f"gds/{CELL}.gds", f"gds/{CELL}.gds"),
    ("lef", f"lef/{CELL}.lef", f"lef/{CELL}.lef"),
])
def test_read_only_build_folder_fails_in_one_line(tree, read_only, capsys, command, kept, named):
    old = (tree / kept).read_bytes()
    folder = read_only((tree / kept).parent)
    error = fails(capsys, [command, CELL])
    assert error == f"ogee {command}: cannot write {tree / named}: Permission denied\n"
    assert (tree / kept).read_bytes() == old
    assert sorted(os.listdir(folder)) == sorted([Path(kept).name])


# xschem's own errors

def test_refused_schematic_gives_xschems_own_lines(tmp_path):
    schematic = tmp_path / "garbled.sch"
    shutil.copy(CASES / "netlist_garbled.sch", schematic)
    with pytest.raises(netlist.NetlistError) as caught:
        netlist.netlist(CELL, schematic=schematic, out_dir=tmp_path / "out")
    message = str(caught.value)
    log = tmp_path / "out" / "run" / CELL / "xschem.log"
    assert message.startswith(f"xschem exited with status 10 on {schematic}, see {log} (")
    assert "(EOF reached, malformed {...} string input, missing close brace; Error: undriven node" in message
    assert "\n" not in message
    assert "missing close brace" in log.read_text()


def test_xschems_lines_are_few_and_trimmed(tmp_path):
    log = tmp_path / "xschem.log"
    log.write_text("xschem -n cell.sch\nUsing run time directory XSCHEM_SHAREDIR = /usr\nSourcing rc init file\n"
                   "-----------cell.sch\n" + "x" * 150 + "\nsecond\n\nthird\nfourth\nfifth\n")
    assert netlist.excerpt(log) == f" ({'x' * 97}...; second; third; 2 more lines)"
    log.write_text("xschem -n cell.sch\nSourcing rc init file\n")
    assert netlist.excerpt(log) == ""
