import os

import pytest


@pytest.fixture
def fake_ngspice(monkeypatch, tmp_path):
    """An ngspice on PATH that prints the given text and exits with the given code; returns an empty run folder."""
    def install(output, code=0):
        tools = tmp_path / "bin"
        tools.mkdir()
        (tools / "output").write_text(output)
        script = tools / "ngspice"
        script.write_text(f"#!/bin/sh\ncat {tools / 'output'}\nexit {code}\n")
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
        folder = tmp_path / "run"
        folder.mkdir()
        return folder
    return install
