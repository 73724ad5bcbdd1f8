#!/usr/bin/env python3
"""Write the probes that record the largest |VGS|, |VGD| and |VDS| of every transistor, and the larger of the first two as the gate voltage, in the chain bench."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE_CHILDREN = {"lpf.spice", "trim.spice", "gatedrive.spice", "clamp.spice"}
NETLISTS = [*sorted(path for path in (ROOT / "build" / "xschem").glob("*.spice") if path.name not in CORE_CHILDREN),
            ROOT / "build" / "extracted" / "core.spice", ROOT / "spice" / "urbcds.sp"]
TOKEN = re.compile(r"""[^\s=]+=(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S+)|'[^']*'|"[^"]*"|\{[^}]*\}|\S+""")


class NetlistError(Exception):
    pass


def statements(path):
    """The file's lines in lower case, continuations joined, comments dropped, each with its line number."""
    joined = []
    for number, raw in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        line = re.split(r"\s;|\s\$\s", raw)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([number, line])
    return [(number, TOKEN.findall(re.sub(r"\s*=\s*", "=", line))) for number, line in joined]


def nodes_and_cell(tokens):
    names = [token for token in tokens[1:] if "=" not in token and token != "params:"]
    return names[:-1], names[-1] if names else None


def read_cells(paths):
    """Subcircuits by name, each with its ports and its x instances."""
    cells = {}
    for path in paths:
        current = None
        for number, tokens in statements(path):
            where = f"{path}:{number}"
            keyword = tokens[0]
            if keyword == ".subckt":
                if current:
                    raise NetlistError(f"{where}: nested .subckt {tokens[1]} inside {current}")
                current = tokens[1]
                if current in cells:
                    raise NetlistError(f"{where}: subcircuit {current} is defined twice")
                ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
                cells[current] = {"ports": ports, "instances": []}
            elif keyword.startswith(".ends"):
                current = None
            elif current and keyword[0] == "x":
                nodes, cell = nodes_and_cell(tokens)
                cells[current]["instances"].append((keyword, nodes, cell, where))
            elif current and keyword[0] in "mn":
                # only the kit's MOS subcircuits are probed, so a bare device would be missed
                raise NetlistError(f"{where}: device {keyword} is not a kit subcircuit")
    return cells


def read_kit(folder):
    """The kit's subcircuits with their port counts, and the inner PSP device names of its MOS cells."""
    psp = set()
    ports = {}
    inner = {}
    for path in sorted(Path(folder).glob("*.lib")):
        current = None
        for _, tokens in statements(path):
            keyword = tokens[0]
            if keyword == ".model" and len(tokens) > 2 and tokens[2].startswith("psp"):
                psp.add(tokens[1])
            elif keyword == ".subckt":
                current = tokens[1]
                ports[current] = len([token for token in tokens[2:] if "=" not in token])
            elif keyword.startswith(".ends"):
                current = None
            elif current and keyword[0] == "n":
                _, model = nodes_and_cell(tokens)
                inner.setdefault(current, {}).setdefault(keyword, set()).add(model)
    mos = {cell: sorted(name for name, models in devices.items() if models & psp) for cell, devices in inner.items()}
    return ports, {cell: names for cell, names in mos.items() if names}


def kit_folder():
    if "PDK_ROOT" not in os.environ:
        raise NetlistError("PDK_ROOT is not set, so the kit's MOS cells are unknown")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def top_cell(deck, instance):
    inside = False
    for _, tokens in statements(deck):
        keyword = tokens[0]
        if keyword in (".subckt", ".control"):
            inside = True
        elif keyword.startswith(".ends") or keyword == ".endc":
            inside = False
        elif not inside and keyword == instance:
            return nodes_and_cell(tokens)[1]
    raise NetlistError(f"{deck}: no instance {instance} at the top level")


def transistors(cells, kit_ports, kit_mos, cell, path):
    """(instance path, ngspice device name) of every MOS transistor below cell, in netlist order."""
    found = []
    for name, nodes, child, where in cells[cell]["instances"]:
        here = f"{path}.{name}"
        if child in cells:
            expected = len(cells[child]["ports"])
        elif child in kit_ports:
            expected = kit_ports[child]
        else:
            raise NetlistError(f"{where}: {here} uses subcircuit {child}, which is in neither the netlists nor the kit")
        if len(nodes) != expected:
            raise NetlistError(f"{where}: {here} has {len(nodes)} nodes and {child} has {expected} ports")
        if child in cells:
            found += transistors(cells, kit_ports, kit_mos, child, here)
        elif child in kit_mos:
            found += [(here, f"n.{here}.{device}") for device in kit_mos[child]]
    return found


