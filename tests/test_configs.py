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


def test_whole_buffer_simulates_the_drawn_blocks():
    library = load("cesloadbuffer.toml")["library"]
    assert set(library["cells"]) == {"core", "bias", "testmode"}
    assert library["layout"] == "build/gds/{cell}.gds"
    assert "cell" not in load("cesloadbuffer.toml")


def test_each_drawn_block_is_signed_off_alone_on_its_layout():
    for block in ("core", "bias", "testmode"):
        config = load(f"{block}.toml")
        assert config["include"] == f"signoff/{block}.limits.toml"
        assert config["library"]["cells"] == [block]
        assert config["library"]["layout"] == "build/gds/{cell}.gds"
        assert (ROOT / "layout" / f"{block}.py").is_file()


def test_benches_on_the_drawn_blocks_probe_no_device_inside_them():
    for name in ("cesloadbuffer.toml", "core.toml", "bias.toml", "testmode.toml"):
        for bench in load(name)["bench"]:
            if "deck" not in bench:
                continue
            deck = (ROOT / bench["deck"]).read_text()
            probes = re.findall(r"@m\.xdut\.x(?:core|bias|test)\.\S+", deck)
            assert not probes, f"{bench['deck']} probes {probes[0]} in {name}"
