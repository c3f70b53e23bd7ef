# ------------------------------------------------------------------------------
# test_model_fit.py  stage fits, composition and the compiled model
# ------------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from measure.compression import compression_point, write_table
from model.fit import (KNOTS, FitError, Model, Table, cascode_drive, compression_db, driver_drive,
                       fit_stages, fit_table, impedance, interstage, linear_model, model_card,
                       model_from_card, output_dbm, port_resistance, read_table, voltage_gains)

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
STEPS = np.array([-30.0, -26.0, -22.0] + list(np.arange(-18.0, 7.0, 2.0)))
FINE = np.arange(-30.0, 6.01, 0.05)

# a known two-stage amplifier: port and interstage impedances, gains, AM-AM
INPUT_IMPEDANCE   = 47.0
DRIVER_OUTPUT     = 240.0 - 60.0j
CASCODE_INPUT     = 60.0 - 110.0j
OUTPUT_IMPEDANCE  = 42.0
DRIVER_GAIN_DB    = 2.0
CASCODE_GAIN_DB   = 18.0


def soft(saturation, knee):
    """Rapp curve, the known stages' AM-AM."""
    def curve(drive):
        drive = np.asarray(drive, dtype=float)
        return drive / (1.0 + (np.abs(drive) / saturation) ** (2.0 * knee)) ** (0.5 / knee)
    return curve


DRIVER_CURVE  = soft(1.6, 1.1)
CASCODE_CURVE = soft(2.9, 2.0)


def reflection(value, z0=50.0):
    return (value - z0) / (value + z0)


def known_two_ports():
    """Unilateral two-ports of the known stages, each with a 50 ohm port on its far side."""
    source = reflection(DRIVER_OUTPUT)
    load = reflection(CASCODE_INPUT)
    driver_s21 = math.sqrt(10 ** (DRIVER_GAIN_DB / 10) * (1 - abs(source) ** 2))
    cascode_s21 = (math.sqrt(10 ** (CASCODE_GAIN_DB / 10) / (1 - abs(source) ** 2))
                   * abs(1 - load * source))
    driver = np.array([[reflection(INPUT_IMPEDANCE), 0.0], [driver_s21, source]], dtype=complex)
    cascode = np.array([[load, 0.0], [cascode_s21 * np.exp(0.7j), reflection(OUTPUT_IMPEDANCE)]],
                       dtype=complex)
    return driver, cascode


def known_model():
    driver, cascode = known_two_ports()
    return replace(linear_model(driver, cascode), driver=DRIVER_CURVE, cascode=CASCODE_CURVE)


def block_curves(model, gain_db=(-1.0, 17.9)):
    """The stages' gain at the block steps, each with its own small-signal offset."""
    driver = gain_db[0] + compression_db(driver_drive(STEPS, model), model.driver)
    cascode = gain_db[1] + compression_db(cascode_drive(STEPS, model), model.cascode)
    return ({"pav": STEPS, "gain": driver, "pout": STEPS + driver},
            {"pav": STEPS, "gain": cascode, "pout": STEPS + cascode})


def p1db(model):
    pout = output_dbm(FINE, model)
    _, crossing = compression_point({"pav": FINE, "pout": pout, "gain": pout - FINE})
    return crossing.at(pout)


def linear_table(top=4.0):
    drives = np.geomspace(top / 8, top, KNOTS)
    return Table(drives, drives.copy())


# ------------------------------------------------------------------------------
# Linear composition
# ------------------------------------------------------------------------------

def test_known_stages_are_recovered():
    model = known_model()
    assert model.driver_gain_db == pytest.approx(DRIVER_GAIN_DB, abs=1e-9)
    assert model.cascode_gain_db == pytest.approx(CASCODE_GAIN_DB, abs=1e-9)
    assert model.driver_output_resistance == pytest.approx(DRIVER_OUTPUT.real)
    assert model.cascode_input_resistance == pytest.approx(CASCODE_INPUT.real)
    assert model.input_resistance == pytest.approx(INPUT_IMPEDANCE)
    assert model.output_resistance == pytest.approx(OUTPUT_IMPEDANCE)


def test_interstage_impedances():
    stages = interstage(*known_two_ports())
    assert stages.driver_output == pytest.approx(DRIVER_OUTPUT)
    assert stages.cascode_input == pytest.approx(CASCODE_INPUT)


