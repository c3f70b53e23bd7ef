# ------------------------------------------------------------------------------
# clamp_probes.py  ngspice save list of the supply clamp's currents
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from measure.netlist import NetlistError, subcircuits

# Magic numbers the MOS devices of an extracted core X0, X1... in no fixed
# order, so a bench cannot name the clamp's devices in advance. The clamp's
# MOS devices are the only ones with a drain or source on VCC itself (the
# amplifier is fed from vccf), in the schematic core and the extracted one
# alike. PSP swaps drain and source internally to suit the bias and reports
# [ide] with an nMOS's sign for both types, so [ide] is the current that each
# of them draws from VCC, whichever end Magic called the drain, as long as
# VCC is its highest terminal.

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")


def instance(line):
    """Name, nodes and model of an X line, or None for any other element."""
    words = [word for word in line.split() if "=" not in word]
    if words[0][0] not in "xX" or len(words) < 3:
        return None
    return words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()


def probes(cells, cell, path, supply):
    """ngspice vectors of every MOS with its channel on the supply under the instance path of cell."""
    if cell not in cells:
        raise NetlistError(f"the netlist holds no .subckt {cell}")
    if supply not in cells[cell][0]:
        raise NetlistError(f".subckt {cell} has no port {supply}")
    return _walk(cells, cell, path, {supply: supply}, supply)


def _walk(cells, cell, path, mapping, supply):
    ports, body = cells[cell]
    found = []
    for line in body:
        parsed = instance(line)
        if parsed is None:
            continue
        name, nodes, model = parsed
        outer = [mapping.get(node) for node in nodes]
        if model in DEVICES and len(nodes) == 4:
            if supply in (outer[0], outer[2]):
                found.append(f"@n.{path}.{name}.n{model}[ide]")
        elif model in cells:
            inner_ports = cells[model][0]
            if len(inner_ports) != len(nodes):
                raise NetlistError(f"{name} gives {len(nodes)} nodes to {model}, which has {len(inner_ports)}")
            inner = {port: node for port, node in zip(inner_ports, outer) if node is not None}
            found += _walk(cells, model, f"{path}.{name}", inner, supply)
    return found


def command_file(vectors):
    words = " ".join(f'"{vector}"' for vector in vectors)
    return f"* clamp probes\n.control\nset clamp_probes = ( {words} )\n.endc\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.clamp_probes")
    parser.add_argument("netlist", help="the cells of the bench, as signoff wrote them")
    parser.add_argument("instances", nargs="+", help="instance path of each copy of the core, such as xdut.xcore")
    parser.add_argument("--out", required=True, help="command file to write")
    parser.add_argument("--cell", default="core")
    parser.add_argument("--supply", default="vcc", help="the port of the cell that feeds the clamp")
    args = parser.parse_args(argv)
    try:
        cells = subcircuits(Path(args.netlist).read_text())
        vectors = []
        for path in args.instances:
            found = probes(cells, args.cell.lower(), path.lower(), args.supply.lower())
            if not any(vector.startswith(f"@n.{path.lower()}.") and "sg13_hv_nmos" in vector for vector in found):
                raise NetlistError(f"no sg13_hv_nmos of {args.cell} sits on {args.supply}")
            vectors += found
    except (NetlistError, OSError) as error:
        print(f"measure.clamp_probes: error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(command_file(vectors))
    return 0


if __name__ == "__main__":
    sys.exit(main())
