# ------------------------------------------------------------------------------
# test_model_fit.py  Rapp fit, model equations and the compiled model
# ------------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.compression import write_table
from model.fit import (Fit, FitError, Ports, compression_db, fit_rapp, model_card, output_dbm,
                       rapp, read_table, source_gain)

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
PORTS = Ports(gain_db=22.0, input_resistance=47.0, output_resistance=61.0)


def known_curve(saturation, knee, ports=PORTS, pav=np.arange(-30.0, 1.0)):
    return pav, output_dbm(pav, ports, saturation, knee) - pav


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def test_source_gain_gives_s21_between_matched_ports():
    assert source_gain(Ports(gain_db=20.0)) == pytest.approx(20.0)


def test_small_drive_is_uncompressed():
    assert compression_db(1e-4, 2.0, 1.5)[0] == pytest.approx(0.0, abs=1e-9)


def test_sharp_knee_approaches_the_clipper():
    # describing function of an ideal limiter driven to twice its level
    ratio = 0.5
    clipper = (2 / math.pi) * (math.asin(ratio) + ratio * math.sqrt(1 - ratio ** 2))
    assert compression_db(2.0, 1.0, 20.0)[0] == pytest.approx(20 * math.log10(clipper), abs=0.02)


def test_output_power_grows_by_gain_at_small_signal():
    assert output_dbm(-40.0, PORTS, 3.0, 2.0)[0] == pytest.approx(-40.0 + PORTS.gain_db, abs=1e-4)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("saturation, knee", [(3.3, 1.66), (1.2, 0.8), (5.0, 4.0)])
def test_known_rapp_is_recovered(saturation, knee):
    pav, gain = known_curve(saturation, knee)
    fit = fit_rapp(pav, gain, PORTS)
    assert fit.saturation_voltage == pytest.approx(saturation, rel=1e-4)
    assert fit.knee == pytest.approx(knee, rel=1e-3)
    assert fit.rms_error_db < 1e-5


def test_gain_offset_does_not_move_the_fit():
    pav, gain = known_curve(3.3, 1.66)
    fit = fit_rapp(pav, gain + 0.3, PORTS)
    assert fit.saturation_voltage == pytest.approx(3.3, rel=1e-3)


def test_curve_that_never_compresses_fails():
    pav = np.arange(-30.0, 1.0)
    with pytest.raises(FitError, match="never compresses by 1 dB"):
        fit_rapp(pav, np.full_like(pav, 20.0), PORTS)


def test_curve_half_a_db_down_fails():
    pav = np.arange(-30.0, 1.0)
    gain = 20.0 - 0.5 * (pav + 30.0) / 30.0
    with pytest.raises(FitError, match="never compresses"):
        fit_rapp(pav, gain, PORTS)


@pytest.mark.parametrize("pav, gain, message", [
    ([-30, -29, -28, -27], [20, 20, 19, 18], "at least 5"),
    ([-30, -29, -28, -27, -26], [20, 20, float("nan"), 18, 17], "finite"),
    ([-30, -28, -29, -27, -26], [20, 20, 20, 18, 17], "does not rise"),
    ([-30, -29, -28, -27, -26], [20, 20, 20, 18], "shape"),
])
def test_garbled_curve_fails(pav, gain, message):
    with pytest.raises(FitError, match=message):
        fit_rapp(np.array(pav, dtype=float), np.array(gain, dtype=float), PORTS)


def test_garbled_table_fails():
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


def test_table_round_trip(tmp_path):
    pav, gain = known_curve(3.0, 1.5, Ports(gain_db=24.0))
    write_table(tmp_path / "table.csv", {"pav": pav, "pout": pav + gain, "gain": gain})
    fit = fit_rapp(*read_table(tmp_path / "table.csv"), Ports(gain_db=24.0))
    assert fit.saturation_voltage == pytest.approx(3.0, rel=1e-3)
    assert fit.knee == pytest.approx(1.5, rel=1e-2)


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

    fit_card = model_card("rtd", PORTS, Fit(saturation_voltage=2.0, knee=1.3, rms_error_db=0.0, points=0))
    (tmp_path / "dc.sp").write_text(f"""* dc transfer of the compiled model
{fit_card}
Vsrc src 0 0
Rsrc src rfin 50
Ndut rfin rfout 0 rtd
Rload rfout 0 50
.options reltol=1e-7 abstol=1e-15 vntol=1e-12
.control
dc vsrc -0.2 0.2 0.01
wrdata dc.txt v(rfin) v(rfout)
.endc
.end
""")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    subprocess.run(["ngspice", "-b", "dc.sp"], cwd=tmp_path, check=True, capture_output=True,
                   env=environment)

    data = np.loadtxt(tmp_path / "dc.txt")
    vin, vout = data[:, 1], data[:, 3]
    source = rapp(source_gain(PORTS) * vin, 2.0, 1.3)
    expected = source * 50.0 / (PORTS.output_resistance + 50.0)
    assert np.allclose(vout, expected, atol=1e-6)
    assert np.allclose(vin, np.linspace(-0.2, 0.2, len(vin)) * PORTS.input_resistance / 97.0, atol=1e-9)


# ------------------------------------------------------------------------------
# Port resistances and cards
# ------------------------------------------------------------------------------

def test_port_resistance_keeps_the_return_loss():
    from model.bench import port_resistance
    assert port_resistance(1 / 3) == pytest.approx(100.0)
    assert port_resistance(-1 / 3) == pytest.approx(25.0)
    assert port_resistance(0.2 + 0.2j) == pytest.approx(50.0 * (1 + math.sqrt(0.08)) / (1 - math.sqrt(0.08)))


def test_active_port_fails():
    from model.bench import BenchError, port_resistance
    with pytest.raises(BenchError, match="active"):
        port_resistance(1.02)


def test_card_round_trip(tmp_path):
    import sys
    sys.path.insert(0, str(ROOT / "tools"))
    from model_curves import read_card
    path = tmp_path / "card.spice"
    path.write_text(model_card("ribtankdriver", PORTS, Fit(3.3, 1.7, 0.0, 10)))
    card = read_card(path)
    assert card["gain_db"] == pytest.approx(PORTS.gain_db)
    assert card["saturation_voltage"] == pytest.approx(3.3)
    assert card["knee"] == pytest.approx(1.7)


def test_garbled_card_fails(tmp_path):
    import sys
    sys.path.insert(0, str(ROOT / "tools"))
    from model_curves import CurvesError, read_card
    path = tmp_path / "card.spice"
    path.write_text(".model ribtankdriver ribtankdriver_model gain_db=24 knee=1.5\n")
    with pytest.raises(CurvesError, match="lacks"):
        read_card(path)
