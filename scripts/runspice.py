#!/usr/bin/env python3
"""Run one ngspice deck of the project at one corner, for the make targets."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "urbcds.limits.toml"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                   r"is not a valid .* line|Unable to open input file|^Undefined parameter|"
                   r"Message: .*(failed to|cannot open|mismatched)", re.M)
FAILED = re.compile(r"^\s*\S+\s*=\s*failed|meas.*failed!|Error: measure", re.M | re.I)


def corners():
    with open(LIMITS, "rb") as file:
        return {entry["name"]: entry for entry in tomllib.load(file)["corner"]}


def pick(name):
    """A corner by its name, or by its process (ss gives the slow corner, the first with that process)."""
    table = corners()
    if name in table:
        return dict(table[name])
    for entry in table.values():
        if entry["process"] == name:
            return dict(entry)
    raise SystemExit(f"runspice: no corner or process named {name}")


def header(corner, seed=None):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if seed else ""
    process = corner["process"]
    sections = {
        "MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}",
        "RES": f"res_{corner.get('res', 'typ')}{end}", "CAP": f"cap_{corner.get('cap', 'typ')}{end}",
        "HBT": f"hbt_{corner.get('hbt', 'typ')}{end}",
        "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    lines = [f".lib {models}/corner{file}.lib {section}" for file, section in sections.items()]
    lines += [f".option seed={seed or 1}", f".temp {corner['temp']}"]
    return "\n".join(lines + parameters(corner)) + "\n"


def parameters(corner):
    return [f".param vdd={corner['vdd']}"] + [f".param {key}={value}" for key, value in corner.get("params", {}).items()]


def spiceinit():
    osdi = sorted((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {path}" for path in osdi)]) + "\n"


def expand(text):
    """The project's own .include files read in, since they name their paths under $ROOT too."""
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).split("\n"):
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match and Path(match[1]).is_relative_to(ROOT) and Path(match[1]).suffix == ".sp":
            lines.append(expand(Path(match[1]).read_text()))
        else:
            lines.append(line)
    return "\n".join(lines)


def link_cosim(body, folder):
    """ngspice lowers the case of a path in sim_args, so each compiled model is linked into the run folder."""
    count = 0

    def link(match):
        nonlocal count
        place = folder / f"cosim{count}.vvp"
        count += 1
        place.unlink(missing_ok=True)
        place.symlink_to(Path(match[2]).resolve())
        return f'{match[1]}./{place.name}"'

    return re.sub(r'(?i)(sim_args\s*=\s*\[\s*")([^"]+)"', link, body)


def prepare(deck, corner, folder, seed=None):
    """Write the deck with the corner's header into folder, ready to run."""
    folder.mkdir(parents=True, exist_ok=True)
    text = expand(deck.read_text())
    title, _, body = text.partition("\n")
    # the deck's own model and temperature lines give way to the corner's
    body = "\n".join(line for line in body.split("\n") if not re.match(r"\s*\.(lib|temp)\b", line, re.I))
    # the last .param wins, so the corner's supplies follow the deck's own defaults
    body = re.sub(r"(?im)^\s*\.end\s*\Z", "", body.rstrip() + "\n")
    body = link_cosim(body, folder)
    (folder / "deck.sp").write_text(f"{title}\n{header(corner, seed)}{body}" + "\n".join(parameters(corner)) + "\n.end\n")
    (folder / ".spiceinit").write_text(spiceinit())
    return folder / "deck.sp"


def run(deck, corner, folder, seed=None):
    path = prepare(deck, corner, folder, seed)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OPENBLAS_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / "run.log").write_text(done.stdout)
    problems = ERROR.findall(done.stdout) + FAILED.findall(done.stdout)
    if done.returncode or problems:
        raise RuntimeError(f"ngspice failed on {deck.name} at {corner['name']}: see {folder / 'run.log'}")
    return done.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--seed", type=int)
    parser.add_argument("--out", type=Path)
    args = parser.parse_args()
    corner = pick(args.corner)
    if args.temp is not None:
        corner["temp"] = args.temp
    if args.vdd is not None:
        corner["vdd"] = args.vdd
    folder = args.out or ROOT / "build" / "run" / f"{args.deck.stem}-{corner['name']}"
    try:
        text = run(args.deck.resolve(), corner, folder, args.seed)
    except RuntimeError as error:
        sys.exit(str(error))
    for name, number in re.findall(r"(?im)^\s*([a-z_]\w*)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", text):
        print(f"{name} = {number}")


if __name__ == "__main__":
    main()
