# ------------------------------------------------------------------------------
# bench.py  model testbench: block runs, fit, model and transistor runs
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.common import MeasureError, tone_amplitude, tone_dbm, window_points
from measure.compression import compression_point, find_steps, step_windows, write_table
from measure.netlist import logical_lines
from measure.raw import RawError, read_raw
from model.fit import FitError, fit_stages, interstage, linear_model, model_card, model_figures

ROOT        = Path(__file__).resolve().parents[1]
FLAT_CORE   = ROOT / "build" / "core" / "core.spice"
TOP         = ROOT / "design" / "ribtankdriver.spice"
F0          = 2.45e9
R_REF       = 50.0
CARD_NAME   = "ribtankdriver"
CYCLES      = 20
STEP_CYCLES = 40

# the two stages' device prefixes in the flat core, and the net between them
DRIVER      = "xdriver"
CASCODE     = "xoutput"
INTERSTAGE  = "int"

# Available-power staircases in dBm, each step STEP_CYCLES long. The first
# three steps set the small-signal gain. The transistor run has 1 dB steps
# from well below P1dB (input P1dB lies between -7.4 and -5.7 dBm over the
# corners, -6.5 dBm under the ballast fault) to past it. The block runs reach
# past FIT_LIMIT_DB of compression, the cascode's referred to the input.
AMPLIFIER_STEPS = [-30.0, -27.0, -24.0] + [float(level) for level in range(-12, 1)]
DRIVER_STEPS    = [-30.0, -26.0, -22.0] + [float(level) for level in range(-18, 7, 2)]
CASCODE_STEPS   = [-30.0, -26.0, -22.0] + [float(level) for level in range(-18, 3, 2)]

# the idle stage's cut-off interstage terminal is named INTERSTAGE_IDLE
IDLE = "idle"

# edge of a PWL power step
EDGE = 1e-12

# series capacitor that keeps a port or an inductive stand-in off the DC bias
DC_BLOCK = 1e-6


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Stand-in cores
# ------------------------------------------------------------------------------