def included(path, skip):
    """The file and every file it includes, in order, less skip."""
    files = [Path(path)]
    for match in re.finditer(r"(?im)^\s*\.include\s+(\S+)", Path(path).read_text(errors="replace")):
        child = Path(match[1].strip("'\"").replace("$ROOT", str(ROOT)))
        child = child if child.is_absolute() else Path(path).parent / child
        if child.resolve() != Path(skip).resolve():
            files += included(child, skip)
    return files


def measured(deck, skip):
    """Every node voltage and branch current that the deck's measures read."""
    vectors = []
    for path in included(deck, skip):
        for _, tokens in statements(path):
            if tokens[0] in (".meas", ".measure"):
                for kind, nodes in re.findall(r"\b([vi])\(([^()]+)\)", " ".join(tokens)):
                    vectors += [f"{kind}({node.strip()})" for node in nodes.split(",")]
    return list(dict.fromkeys(vectors))


def hierarchy(netlists, deck, instance, kit=None):
    cells = read_cells(netlists)
    kit_ports, kit_mos = read_kit(kit or kit_folder())
    top = top_cell(deck, instance)
    if top not in cells:
        raise NetlistError(f"{deck}: {instance} uses subcircuit {top}, which is not in the netlists")
    return transistors(cells, kit_ports, kit_mos, top, instance)


def probes(devices, vectors=(), junctions=False):
    lines = [f"* written by scripts/overstress.py for {len(devices)} transistors"]
    lines += [f".save @{device}[vgs] @{device}[vds]" + (f" @{device}[vsb]" if junctions else "") for _, device in devices]

    # ngspice saves what the measures read only in a batch run, which the run below is not
    if vectors:
        lines += [".save " + " ".join(vectors)]

    # the opening run replaces the batch run, and the closing quit stops ngspice from running the deck again
    lines += [".control", "run"]
    figures = ("vgs", "vgd", "vds") + (("junction",) if junctions else ())
    lines += [f"let {figure}_max_v = {-1e3 if figure == 'junction' else 0}" for figure in figures]
    lines += [f"set {figure}_max_at = none" for figure in figures]
    for name, device in devices:
        vgs, vds = f"@{device}[vgs]", f"@{device}[vds]"

        # a device ngspice did not record leaves a zero-length vector, the let fails and the -1 stays
        lines += ["let device_vgs = -1", "let device_vds = -1"]
        lines += [f"let device_vgs = vecmax(abs({vgs}))", f"let device_vds = vecmax(abs({vds}))"]
        lines += ["if device_vgs < 0 | device_vds < 0", f"  echo Error: no vgs or vds recorded for {name}", "  quit 1", "end"]

        # psp swaps source and drain when vds reverses, so vgs and vgd are taken from the terminal acting as each
        lines += [f"let device_vgd = vecmax(abs({vgs} - {vds}))"]

        # psp reports vsb with an nmos's signs for either type and takes the lower terminal as the source,
        # so -vsb is the forward voltage of the device's most forward-biased junction to its body
        if junctions:
            lines += [f"let device_junction = vecmax(-@{device}[vsb])"]
        for figure in figures:
            lines += [f"if device_{figure} > {figure}_max_v", f"  let {figure}_max_v = device_{figure}",
                      f"  set {figure}_max_at = {name}", "end"]

    # the gate's rating holds against both terminals, so its figure is the larger of the two
    lines += ["let gate_max_v = vgs_max_v", "set gate_max_at = $vgs_max_at",
              "if vgd_max_v > vgs_max_v", "  let gate_max_v = vgd_max_v", "  set gate_max_at = $vgd_max_at", "end"]
    lines += ["print gate_max_v vgs_max_v vgd_max_v vds_max_v"]
    if junctions:
        lines += ["print junction_max_v"]
    lines += [f"echo {figure}_max_at ${figure}_max_at" for figure in ("gate",) + figures]
    lines += ["quit", ".endc"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", type=Path, nargs="*", default=NETLISTS)
    parser.add_argument("--deck", type=Path, default=ROOT / "benches" / "chain.sp")
    parser.add_argument("--instance", default="xdut")
    parser.add_argument("--kit", type=Path)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "overstress" / "probes.sp")
    parser.add_argument("--junctions", action="store_true", help="also record each device's most forward junction")
    args = parser.parse_args()
    try:
        devices = hierarchy(args.netlists, args.deck, args.instance.lower(), args.kit)
        vectors = measured(args.deck, args.out)
    except (NetlistError, OSError) as error:
        sys.exit(f"overstress: {error}")
    if not devices:
        sys.exit(f"overstress: no transistors below {args.instance}")
    for name, device in devices:
        print(f"{name:32} {device}")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(probes(devices, vectors, args.junctions))


if __name__ == "__main__":
    main()