def test_composed_gain_is_the_cascade():
    import skrf

    driver = np.array([[0.1 + 0.05j, 0.02 - 0.01j], [0.9 - 0.8j, 0.6 - 0.1j]])
    cascode = np.array([[0.5 - 0.4j, 0.03 + 0.03j], [-8.0 - 1.0j, 0.2 + 0.1j]])
    frequency = skrf.Frequency(2.45, 2.45, 1, unit="GHz")
    cascade = skrf.Network(frequency=frequency, s=driver[None]) ** skrf.Network(frequency=frequency,
                                                                               s=cascode[None])
    model = linear_model(driver, cascode)
    assert model.gain_db == pytest.approx(20 * np.log10(abs(cascade.s[0, 1, 0])), abs=1e-9)
    assert model.input_resistance == pytest.approx(port_resistance(cascade.s[0, 0, 0]), rel=1e-9)
    assert model.output_resistance == pytest.approx(port_resistance(cascade.s[0, 1, 1]), rel=1e-9)


def test_voltage_gains_give_the_two_port_gain():
    model = known_model()
    driver, cascode = voltage_gains(model)
    r_ref = model.reference_resistance
    rfin = model.input_resistance / (model.input_resistance + r_ref)
    inter = model.cascode_input_resistance / (model.driver_output_resistance + model.cascode_input_resistance)
    rfout = r_ref / (model.output_resistance + r_ref)
    s21 = 2 * rfin * driver * inter * cascode * rfout
    assert 20 * math.log10(s21) == pytest.approx(model.gain_db, abs=1e-9)


def test_port_resistance_keeps_the_return_loss():
    assert port_resistance(1 / 3) == pytest.approx(100.0)
    assert port_resistance(-1 / 3) == pytest.approx(25.0)
    assert port_resistance(0.2 + 0.2j) == pytest.approx(50.0 * (1 + math.sqrt(0.08)) / (1 - math.sqrt(0.08)))
    assert impedance(reflection(30 - 20j)) == pytest.approx(30 - 20j)


@pytest.mark.parametrize("stage, index", [(0, (1, 1)), (1, (0, 0))])
def test_active_interstage_fails(stage, index):
    ports = list(known_two_ports())
    ports[stage][index] = 1.02
    with pytest.raises(FitError, match="active"):
        linear_model(*ports)


def test_garbled_two_port_fails():
    driver, cascode = known_two_ports()
    driver[1, 0] = np.nan
    with pytest.raises(FitError, match="finite"):
        linear_model(driver, cascode)


# ------------------------------------------------------------------------------
# AM-AM tables
# ------------------------------------------------------------------------------

def test_small_drive_is_uncompressed():
    assert compression_db(1e-4, linear_table())[0] == pytest.approx(0.0, abs=1e-9)


def test_flat_table_is_the_limiter():
    # describing function of an ideal limiter driven to twice its level
    drives = np.linspace(1.0, 8.0, KNOTS)
    limiter = Table(drives, np.concatenate(([1.0], np.ones(KNOTS - 1))))
    ratio = 0.5
    clipper = (2 / math.pi) * (math.asin(ratio) + ratio * math.sqrt(1 - ratio ** 2))
    assert compression_db(2.0, limiter)[0] == pytest.approx(20 * math.log10(clipper), abs=1e-3)


def test_table_is_odd_and_extends_its_last_slope():
    table = Table(np.arange(1.0, KNOTS + 1), np.arange(1.0, KNOTS + 1) * 0.5 + 0.5)
    assert table(-3.0) == pytest.approx(-table(3.0))
    assert table(KNOTS + 2.0) == pytest.approx(table(KNOTS) + 1.0)
    assert table(0.5) == pytest.approx(0.5)


@pytest.mark.parametrize("drives, sources, message", [
    (np.arange(1.0, KNOTS), np.arange(1.0, KNOTS), "knots"),
    (np.arange(KNOTS, 0.0, -1.0), np.arange(1.0, KNOTS + 1), "do not rise"),
])
def test_garbled_table_fails(drives, sources, message):
    with pytest.raises(FitError, match=message):
        Table(drives, sources)


@pytest.mark.parametrize("curve", [soft(1.6, 1.1), soft(3.0, 3.0), soft(2.2, 1.5)])
def test_table_follows_a_known_curve(curve):
    model = known_model()
    drives = driver_drive(STEPS, model)
    known = compression_db(drives, curve)
    table = fit_table(STEPS, 5.0 + known, lambda levels: driver_drive(levels, model))
    assert table.rms_error_db < 0.015
    assert np.all(np.diff(table.sources) >= 0)
    fitted = known > -4.0
    assert np.max(np.abs(compression_db(drives, table) - known)[fitted]) < 0.04


