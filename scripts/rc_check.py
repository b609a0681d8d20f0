"""RC extraction check of the drawn core"""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from cesloadbuffer import project, spice

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "rc"
MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8)\b", re.I | re.M)


def net(name):
    return name.lower().split("__")[0]


def config_text(parasitics):
    locked = tomllib.loads((ROOT / "signoff/cesloadbuffer.limits.toml").read_text())
    lines = [f"# Written by scripts/rc_check.py: the drawn core with parasitics = {parasitics!r}",
             'kind = "models"', 'kit = "sky130"', "",
             "[models]", 'no_liberty = "a check of the extracted core, outside sign-off"', ""]
    for corner in locked["corner"]:
        lines.append("[[corner]]")
        lines += [f"{key} = {value!r}".replace("'", '"') for key, value in corner.items()]
        lines.append("")
    lines += ["[library]", 'cells = ["bias", "testmode"]', 'schematic = "cells/{cell}.spice"', "",
              "[[cell]]", 'name = "core"', 'layout = "build/gds/core.gds"', f'parasitics = "{parasitics}"', "",
              "[spice]", 'options = "reltol=1e-4"', "",
              "[[bench]]", 'name = "offset"', 'deck = "benches/offset.sp"', "",
              "[[bench]]", 'name = "output"', 'cell = ["core", "bias", "testmode"]',
              'command = "python3 -m scripts.rc_check output"', ""]
    return "\n".join(lines)


def output_deck(netlist, header, vcm):
    """The operating-point bench with gm3 and gmf2 summed over the extracted fingers."""
    text = Path(netlist).read_text()
    gm3, gmf2, iq, sink, tail = [], [], [], set(), set()
    fingers = {"M24": 0, "M13": 0}
    for name, drain, gate, source, _, model in MOS.findall(text):
        probe = f"@m.xcore.{name.lower()}.m{model.lower()}"
        ends = {net(drain), net(source)}
        if model.lower().endswith("pfet_01v8") and net(gate) == "v2" and ends == {"out", "vdd"}:
            gm3.append(f"{probe}[gm]")
        if model.lower().endswith("nfet_01v8") and net(gate) == "v1" and ends == {"out", "vss"}:
            gmf2.append(f"{probe}[gm]")
            iq.append(f"abs({probe}[id])")
        if model.lower().endswith("nfet_01v8") and net(gate) == "nbias" and "v2" in ends:
            sink.add((source if net(drain) == "v2" else drain).lower())
            fingers["M24"] += 1
        if model.lower().endswith("pfet_01v8") and net(gate) == "pbias" and "xin_ns" in ends:
            tail.add((source if net(drain) == "xin_ns" else drain).lower())
            fingers["M13"] += 1
    if len(gm3) != 20 or len(gmf2) != 156:
        raise SystemExit(f"rc_check: found {len(gm3)} M3 and {len(gmf2)} Mf fingers, expected 20 and 156")
    if fingers != {"M24": 16, "M13": 18}:
        raise SystemExit(f"rc_check: found {fingers['M24']} M24 and {fingers['M13']} M13 fingers, expected 16 and 18")

    # Sum in chunks, since ngspice limits the length of one line
    lines = []
    for total, terms in (("gm3_ms", gm3), ("gmf2_ms", gmf2), ("iq_ma", iq)):
        lines.append(f"let {total} = 0")
        for start in range(0, len(terms), 10):
            lines.append(f"let {total} = {total} + " + " + ".join(terms[start:start + 10]))
        lines.append(f"let {total} = {total} * 1e3")

    # Read M24's sources against the vss pin and M13's against the vdd pin
    for total, nodes, pin in (("m24_drop_mv", sink, "vss"), ("m13_drop_mv", tail, "vdd")):
        if not nodes:
            raise SystemExit(f"rc_check: found no source of {total[:3].upper()} in the extracted netlist")
        for node in sorted(nodes):
            inner = f"v(xcore.{node})" if "__" in node else ("0" if pin == "vss" else "v(vdd)")
            drop = inner if pin == "vss" else f"v(vdd) - {inner}"
            lines.append(f"let {total} = 1e3 * ({drop})")
            lines.append(f"print {total}")

    # Instantiate the blocks in normal mode, as the model bench does, so the run's netlist is the only copy of them
    return "\n".join([
        "* cesloadbuffer output stage on the extracted core",
        f".include {header}", f".include {netlist}", f".param vcm={vcm}",
        "vdd vdd 0 {vdd}", "vin vin 0 {vcm}", "rin vin inp 50",
        "vpd pd 0 0", "vbias_en bias_en 0 0", "vlight light_load 0 0",
        "xbias vdd 0 pd pd_b pbias nbias ncore bias_ok bias_ok_b bias",
        "xcore vdd 0 inp out out pbias ncore bias_ok bias_ok_b light_load core",
        "xtest vdd 0 pd bias_en pd_b ibias_tp pbias testmode",
        "vtp tp 0 0.9", "rtp tp ibias_tp 1k", "cl out 0 1n", "rl out 0 25k",
        ".control", "op", *lines,
        "let gm_out_ms = gm3_ms + gmf2_ms", "print iq_ma gm3_ms gmf2_ms gm_out_ms", ".endc", ".end", ""])


