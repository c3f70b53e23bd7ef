# ------------------------------------------------------------------------------
# flatten_core.py  core netlist flattened with the extractor's names
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.netlist import NetlistError, subcircuits  # noqa: E402

# Magic names an inner net of instance Xbias "xbias_refc" and its device XQ2
# "Xbias_XQ2". The flat schematic uses the same names, so that a probe such as
# v(xcore.xbias_refc) or @q.xcore.xoutput_xq5.qnpn13g2[ib] reads the same
# node or device on the schematic and on the extracted core.


def split_instance(line):
    """Name, nodes, model and parameters of an X line."""
    words = line.split()
    model = next((index for index, word in enumerate(words) if "=" in word), len(words)) - 1
    if words[0][0] not in "xX" or model < 2 or any("=" not in word for word in words[model + 1:]):
        raise NetlistError(f"not an instance line with nodes and a model: {line}")
    return words[0], words[1:model], words[model], words[model + 1:]


def flatten(top, cells, name="core"):
    ports, body = top[name]
    lines = [f".subckt {name} {' '.join(ports)}"]
    for line in body:
        instance, nodes, model, parameters = split_instance(line)
        if model.lower() not in cells:
            raise NetlistError(f"{instance}: no netlist for {model}")
        leaf_ports, leaf_body = cells[model.lower()]
        if len(leaf_ports) != len(nodes):
            raise NetlistError(f"{instance} gives {len(nodes)} nodes to {model}, which has {len(leaf_ports)}")
        mapping = dict(zip(leaf_ports, nodes))
        prefix = instance.lower()
        for device in leaf_body:
            device_name, device_nodes, device_model, device_parameters = split_instance(device)
            renamed = [mapping.get(node, f"{prefix}_{node}") for node in device_nodes]
            lines.append(" ".join([f"{instance}_{device_name}", *renamed, device_model, *device_parameters]))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flatten_core.py")
    parser.add_argument("top", help="netlist that holds the core subcircuit")
    parser.add_argument("leaves", nargs="+", help="leaf cell netlists")
    parser.add_argument("--name", default="core", help="subcircuit to flatten")
    args = parser.parse_args(argv)
    try:
        top = subcircuits(Path(args.top).read_text())
        if args.name not in top:
            raise NetlistError(f"{args.top} holds no .subckt {args.name}")
        cells = {}
        for leaf in args.leaves:
            cells.update(subcircuits(Path(leaf).read_text()))
        text = flatten(top, cells, args.name)
    except (NetlistError, OSError) as error:
        print(f"flatten_core.py: {error}", file=sys.stderr)
        return 1
    print(f"* {args.name} flattened from {args.top} and its leaves by tools/flatten_core.py")
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
