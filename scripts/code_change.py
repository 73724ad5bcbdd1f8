#!/usr/bin/env python3
"""Run benches/code_change.sp as a signoff command bench on the netlist that signoff supplies.

The extracted core and the schematic name their transistors differently, so the probes are written here
from $SIGNOFF_NETLIST, together with the code sequence, its windows and the bypass gates' settling.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import overstress  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "code_change.sp"
LABEL = "code_change"
BITS = 5
EDGE = 0.3e-9
WINDOW = 50e-9
SETTLE_BAND = 0.01
GATES = [f"c{bit}{suffix}" for bit in range(BITS) for suffix in ("", "b")]

# (time, code): the two whole-range changes at the times of the first record, then the search's steps
# at the falling clock edge, 100 ns into a pixel, where cal_sar changes the code
SEQUENCE = [(60e-9, 31), (260e-9, 0), (500e-9, 16), (700e-9, 24), (900e-9, 28), (1100e-9, 30), (1300e-9, 31),
            (1500e-9, 30), (1700e-9, 16), (1900e-9, 8), (2100e-9, 4), (2300e-9, 2), (2500e-9, 1), (2700e-9, 0)]
START_CODE = 0
STOP = 2900e-9
PIXEL = 200e-9
PIXEL_EDGES = (82e-9, 180e-9)


def code_sources():
    lines = []
    for bit in range(BITS):
        level = START_CODE >> bit & 1
        points = [f"0 {{vddd*{level}}}"]
        for time, code in SEQUENCE:
            new = code >> bit & 1
            if new != level:
                points += [f"{time * 1e12:.0f}p {{vddd*{level}}}", f"{(time + EDGE) * 1e12:.0f}p {{vddd*{new}}}"]
                level = new
        lines.append(f"vcode{bit} code{bit} 0 pwl({' '.join(points)})")
    return lines


def windows():
    """(name, start, stop) of each change and of the held stretch that follows it."""
    found = []
    for index, (time, _) in enumerate(SEQUENCE):
        stop = SEQUENCE[index + 1][0] if index + 1 < len(SEQUENCE) else STOP
        found += [(f"change{index}", time, time + WINDOW), (f"held{index}", time + WINDOW, stop)]
    return found


def control(devices):
    lines = [".control", "save v(vdrv_ref) " + " ".join(f"v(xdut.{gate})" for gate in GATES)]
    lines += [f"save @{device}[vgs] @{device}[vds]" for _, device in devices]
    lines += [f"tran 0.1n {STOP * 1e9:.4g}n 0 0.5n", f"let band = {SETTLE_BAND} * vecmax(v(vdrv_ref))"]
    names = [name for name, _, _ in windows()]
    for name, start, stop in windows():
        lines.append(f"let mask_{name} = (time ge {start:.6g}) * (time lt {stop:.6g})")
    lines.append("let mask_held = " + " + ".join(f"mask_{name}" for name in names if name.startswith("held")))
    lines.append("let mask_change = " + " + ".join(f"mask_{name}" for name in names if name.startswith("change")))

    groups = names + ["held", "change"]
    lines += [f"let {group}_v = 0" for group in groups] + [f"set {group}_at = none" for group in groups]
    for name, device in devices:
        vgs, vds = f"@{device}[vgs]", f"@{device}[vds]"
        lines += ["let device_vgs = -1", f"let device_vgs = vecmax(abs({vgs}))"]
        lines += ["if device_vgs < 0", f"  echo Error: no vgs recorded for {name}", "  quit 1", "end"]

        # psp swaps source and drain when vds reverses, so the gate's figure is the larger of vgs and vgd
        lines += [f"let stress = abs({vgs})", f"let other = abs({vgs} - {vds})",
                  "let stress = (stress + other + abs(stress - other)) / 2"]
        for group in groups:
            lines += [f"let device_v = vecmax(stress * mask_{group})", f"if device_v > {group}_v",
                      f"  let {group}_v = device_v", f"  set {group}_at = {name}", "end"]

    # settling: the last time after each change that a bypass gate lies outside 1% of the drive rail from
    # where it ends the window; the window stops short of the next pixel edge, whose kick is not the change's
    lines += ["let settle_ns = 0", "set settle_at = none", "set settle_change = none"]
    for index, (time, code) in enumerate(SEQUENCE):
        window = f"change{index}"
        stop = settle_stop(time)
        lines += [f"let {window}_settle_ns = 0", f"set {window}_settle_at = none",
                  f"let mask_settle = (time ge {time:.6g}) * (time lt {stop:.6g})"]
        for gate in GATES:
            lines += [f"meas tran gate_end find v(xdut.{gate}) at={stop:.6g}",
                      f"let outside = (abs(v(xdut.{gate}) - gate_end) gt band) * mask_settle",
                      f"let gate_settle = (vecmax(outside * time) - {time:.6g}) * 1e9",
                      f"if gate_settle > {window}_settle_ns", f"  let {window}_settle_ns = gate_settle",
                      f"  set {window}_settle_at = {gate}", "end"]
        lines += [f"if {window}_settle_ns > settle_ns", f"  let settle_ns = {window}_settle_ns",
                  f"  set settle_change = {gate_label(index)}", f"  set settle_at = ${window}_settle_at", "end"]

    previous = START_CODE
    for index, (time, code) in enumerate(SEQUENCE):
        window = f"change{index}"
        lines += [f"echo {window}: code {previous} to {code} at {time * 1e9:.4g} ns",
                  f"print {window}_v held{index}_v {window}_settle_ns",
                  f"echo {window}_at ${window}_at", f"echo held{index}_at $held{index}_at",
                  f"echo {window}_settle_at ${window}_settle_at"]
        previous = code

    # the change windows, the held stretches and the whole run
    lines += ["let gate_change_v = change_v", "let gate_held_v = held_v", "let gate_max_v = max(change_v, held_v)"]
    lines += ["print gate_max_v gate_change_v gate_held_v settle_ns",
              "echo gate_change_at $change_at", "echo gate_held_at $held_at", "echo settle_at $settle_at in code change $settle_change",
              "quit", ".endc"]
    return lines


def settle_stop(time):
    """The end of a change's settling window: 50 ns on, or the next edge of the pixel level if sooner."""
    pixel = PIXEL * (time // PIXEL)
    edges = [pixel + edge for edge in PIXEL_EDGES] + [pixel + PIXEL + edge for edge in PIXEL_EDGES]
    return min([time + WINDOW] + [edge for edge in edges if edge > time])


def gate_label(index):
    previous = SEQUENCE[index - 1][1] if index else START_CODE
    return f"from_{previous}_to_{SEQUENCE[index][1]}"


def sequence_file(devices):
    lines = [f"* written by scripts/code_change.py for {len(devices)} transistors", *code_sources()]
    lines += ["vref vdrv_ref 0 {vdrv}"]
    return "\n".join(lines + control(devices)) + "\n"


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    try:
        folder, header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        sys.exit(f"{LABEL}: {missing} is not set; run it through signoff sim")

    # the deck's own cells, parameters and sequence give way to signoff's and to the ones written here
    title, _, body = DECK.read_text().partition("\n")
    kept = [line for line in body.splitlines() if not re.match(r"\s*(\.include\s+\$ROOT/build/|\.param\s+vdd=|\.end\s*$)", line)]
    deck = folder / "code_change.sp"
    deck.write_text("\n".join([title, f".include {header}", f".include {netlist}", *kept]) + "\n")
    try:
        devices = overstress.hierarchy([netlist], deck, "xdut")
    except (overstress.NetlistError, OSError) as error:
        sys.exit(f"{LABEL}: {error}")
    deck.write_text("\n".join([title, f".include {header}", f".include {netlist}", *kept, sequence_file(devices), ".end"]) + "\n")

    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, text=True, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, env=dict(os.environ, OPENBLAS_NUM_THREADS="1"))
    (folder / "code_change.log").write_text(done.stdout)
    if done.returncode or re.search(r"(?m)^\s*(Error|Fatal)\b|simulation\(s\) aborted|Timestep too small", done.stdout):
        sys.exit(f"{LABEL}: ngspice failed; see {folder / 'code_change.log'}")
    for line in done.stdout.splitlines():
        if line.strip().startswith("gate_end"):
            continue
        if re.match(r"\s*\w+ = \S+\s*$", line) or re.match(r"\s*(change|held|gate|settle)\w* ", line):
            print(line.strip())


if __name__ == "__main__":
    main()