def output():
    """The output bench at one corner, written from the netlist that signoff simulates in this run."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        deck = output_deck(os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_VCM"])
    except KeyError as missing:
        raise SystemExit(f"rc_check: {missing.args[0]} is not set; the output bench runs under signoff") from None
    try:
        text = spice.run(deck, folder, "output")
    except spice.SpiceError as error:
        raise SystemExit(f"rc_check: {error}") from None
    for match in re.finditer(r"^(\w+) = (\S+)$", text, re.M):
        print(f"{match[1]} = {match[2]}")
    return 0


def run(command):
    print("rc_check: " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        sys.stdout.write(done.stdout + done.stderr)
        raise SystemExit(f"rc_check: {command[0]} {command[1]} exited with {done.returncode}")
    return done.stdout


def figures(text, bench):
    found = {}
    for line in text.splitlines():
        match = re.match(rf"{bench} (\S+)( [^:]*)?: (.*)$", line)
        if match:
            values = dict(item.split("=", 1) for item in match[3].split(", "))
            found[bench, (match[1] + (match[2] or "")).strip()] = values
    if not found:
        raise SystemExit(f"rc_check: no figures of {bench} in the output")
    return found


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    results = {}
    for parasitics in ("c", "rc"):
        config = WORK / f"{parasitics}.toml"
        config.write_text(config_text(parasitics))

        offset = run(["signoff", "sim", str(config.relative_to(ROOT)), "offset", "--samples", "0",
                      "--corner", ",".join(project.CORNERS), "--at", "vcm=0.2,0.6", "--out", f"build/rc/{parasitics}"])
        output = run(["signoff", "sim", str(config.relative_to(ROOT)), "output", "--corner", "ss_hot",
                      "--at", "vcm=0.2,0.6", "--out", f"build/rc/{parasitics}_output"])
        results[parasitics] = figures(offset, "offset") | figures(output, "output")

    # Put the capacitance-only netlist back for the benches
    run(["signoff", "extract", "signoff/core.toml", "core"])

    print("\n| Run | Figure | C only | RC |\n|---|---|---|---|")
    for bench, where in sorted(results["c"]):
        for name in ("offset_mv", "iq_ma", "gm_out_ms", "m24_drop_mv", "m13_drop_mv"):
            if name in results["c"][bench, where]:
                rc = results["rc"].get((bench, where), {}).get(name)
                print(f"| {bench}, {where} | {name} | {results['c'][bench, where][name]} | {rc} |")
    return 0


if __name__ == "__main__":
    sys.exit(output() if sys.argv[1:] == ["output"] else main())
