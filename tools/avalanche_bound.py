# ------------------------------------------------------------------------------
# avalanche_bound.py  Vcb where npn13G2 avalanche reaches M - 1 = 0.1
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
TARGET    = 0.1
TEMPS     = (-40.0, 27.0, 105.0)
NAMES     = ("avc1", "avc2", "tavc", "mc", "pc", "eaic", "tnom")


def parameters(library):
    """First value of each avalanche parameter in the kit's HBT model card."""
    text = Path(library).read_text(encoding="latin-1")
    values = {}
    for name in NAMES:
        match = re.search(rf"^\+\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
        if not match:
            raise ValueError(f"{library}: no parameter {name}")
        values[name] = float(match.group(1))
    return values


def built_in(p, temp):
    """VBIC temperature mapping of the collector-base built-in potential."""
    t_nom = p["tnom"] + 273.15
    t = temp + 273.15
    ratio = t / t_nom
    vt_nom = BOLTZMANN * t_nom / CHARGE
    vt = BOLTZMANN * t / CHARGE
    psio = 2 * vt_nom * np.log(np.exp(0.5 * p["pc"] / vt_nom) - 1)
    psiin = psio * ratio - 3 * vt * np.log(ratio) - p["eaic"] * (ratio - 1)
    return psiin + 2 * vt * np.log(0.5 * (1 + np.sqrt(1 + 4 * np.exp(-psiin / vt))))


def multiplication(p, vcb, temp):
    """M - 1 = avc1 v exp(-avc2(T) v^(mc - 1)), v = pc(T) + Vcb, smoothed at zero."""
    v = built_in(p, temp) + vcb
    smooth = 0.5 * (np.sqrt(v * v + 0.01) + v)
    avc2 = p["avc2"] * (1 + p["tavc"] * (temp - p["tnom"]))
    return p["avc1"] * smooth * np.exp(-avc2 * smooth ** (p["mc"] - 1))


def bound(p, temp, target=TARGET, low=0.5, high=6.0):
    if not multiplication(p, low, temp) < target < multiplication(p, high, temp):
        raise ValueError(f"M - 1 = {target} lies outside {low} to {high} V at {temp} C")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if multiplication(p, middle, temp) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: avalanche_bound.py HBT_MODEL_LIBRARY", file=sys.stderr)
        return 2
    p = parameters(argv[0])
    for temp in TEMPS:
        print(f"temp = {temp:g} C  pc = {built_in(p, temp):.3f} V  "
              f"vcb_bound = {bound(p, temp):.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
