# ------------------------------------------------------------------------------
# bench.py  model testbench: block runs, fit, model and transistor runs
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.common import MeasureError
from measure.compression import compression_point, power_table, write_table
from measure.raw import RawError, read_raw
from measure.sparams import network_from_raw
from model.fit import FitError, Ports, figures, fit_rapp, model_card

ROOT      = Path(__file__).resolve().parents[1]
F0        = 2.45e9
R_REF     = 50.0
CARD_NAME = "ribtankdriver"

# available-power staircases in dBm: start, step, count
SHORT_SWEEP = (-28, 2, 15)
FULL_SWEEP  = (-30, 1, 37)


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def transistor_preamble(title, header, netlist):
    return f"""* {title}

.include {header}
.include {netlist}
.include {ROOT}/design/ribtankdriver.spice
.include {ROOT}/benches/reference.inc

* supply, enable and reference
Vvcc   vcc    0  {{vdd}}
Ven    en_src 0  {{vdd}}
Ren    en_src en 1k
Xiref  iref_src 0 iref_source
Viref  iref_src iref 0
"""


def sparams_deck(header, netlist):
    return transistor_preamble("model_sp.sp  gain and port resistances at 2.45 GHz", header, netlist) + """
V1 rfin  0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 1 portnum 2 z0 50

Xdut rfin rfout vcc 0 0 en iref ribtankdriver

.control
sp lin 5 2.40e9 2.50e9
write model_sp.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
"""


def stepped_power(name, sweep):
    """The staircase, its run and the vectors that the measurement reads."""
    start, step, count = sweep
    return f"""
.param f0     = {F0:g}
.param tstep  = {{40 / f0}}
.param pstart = {start}
.param pstep  = {step}
.param nsteps = {count}

.include {ROOT}/benches/stepped_power.inc

.control
save time v(pav) v(rfin) v(rfout) i(vsense)
run
write {name}.raw
.endc
.end
"""


def transistor_steps_deck(name, sweep, header, netlist):
    return (transistor_preamble(f"{name}.sp  stepped-power run of the transistors", header, netlist)
            + "\nXdut rfin rfout vcc 0 0 en iref ribtankdriver\n" + stepped_power(name, sweep))


def model_steps_deck(name, sweep, card):
    return f"""* {name}.sp  stepped-power run of the fitted Verilog-A model

{card}
Ndut rfin rfout 0 {CARD_NAME}
""" + stepped_power(name, sweep)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    raw = folder / f"{name}.raw"
    deck.write_text(text)
    raw.unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log.open("w"),
                          stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"ngspice stopped with status {done.returncode} on {deck.name}, see {log}")
    errors = [line for line in log.read_text(errors="replace").splitlines()
              if line.lower().startswith("error") or "timestep too small" in line.lower()]
    if errors:
        raise BenchError(f"{deck.name}: {errors[0].strip()}")
    return read_raw(raw)


def port_figures(vectors):
    """|S21| in dB and the port resistances at F0."""
    network = network_from_raw(vectors)
    index = int(np.argmin(np.abs(network.f - F0)))
    if abs(network.f[index] - F0) > 1.0:
        raise BenchError(f"the S-parameter sweep has no point at {F0 / 1e9:g} GHz")
    s11, s21, s22 = network.s[index, 0, 0], network.s[index, 1, 0], network.s[index, 1, 1]
    return Ports(gain_db=float(20 * np.log10(abs(s21))), input_resistance=port_resistance(s11),
                 output_resistance=port_resistance(s22), reference_resistance=R_REF)


def port_resistance(reflection):
    """Resistance with the port's return loss, on the side of R_REF that its real part lies."""
    magnitude = abs(reflection)
    if magnitude >= 1.0:
        raise BenchError(f"port reflection {magnitude:.4g} is not below 1, the port is active")
    ratio = (1.0 + magnitude) / (1.0 - magnitude)
    return R_REF * ratio if np.real(reflection) >= 0 else R_REF / ratio


def stepped(folder, name, text, sweep):
    vectors = simulate(folder, name, text)
    table, _ = power_table(vectors)
    if len(table["pav"]) != sweep[2]:
        raise BenchError(f"{name}: {len(table['pav'])} of {sweep[2]} power steps were simulated")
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


def run():
    folder, header, netlist = environment()

    # block runs: small-signal gain and ports, then a short compression sweep
    ports = port_figures(simulate(folder, "model_sp", sparams_deck(header, netlist)))
    short = stepped(folder, "model_short",
                    transistor_steps_deck("model_short", SHORT_SWEEP, header, netlist), SHORT_SWEEP)

    fit = fit_rapp(short["pav"], short["gain"], ports)
    card = model_card(CARD_NAME, ports, fit)
    (folder / "model_card.spice").write_text(card)

    # the fitted model and the transistors in one stepped-power testbench
    model = stepped(folder, "model_steps", model_steps_deck("model_steps", FULL_SWEEP, card), FULL_SWEEP)
    transistors = stepped(folder, "transistor_steps",
                          transistor_steps_deck("transistor_steps", FULL_SWEEP, header, netlist), FULL_SWEEP)

    model_p1db = p1db(model)
    transistor_p1db = p1db(transistors)
    result = {
        "p1db_dbm":            model_p1db,
        "p1db_error_db":       abs(model_p1db - transistor_p1db),
        "p1db_transistor_dbm": transistor_p1db,
        "p1db_short_dbm":      p1db(short),
    }
    result.update(figures(ports, fit))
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