def test_uncompressed_stage_stays_linear():
    model = known_model()
    gain = np.full_like(STEPS, 3.0)
    table = fit_table(STEPS, gain, lambda levels: driver_drive(levels, model))
    assert table.sources == pytest.approx(table.drives, rel=1e-6)


@pytest.mark.parametrize("pav, gain, message", [
    ([-30, -29, -28, -27], [20, 20, 19, 18], "at least 5"),
    ([-30, -29, -28, -27, -26], [20, 20, float("nan"), 18, 17], "finite"),
    ([-30, -28, -29, -27, -26], [20, 20, 20, 18, 17], "does not rise"),
    ([-30, -29, -28, -27, -26], [20, 20, 20, 18], "shape"),
    ([-30, -29, -28, -27, -26, -25], [20, 20, 20, 10, 5, 0], "before 4 dB"),
])
def test_garbled_curve_fails(pav, gain, message):
    model = known_model()
    with pytest.raises(FitError, match=message):
        fit_table(np.array(pav, dtype=float), np.array(gain, dtype=float),
                  lambda levels: driver_drive(levels, model))


# ------------------------------------------------------------------------------
# Two-stage composition
# ------------------------------------------------------------------------------

def test_known_composition_is_recovered():
    known = known_model()
    driver, cascode = block_curves(known)
    fitted = fit_stages(replace(known, driver=None, cascode=None), driver, cascode)

    assert fitted.gain_db == pytest.approx(DRIVER_GAIN_DB + CASCODE_GAIN_DB, abs=1e-9)
    for table, curve in ((fitted.driver, DRIVER_CURVE), (fitted.cascode, CASCODE_CURVE)):
        assert table.sources == pytest.approx(curve(table.drives), rel=0.02)
    assert p1db(fitted) == pytest.approx(p1db(known), abs=0.1)


def test_limiting_cascode_sets_p1db():
    # a linear driver into an ideal limiter of level 2 V: the limiter's
    # describing function is 1 dB down where level / drive = ratio
    level = 2.0
    known = replace(known_model(), driver=linear_table(50.0),
                    cascode=Table(np.linspace(level, 8 * level, KNOTS), np.full(KNOTS, level)))
    low, high = 0.0, 1.0
    for _ in range(60):
        ratio = (low + high) / 2
        gain = (2 / math.pi) * (math.asin(ratio) + ratio * math.sqrt(1 - ratio ** 2))
        low, high = (ratio, high) if gain < 10 ** (-1 / 20) else (low, ratio)
    peak = 10 ** (-1 / 20) * level / ratio * 50.0 / (known.output_resistance + 50.0)
    assert p1db(known) == pytest.approx(10 * math.log10(peak ** 2 / 100.0 / 1e-3), abs=0.02)


def test_driver_compression_counts():
    known = known_model()
    linear = replace(known, driver=linear_table(20.0))
    assert p1db(linear) > p1db(known) + 0.5


# ------------------------------------------------------------------------------
# Tables and cards
# ------------------------------------------------------------------------------

def test_table_round_trip(tmp_path):
    known = known_model()
    driver, _ = block_curves(known)
    write_table(tmp_path / "table.csv", driver)
    pav, gain = read_table(tmp_path / "table.csv")
    assert gain == pytest.approx(driver["gain"], abs=1e-5)


def test_garbled_table_file_fails():
    with pytest.raises(FitError, match="not a number"):
        read_table(CASES / "compression_garbled.csv")


def test_table_without_columns_fails(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("pin,pout\n-30,-5\n")
    with pytest.raises(FitError, match="no pav_dbm and gain_db"):
        read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FitError, match="No such file"):
        read_table(tmp_path / "none.csv")


def fitted_known():
    known = known_model()
    return fit_stages(replace(known, driver=None, cascode=None), *block_curves(known))


def test_card_round_trip(tmp_path):
    sys.path.insert(0, str(ROOT / "tools"))
    from model_curves import read_card
    model = fitted_known()
    path = tmp_path / "card.spice"
    path.write_text(model_card("ribtankdriver", model))
    again = model_from_card(read_card(path))
    assert again.gain_db == pytest.approx(model.gain_db, abs=1e-4)
    assert again.cascode.sources == pytest.approx(model.cascode.sources, rel=1e-5)
    assert p1db(again) == pytest.approx(p1db(model), abs=1e-3)


