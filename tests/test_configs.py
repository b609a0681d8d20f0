"""Sign-off configurations"""

import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    return tomllib.loads((ROOT / "signoff" / name).read_text())


def test_budget_configuration_runs_at_the_locked_corners():
    locked = load("cesloadbuffer.limits.toml")["corner"]
    assert load("budgets.toml")["corner"] == locked
    assert load("core.limits.toml")["corner"] == locked


def test_budget_configuration_keeps_every_block_schematic():
    config = load("budgets.toml")
    assert "cell" not in config
    assert "core" not in config["library"]["cells"]
    assert {"input_stage", "gain_stage", "output_stage", "feedforward", "dfc"} <= set(config["library"]["cells"])


def test_whole_buffer_simulates_the_drawn_core():
    config = load("cesloadbuffer.toml")
    cores = [cell for cell in config["cell"] if cell["name"] == "core"]
    assert len(cores) == 1 and cores[0]["layout"] == "build/gds/core.gds"
    assert not {"input_stage", "gain_stage", "output_stage", "feedforward", "dfc"} & set(config["library"]["cells"])


def test_benches_on_the_drawn_core_probe_no_device_inside_it():
    for name in ("cesloadbuffer.toml", "core.toml"):
        for bench in load(name)["bench"]:
            if "deck" not in bench:
                continue
            deck = (ROOT / bench["deck"]).read_text()
            probes = re.findall(r"@m\.xdut\.xcore\.\S+", deck)
            assert not probes, f"{bench['deck']} probes {probes[0]} in {name}"
