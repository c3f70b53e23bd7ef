# ------------------------------------------------------------------------------
# emitter_wiring.py  extracted resistance from each output emitter to vss_out
# ------------------------------------------------------------------------------
#
# emitter_wiring.py NETLIST [--fill DOC]
#
# NETLIST is the core extracted by Magic with parasitics "rc" (signoff extract
# rc/core_rc.toml core writes build/extracted/core.spice). Magic splits each
# net into pieces joined by Rw resistors. For each output cell this solves
# that network for the resistance from the bottom device's emitter to the
# ballast's emitter end, and from the ballast's other end to the vss_out pin
# (the node that carries the pin's label). The extracted rsil is written with
# postsim=1, which takes its contact heads out of the device: their
# resistance is then part of the extracted wiring, and the table gives the
# kit's model value for it so that the wiring beyond the ballast can be read.

import argparse
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corner_table import list_table  # noqa: E402
from current_density import DensityError, fill  # noqa: E402

CELLS = range(1, 5)
PORT  = "vss_out"
# rsil contact resistance of the kit's model (rzspec), ohm um, one head
RSIL_HEAD_OHM_UM = 4.5
LIMIT_OHM = 1.0


def read_netlist(path):
    """Rw resistors as (a, b, ohm), and the devices' lines split in words."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise DensityError(f"cannot read {path}: {error.strerror}") from None
    resistors, devices = [], []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Rr" and len(words) >= 4:
            try:
                resistors.append((words[1], words[2], float(words[3])))
            except ValueError:
                raise DensityError(f"{path}: resistor line not understood: {line}") from None
        elif words[0][0] in "Xx":
            devices.append(words)
    if not resistors:
        raise DensityError(f"{path}: no wiring resistor: is it an \"rc\" extraction?")
    return resistors, devices


def resistance(resistors, a, b):
    """Effective resistance between nodes a and b of the resistor network."""
    if a == b:
        return 0.0
    nodes = sorted({node for x, y, _ in resistors for node in (x, y)})
    for node in (a, b):
        if node not in nodes:
            raise DensityError(f"node {node} is on no wiring resistor")
    index = {node: i for i, node in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for x, y, ohm in resistors:
        i, j = index[x], index[y]
        g[i, i] += 1 / ohm
        g[j, j] += 1 / ohm
        g[i, j] -= 1 / ohm
        g[j, i] -= 1 / ohm
    keep = [i for i in range(len(nodes)) if i != index[b]]
    current = np.zeros(len(keep))
    current[keep.index(index[a])] = 1.0
    voltage = np.linalg.lstsq(g[np.ix_(keep, keep)], current, rcond=None)[0]
    return float(voltage[keep.index(index[a])])


def net_of(node):
    return node.split("__", 1)[0].lower()


def cells(resistors, devices):
    rows = []
    for cell in CELLS:
        emitter = f"xoutput_e{cell}"
        ballast = [words for words in devices
                   if len(words) >= 4 and "rsil" in (word.lower() for word in words[4:6])
                   and net_of(words[1]) == emitter and net_of(words[2]) == PORT]
        if len(ballast) != 1:
            raise DensityError(f"expected one rsil from {emitter} to {PORT}, found {len(ballast)}")
        words = ballast[0]
        width = re.search(r"\bw=([0-9.]+)u", " ".join(words))
        if not width:
            raise DensityError(f"{words[0]}: no width")
        heads = 2 * RSIL_HEAD_OHM_UM / float(width.group(1))
        up = resistance(resistors, emitter, words[1])
        down = resistance(resistors, words[2], PORT)
        rows.append({"cell": cell, "up": up, "down": down, "total": up + down, "heads": heads,
                     "beyond": up + down - heads})
    return rows


def rst(rows, netlist):
    lines = [f"The following table gives, for each output cell, the resistance of the wiring "
             f"that resistance extraction finds between the bottom device's emitter and the "
             f"vss_out pin, on either side of the ballast, read by tools/emitter_wiring.py from "
             f"``{netlist}`` (``signoff extract rc/core_rc.toml core``). It includes the "
             f"ballast's two contact heads, which the extracted device leaves out; the next "
             f"column gives their resistance in the kit's model, and the last the wiring "
             f"beyond the ballast itself, which is to stay within {LIMIT_OHM:g} ohm."]
    lines = textwrap.wrap(" ".join(lines), 88, break_on_hyphens=False, break_long_words=False) + [""]
    body = [[f"{row['cell']}", f"{row['up']:.3f}", f"{row['down']:.3f}", f"{row['total']:.3f}",
             f"{row['heads']:.3f}", f"{row['beyond']:.3f}"] for row in rows]
    lines += list_table(["cell", "emitter to ballast (ohm)", "ballast to vss_out pin (ohm)",
                         "extracted (ohm)", "ballast heads (ohm)", "beyond the ballast (ohm)"], body)
    worst = max(row["beyond"] for row in rows)
    lines.append(f"The most is {worst:.2f} ohm"
                 + (f", over the {LIMIT_OHM:g} ohm." if worst > LIMIT_OHM else "."))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="emitter_wiring.py")
    parser.add_argument("netlist", help="core extracted with parasitics \"rc\"")
    parser.add_argument("--fill", help="write the table into this document between its markers")
    args = parser.parse_args(argv)
    try:
        resistors, devices = read_netlist(args.netlist)
        rows = cells(resistors, devices)
        text = rst(rows, args.netlist)
        if args.fill:
            fill(args.fill, text, "emitter-wiring table")
        else:
            print(text)
    except DensityError as error:
        print(f"emitter_wiring.py: {error}", file=sys.stderr)
        return 2
    return 1 if max(row["beyond"] for row in rows) > LIMIT_OHM else 0


if __name__ == "__main__":
    sys.exit(main())