def test_garbled_card_fails(tmp_path):
    sys.path.insert(0, str(ROOT / "tools"))
    from model_curves import CurvesError, read_card
    path = tmp_path / "card.spice"
    path.write_text(".model ribtankdriver ribtankdriver_model gain_db=24 driver_drive1=1.5\n")
    with pytest.raises(CurvesError, match="lacks"):
        read_card(path)


# ------------------------------------------------------------------------------
# Compiled model
# ------------------------------------------------------------------------------

def test_compiled_model_follows_its_equations(tmp_path):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on this machine")
    osdi = tmp_path / "ribtankdriver.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "ribtankdriver.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    (tmp_path / ".spiceinit").write_text(f"osdi {osdi}\n")

    model = fitted_known()
    (tmp_path / "dc.sp").write_text(f"""* dc transfer of the compiled model
{model_card("rtd", model)}
Vsrc src 0 0
Rsrc src rfin 50
Ndut rfin rfout 0 rtd
Rload rfout 0 50
.options reltol=1e-7 abstol=1e-15 vntol=1e-12
.control
dc vsrc -1.5 1.5 0.005
wrdata dc.txt v(rfin) v(rfout)
.endc
.end
""")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    subprocess.run(["ngspice", "-b", "dc.sp"], cwd=tmp_path, check=True, capture_output=True,
                   env=environment)

    data = np.loadtxt(tmp_path / "dc.txt")
    vin, vout = data[:, 1], data[:, 3]
    driver, cascode = voltage_gains(model)
    inter = (model.driver(driver * vin) * model.cascode_input_resistance
             / (model.driver_output_resistance + model.cascode_input_resistance))
    expected = model.cascode(cascode * inter) * 50.0 / (model.output_resistance + 50.0)
    assert np.max(np.abs(vout)) > model.cascode.sources[-2] * 0.5
    assert np.allclose(vout, expected, atol=1e-6)
    assert np.allclose(vin, np.linspace(-1.5, 1.5, len(vin)) * model.input_resistance
                       / (model.input_resistance + 50.0), atol=1e-9)


# ------------------------------------------------------------------------------
# Block testbenches
# ------------------------------------------------------------------------------

FLAT = """* flat core
.subckt core vcc vss vss_out en iref in coll out
Xdriver_XQ1 int in xdriver_e vss_out npn13G2 Nx=8
Xdriver_XR2 vccf int vss_out rppd w=10u l=10.05u m=1 b=0
Xdriver_XR4 xdriver_e vss vss_out rsil w=10u l=18.7u m=1 b=0
Xoutput_XC1 int vb_out cap_cmim w=30u l=30u m=1
Xoutput_XQ1 coll vb_out xoutput_e1 vss_out npn13G2 Nx=10
Xbias_XR4 xbias_bline vb_out vss_out rppd w=1u l=2u m=1 b=0
.ends
"""

EXTRACTED = """* core, extracted by Magic
.subckt core vcc vss vss_out en iref in coll out
X0 int in xdriver_e vss_out npn13g2 nx=8
Cw0 int vss_out 2e-14
Cw1 coll vss_out 9e-14
Cw2 xdriver_e vss 4e-14
Cw3 int xoutput_e1 1e-17
Cw4 vb_out vss_out 1.2e-13
Cw5 net_5_2 vss_out 2e-14
.ends core
"""


@pytest.fixture
def cores(tmp_path, monkeypatch):
    from model import bench
    flat = tmp_path / "flat.spice"
    flat.write_text(FLAT)
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(EXTRACTED)
    monkeypatch.setattr(bench, "FLAT_CORE", flat)
    return bench, extracted


def elements(text):
    return {line.split()[0] for line in text.splitlines() if line and line[0] in "XCxc"}


DEVICES = {"Xdriver_XQ1", "Xdriver_XR2", "Xdriver_XR4", "Xoutput_XC1", "Xoutput_XQ1", "Xbias_XR4"}


def test_driver_block_keeps_the_interstage_wiring(cores):
    bench, extracted = cores
    text = bench.stand_in_core(bench.CASCODE, ["Rload int vss_out 60"], extracted)
    assert elements(text) == DEVICES | {"Cw0", "Cw1", "Cw2", "Cw3", "Cw4"}
    assert "Xoutput_XC1 int_idle vb_out cap_cmim w=30u l=30u m=1" in text
    assert "Ridle int_idle vss_out 50" in text
    assert "Rload int vss_out 60" in text
    assert text.splitlines()[0].startswith(".subckt core vcc")
    assert text.rstrip().endswith(".ends core")


