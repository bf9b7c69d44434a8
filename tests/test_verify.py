import os
import stat

from ogee import cli


def fake_signoff(folder, status):
    script = folder / "signoff"
    script.write_text(f'#!/bin/sh\necho "stand-in signoff: $*"\nexit {status}\n')
    script.chmod(script.stat().st_mode | stat.S_IEXEC)


def test_verify_passes_signoff_output_and_status_through(tmp_path, monkeypatch, capfd):
    fake_signoff(tmp_path, 3)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    assert cli.main(["verify", "--all"]) == 3
    assert "stand-in signoff: run signoff/ogee.toml --only drc,abutment,lvs" in capfd.readouterr().out


def test_verify_without_signoff_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert cli.main(["verify", "--all"]) != 0
    assert "signoff is not on PATH" in capsys.readouterr().err


def test_verify_needs_all(capsys):
    assert cli.main(["verify"]) != 0
    assert "--all" in capsys.readouterr().err
