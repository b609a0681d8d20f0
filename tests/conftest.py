"""Shared test fixtures"""

import os

import pytest


@pytest.fixture
def ngspice_stub(tmp_path, monkeypatch):
    """Put an ngspice on PATH that runs a given shell script in the run folder."""
    def install(script):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        stub = folder / "ngspice"
        stub.write_text("#!/bin/sh\n" + script)
        stub.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return install