def test_cascode_block_leaves_the_interstage_to_the_driver(cores):
    bench, extracted = cores
    text = bench.stand_in_core(bench.DRIVER, [], extracted)
    assert elements(text) == DEVICES | {"Cw1", "Cw2", "Cw4", "Cidle_dc"}
    assert "Xdriver_XQ1 int_idle in xdriver_e vss_out npn13G2 Nx=8" in text
    assert "Xoutput_XC1 int vb_out cap_cmim w=30u l=30u m=1" in text


def test_missing_stage_fails(cores):
    bench, extracted = cores
    with pytest.raises(bench.BenchError, match="no device of xclamp"):
        bench.stand_in_core("xclamp", [], extracted)


def test_missing_core_fails(tmp_path):
    from model import bench
    path = tmp_path / "none.spice"
    path.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(bench.BenchError, match="no complete .subckt core"):
        bench.core_body(path)


@pytest.mark.parametrize("value", [63.3 - 109.2j, 20.0 + 35.0j])
def test_stand_in_impedances_are_exact_at_f0(value):
    from model import bench
    omega = 2 * math.pi * bench.F0

    def element(lines, kind):
        return sum(float(line.split()[3]) for line in lines if line[0] == kind and "_dc" not in line)

    series, _ = bench.series_impedance("load", "int", value)
    inductance, capacitance = element(series, "L"), element(series, "C")
    reactance = omega * inductance - (1 / (omega * capacitance) if capacitance else 0.0)
    assert complex(element(series, "R"), reactance) == pytest.approx(value, rel=1e-5)

    shunt = bench.shunt_admittance("source", "int", value)
    admittance = 1 / element(shunt, "R") + 1j * omega * element(shunt, "C")
    if element(shunt, "L"):
        admittance += 1 / (1j * omega * element(shunt, "L"))
    assert 1 / admittance == pytest.approx(value, rel=1e-5)


def test_staircase_holds_each_level_for_a_step():
    from model import bench
    levels = [-30.0, -25.0, -20.0, -14.0, -13.0]
    text = bench.staircase(levels)
    words = " ".join(line.lstrip("+") for line in text.splitlines() if line.startswith("+")).split(")")[0]
    values = np.array(words.split(), dtype=float).reshape(-1, 2)
    step = bench.STEP_CYCLES / bench.F0
    for number, level in enumerate(levels):
        for time in (number * step + 2 * bench.EDGE, (number + 1) * step - 2 * bench.EDGE):
            assert np.interp(time, values[:, 0], values[:, 1]) == pytest.approx(level)
    assert f".tran 8p {len(levels) * step:.6g}" in text


def staircase_vectors(levels, peaks):
    from model import bench
    step = bench.STEP_CYCLES / bench.F0
    time = np.arange(0.0, len(levels) * step, 4e-12)
    number = np.minimum((time / step).astype(int), len(levels) - 1)
    wave = np.asarray(peaks)[number] * np.sin(2 * np.pi * bench.F0 * time)
    return {"time": time, "v(pav)": np.asarray(levels)[number], "v(x)": wave}


def test_step_table_reads_each_step():
    from model import bench
    levels = [-30.0, -27.0, -24.0, -10.0, 0.0]
    peaks = [0.01, 0.02, 0.04, 0.3, 0.2]
    table = bench.step_table(staircase_vectors(levels, peaks), "v(x)", 25.0, levels)
    expected = 10 * np.log10(np.square(peaks) / 50.0 / 1e-3)
    assert table["pout"] == pytest.approx(expected, abs=0.01)
    assert table["gain"] == pytest.approx(expected - np.array(levels), abs=0.01)


@pytest.mark.parametrize("asked", [[-30.0, -27.0, -24.0, -10.0], [-30.0, -27.0, -24.0, 0.0, -10.0]])
def test_step_table_rejects_another_staircase(asked):
    from model import bench
    levels = [-30.0, -27.0, -24.0, -10.0, 0.0]
    with pytest.raises(bench.BenchError, match="steps were simulated|not at the levels"):
        bench.step_table(staircase_vectors(levels, [0.1] * 5), "v(x)", 50.0, asked)