def core_body(path):
    """Port line and element lines of the core subcircuit in a netlist."""
    if not path.is_file():
        raise BenchError(f"{path}: no such netlist, run make core-netlist")
    ports, body = None, []
    for line in logical_lines(path.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "core":
            ports = line
        elif ports and words[0].lower() == ".ends":
            return ports, body
        elif ports:
            body.append(line)
    raise BenchError(f"{path}: no complete .subckt core")


def element_nets(line):
    words = line.split()
    if words[0][0] in "xX":
        nets = [word for word in words[1:] if "=" not in word][:-1]
    else:
        nets = words[1:3]
    return [net.lower() for net in nets]


def stand_in_core(idle, replacement, netlist):
    """The flat schematic core with one stage idle, the stand-in lines and the wire capacitance.

    The idle stage keeps its bias and supply current, because both stages
    share the bias lines and vccf, but its interstage terminal is cut off
    and ended in R_REF. Every extracted capacitor whose nets are both in
    the block is placed. The interstage net's own capacitance is kept on
    the driver's side only, so that the two blocks count it once between
    them.
    """
    ports, body = core_body(FLAT_CORE)
    cut = f"{INTERSTAGE}_{IDLE}"
    lines, moved = [ports], 0
    for line in body:
        if line.lower().startswith(idle + "_"):
            words = line.split()
            line = " ".join(cut if word == INTERSTAGE else word for word in words)
            moved += line != " ".join(words)
        lines.append(line)
    if not moved:
        raise BenchError(f"{FLAT_CORE}: no device of {idle} on the {INTERSTAGE} net")
    # the driver's collector carries DC, the cascode's input is a capacitor
    if idle == DRIVER:
        ending = [f"C{IDLE}_dc {cut} {IDLE}_r {DC_BLOCK:g}", f"R{IDLE} {IDLE}_r vss_out {R_REF:g}"]
    else:
        ending = [f"R{IDLE} {cut} vss_out {R_REF:g}"]
    lines += [f"* {idle} idle, its {INTERSTAGE} terminal in {R_REF:g} ohm"] + ending + replacement

    nets = {net for line in lines[1:] if not line.startswith("*") for net in element_nets(line)}
    if idle == DRIVER:
        nets.discard(INTERSTAGE)
    _, extracted = core_body(netlist)
    wiring = [line for line in extracted
              if line[0] in "cC" and all(net in nets for net in element_nets(line))]
    if wiring:
        lines += ["* wire capacitance of the extracted core"] + wiring
    return "\n".join(lines + [".ends core"]) + "\n"


def series_impedance(name, node, impedance, ground="vss_out"):
    """Series R with C or L from node to ground, exact at F0. Returns the lines and the R's node."""
    resistance, reactance = impedance.real, impedance.imag
    if resistance <= 0:
        raise BenchError(f"{name}: impedance {impedance:.4g} ohm has no positive real part")
    omega = 2 * math.pi * F0
    inner = f"{name}_r"
    if reactance < 0:
        lines = [f"C{name} {node} {inner} {-1 / (omega * reactance):.6g}"]
    else:
        lines = [f"C{name}_dc {node} {name}_l {DC_BLOCK:g}",
                 f"L{name} {name}_l {inner} {max(reactance, 1e-3) / omega:.6g}"]
    lines.append(f"R{name} {inner} {ground} {resistance:.6g}")
    return lines, inner


def shunt_admittance(name, node, impedance, ground="vss_out"):
    """Parallel R with C or L from node to ground, exact at F0."""
    admittance = 1 / impedance
    conductance, susceptance = admittance.real, admittance.imag
    if conductance <= 0:
        raise BenchError(f"{name}: impedance {impedance:.4g} ohm has no positive real part")
    omega = 2 * math.pi * F0
    lines = [f"R{name} {node} {ground} {1 / conductance:.6g}"]
    if susceptance > 0:
        lines.append(f"C{name} {node} {ground} {susceptance / omega:.6g}")
    elif susceptance < 0:
        lines.append(f"C{name}_dc {node} {name}_l {DC_BLOCK:g}")
        lines.append(f"L{name} {name}_l {ground} {-1 / (omega * susceptance):.6g}")
    return lines


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

SOURCES = """
* supply, enable and reference
Vvcc   vcc    0  {vdd}
Ven    en_src 0  {vdd}
Ren    en_src en 1k
Xiref  iref_src 0 iref_source
Viref  iref_src iref 0

Xdut rfin rfout vcc 0 0 en iref ribtankdriver
"""


@dataclass
class Files:
    header: Path
    netlist: Path
    cells: Path


def transistor_preamble(title, files):
    return f"""* {title}

.include {files.header}
.include {files.netlist}
.include {TOP}
.include {ROOT}/benches/reference.inc
""" + SOURCES


def block_preamble(title, files, core):
    return f"""* {title}

.include {files.header}
.include {files.cells}
.include {TOP}
.include {ROOT}/benches/reference.inc

{core}""" + SOURCES


def staircase(levels):
    """Stepped available power on node pav, STEP_CYCLES cycles a step.

    The truncation error is held to trtol = 3, because with the default the
    cascode block's idle driver stopped with a time step too small at fast_hot.
    """
    step = STEP_CYCLES / F0
    points = [f"0 {levels[0]:g}"]
    for number, level in enumerate(levels[1:], start=1):
        points.append(f"{number * step - EDGE:.6g} {levels[number - 1]:g}")
        points.append(f"{number * step:.6g} {level:g}")
    body = "\n+ ".join(" ".join(points[index:index + 4]) for index in range(0, len(points), 4))
    return f"""
.param f0 = {F0:g}
Vpav pav 0 pwl(
+ {body})
.option trtol=3
.tran 8p {len(levels) * step:.6g}
"""


RF_PORTS = """
Bsrc   src 0 v = sqrt(8 * 50 * 1m * pow(10, v(pav) / 10)) * sin(2 * pi * f0 * time)
Rsrc   src rf_s 50
Vsense rf_s rfin 0
Rload  rfout 0 50
"""


def control(name, vectors):
    return f"""
.control
save time v(pav) {' '.join(vectors)}
run
write {name}.raw
.endc
.end
"""


def sp_control(name):
    return f"""
.control
sp lin 3 2.44e9 2.46e9
write {name}.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
"""


# ---------------------------------------------------------------- amplifier
def transistor_steps_deck(files, levels):
    return (transistor_preamble("transistor_steps.sp  stepped-power run of the transistors", files)
            + staircase(levels) + RF_PORTS + control("transistor_steps", ["v(rfout)"]))


def model_steps_deck(card, levels):
    return (f"* model_steps.sp  stepped-power run of the composed Verilog-A model\n\n{card}\n"
            f"Ndut rfin rfout 0 {CARD_NAME}\n" + staircase(levels) + RF_PORTS
            + control("model_steps", ["v(rfout)"]))


# ---------------------------------------------------------------- driver block
def driver_sp_deck(files):
    core = stand_in_core(CASCODE, [
        "* port 2 at the interstage",
        f"Cport {INTERSTAGE} port {DC_BLOCK:g}",
        "Vport port vss_out dc 0 ac 1 portnum 2 z0 50",
    ], files.netlist)
    return (block_preamble("driver_sp.sp  driver block, two-port at 2.45 GHz", files, core)
            + "\nV1    rfin  0 dc 0 ac 1 portnum 1 z0 50\nRload rfout 0 50\n" + sp_control("driver_sp"))


def driver_steps_deck(files, load, levels):
    lines, node = series_impedance("load", INTERSTAGE, load)
    core = stand_in_core(CASCODE, ["* the cascode's input impedance at 2.45 GHz"] + lines, files.netlist)
    deck = (block_preamble("driver_steps.sp  driver block, stepped power", files, core)
            + staircase(levels) + RF_PORTS + control("driver_steps", [f"v(xdut.xcore.{node})"]))
    return deck, f"v(xdut.xcore.{node})"


# ---------------------------------------------------------------- cascode block
def cascode_sp_deck(files):
    core = stand_in_core(DRIVER, [
        "* port 1 at the interstage",
        f"Vport {INTERSTAGE} vss_out dc 0 ac 1 portnum 1 z0 50",
    ], files.netlist)
    return (block_preamble("cascode_sp.sp  cascode block, two-port at 2.45 GHz", files, core)
            + "\nRsrc rfin  0 50\nV2   rfout 0 dc 0 ac 1 portnum 2 z0 50\n" + sp_control("cascode_sp"))


def cascode_steps_deck(files, source, levels):
    # The Norton source sits inside the core and reads the deck's staircase,
    # so pav is made a global node.
    resistance = 1 / (1 / source).real
    core = stand_in_core(DRIVER, [
        "* the driver as a Norton source of its output impedance at 2.45 GHz",
        f"Bdriver vss_out {INTERSTAGE} i = sqrt(8 * 1m * pow(10, v(pav) / 10) / {resistance:.6g})"
        " * sin(2 * pi * f0 * time)",
    ] + shunt_admittance("source", INTERSTAGE, source), files.netlist)
    return (block_preamble("cascode_steps.sp  cascode block, stepped power", files, ".global pav\n" + core)
            + staircase(levels) + "\nRsrc  rfin  0 50\nRload rfout 0 50\n"
            + control("cascode_steps", ["v(rfout)"]))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    raw = folder / f"{name}.raw"
    deck.write_text(text)
    raw.unlink(missing_ok=True)
    with log.open("w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"ngspice stopped with status {done.returncode} on {deck.name}, see {log}")
    errors = [line for line in log.read_text(errors="replace").splitlines()
              if line.lower().startswith("error") or "timestep too small" in line.lower()]
    if errors:
        raise BenchError(f"{deck.name}: {errors[0].strip()}")
    return read_raw(raw)


def two_port(vectors):
    """S-matrix at F0 from an .sp sweep."""
    frequency = np.real(np.asarray(vectors["frequency"]))
    index = int(np.argmin(np.abs(frequency - F0)))
    if abs(frequency[index] - F0) > 1.0:
        raise BenchError(f"the S-parameter sweep has no point at {F0 / 1e9:g} GHz")
    return np.array([[vectors["s_1_1"][index], vectors["s_1_2"][index]],
                     [vectors["s_2_1"][index], vectors["s_2_2"][index]]], dtype=complex)


def step_table(vectors, node, resistance, levels):
    """Available power, delivered power and gain of each step."""
    time = vectors["time"]
    steps = find_steps(time, vectors["v(pav)"])
    if len(steps) != len(levels):
        raise BenchError(f"{len(steps)} of {len(levels)} power steps were simulated")
    windows = step_windows(steps, F0, CYCLES)
    pav, pout = [], []
    for step, (t_start, t_stop) in zip(steps, windows):
        points = window_points(t_start, t_stop, F0)
        pav.append(step.pav_dbm)
        pout.append(tone_dbm(tone_amplitude(time, vectors[node], F0, t_start, t_stop, points), resistance))
    pav, pout = np.array(pav), np.array(pout)
    if not np.allclose(pav, levels, atol=1e-3):
        raise BenchError(f"the staircase ran at {pav.round(3).tolist()} dBm, not at the levels asked")
    return {"pav": pav, "pout": pout, "gain": pout - pav}


def stepped(folder, name, text, node, resistance, levels):
    table = step_table(simulate(folder, name, text), node, resistance, levels)
    write_table(folder / f"{name}.csv", table)
    return table


def p1db(table):
    _, crossing = compression_point(table)
    return crossing.at(table["pout"])


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run this bench through signoff")
    folder, header, netlist = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    return folder, header, netlist


def cells_without_core(netlist, target):
    """The bench's cells less the extracted core, for the stand-in cores."""
    kept, inside = [], False
    for line in netlist.read_text().splitlines():
        if re.match(r"\s*\.subckt\s+core\b", line, re.I):
            inside = True
        elif inside and re.match(r"\s*\.ends\b", line, re.I):
            inside = False
            continue
        if not inside:
            kept.append(line)
    target.write_text("\n".join(kept) + "\n")
    return target


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run():
    folder, header, netlist = environment()
    files = Files(header, netlist, cells_without_core(netlist, folder / "block_cells.spice"))

    # block two-ports and the interstage impedances
    driver_s = two_port(simulate(folder, "driver_sp", driver_sp_deck(files)))
    cascode_s = two_port(simulate(folder, "cascode_sp", cascode_sp_deck(files)))
    linear = linear_model(driver_s, cascode_s)
    stages = interstage(driver_s, cascode_s)

    # block compression, each stage with the other's impedance
    deck, node = driver_steps_deck(files, stages.cascode_input, DRIVER_STEPS)
    driver = stepped(folder, "driver_steps", deck, node, stages.cascode_input.real, DRIVER_STEPS)
    cascode_levels = [level + linear.driver_gain_db for level in CASCODE_STEPS]
    cascode = stepped(folder, "cascode_steps", cascode_steps_deck(files, stages.driver_output, cascode_levels),
                      "v(rfout)", R_REF, cascode_levels)

    model = fit_stages(linear, driver, cascode)
    card = model_card(CARD_NAME, model)
    (folder / "model_card.spice").write_text(card)

    # the composed model and the whole amplifier's transistors
    composed = stepped(folder, "model_steps", model_steps_deck(card, AMPLIFIER_STEPS),
                       "v(rfout)", R_REF, AMPLIFIER_STEPS)
    transistors = stepped(folder, "transistor_steps", transistor_steps_deck(files, AMPLIFIER_STEPS),
                          "v(rfout)", R_REF, AMPLIFIER_STEPS)

    model_p1db = p1db(composed)
    transistor_p1db = p1db(transistors)
    result = {
        "p1db_dbm":            model_p1db,
        "p1db_error_db":       abs(model_p1db - transistor_p1db),
        "p1db_transistor_dbm": transistor_p1db,
        "gain_transistor_db":  compression_point(transistors)[0],
    }
    result.update(model_figures(model))
    return result


def main():
    try:
        result = run()
    except (BenchError, FitError, MeasureError, RawError, OSError) as error:
        print(f"model.bench: error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if not np.isfinite(value):
            print(f"model.bench: error: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
