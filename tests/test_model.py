"""Model tests"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lento_peak import model
from lento_peak.blocks import read_diode_tables, read_points
from lento_peak.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"

BOLTZMANN_Q = 8.617333262e-5
TEMPS = np.arange(-40.0, 105.0 + 0.5, 5.0)
KELVIN = TEMPS + model.KELVIN

# synthetic blocks: a PTAT core, a flat R1 and a diode whose VGS at the core current is A0 + A1 T + C T ln T
CORE_AT_300K = 1.1e-6
R1_OHM = 198e3
SLOPE_FACTOR = 1.3
A0, A1, C_DIODE = 0.62, 1.4e-3, -2.0e-4
OFFSET_V = 0.3e-3


def core_current(kelvin):
    return CORE_AT_300K * kelvin / 300.0


def diode_vgs(current, kelvin, slope_factor=SLOPE_FACTOR):
    thermal = BOLTZMANN_Q * kelvin
    at_core = A0 + A1 * kelvin + C_DIODE * kelvin * np.log(kelvin)
    return at_core + slope_factor * thermal * np.log(current / core_current(kelvin))


def expected_abc():
    return A0 + OFFSET_V, A1 + CORE_AT_300K * R1_OHM / 300.0, C_DIODE


def write_diode_tables(folder, slope_factor=SLOPE_FACTOR):
    """Tables in the layout that ngspice's wrdata gives the diode deck."""
    folder.mkdir(parents=True, exist_ok=True)
    currents = np.geomspace(0.1e-6, 5e-6, 60)
    for temp, kelvin in zip(TEMPS, KELVIN):
        with open(folder / f"diode_{temp:g}", "w", encoding="utf-8") as handle:
            handle.write(" i-sweep          v(diode)\n")
            for current in currents:
                handle.write(f" {current:.12e}  {diode_vgs(current, kelvin, slope_factor):.12e}\n")
    return folder


def synthetic_diode(name, slope_factor=SLOPE_FACTOR):
    folder = write_diode_tables(CASES / name, slope_factor)
    currents, table = read_diode_tables(folder, TEMPS)
    return model.DiodeCurves(TEMPS, currents, table)


# Fit


def test_fit_recovers_known_abc():
    a, b, c = 0.47, 1.02e-3, -1.5e-4
    vout = a + b * KELVIN + c * KELVIN * np.log(KELVIN)
    got_a, got_b, got_c, residual = model.fit_abc(TEMPS, vout)
    print(f"fit: A {got_a:.9f} V, B {got_b:.6e} V/K, C {got_c:.6e} V/K, residual {residual:.2e} V")
    assert got_a == pytest.approx(a, rel=1e-7)
    assert got_b == pytest.approx(b, rel=1e-7)
    assert got_c == pytest.approx(c, rel=1e-7)
    assert residual < 1e-9


def test_fit_needs_four_temperatures():
    with pytest.raises(MeasureError, match="three terms"):
        model.fit_abc([0, 50, 100], [0.5, 0.5, 0.5])


# Prediction


def test_prediction_from_block_curves_has_known_abc():
    diode = synthetic_diode("known_abc")
    core = core_current(KELVIN)
    prediction = model.predict(TEMPS, core, np.full_like(TEMPS, R1_OHM), diode, np.full_like(TEMPS, OFFSET_V))
    a, b, c, residual = model.fit_abc(TEMPS, prediction)
    want_a, want_b, want_c = expected_abc()
    print(f"blocks: A {a:.9f} (want {want_a:.9f}) V, B {b:.6e} (want {want_b:.6e}) V/K, "
          f"C {c:.6e} (want {want_c:.6e}) V/K")
    assert a == pytest.approx(want_a, rel=1e-6)
    assert b == pytest.approx(want_b, rel=1e-6)
    assert c == pytest.approx(want_c, rel=1e-6)
    assert residual < 1e-7


@pytest.mark.parametrize("error", [0.01, 0.05])
def test_copy_error_moves_prediction_by_its_share_of_the_r1_drop(error):
    # a diode flat in current isolates the drop across R1
    diode = synthetic_diode("flat_diode", slope_factor=0.0)
    core = core_current(KELVIN)
    r1 = np.full_like(TEMPS, R1_OHM)
    offset = np.full_like(TEMPS, OFFSET_V)
    intended = model.predict(TEMPS, core, r1, diode, offset)
    drawn = model.predict(TEMPS, core, r1, diode, offset, ratio=1 + error)
    shift = drawn - intended
    drop = core * r1
    print(f"copy error {error:.0%}: shift {shift.min() * 1e3:.3f} to {shift.max() * 1e3:.3f} mV, "
          f"R1 drop {drop.min():.4f} to {drop.max():.4f} V")
    np.testing.assert_allclose(shift, error * drop, rtol=1e-9, atol=1e-12)


def test_copy_error_adds_the_diode_step():
    diode = synthetic_diode("known_abc")
    core = core_current(KELVIN)
    r1 = np.full_like(TEMPS, R1_OHM)
    offset = np.zeros_like(TEMPS)
    shift = (model.predict(TEMPS, core, r1, diode, offset, ratio=1.05)
             - model.predict(TEMPS, core, r1, diode, offset))
    expected = 0.05 * core * r1 + SLOPE_FACTOR * BOLTZMANN_Q * KELVIN * math.log(1.05)
    print(f"copy error 5 % with the diode: shift {shift.max() * 1e3:.3f} mV at 105 C")
    np.testing.assert_allclose(shift, expected, rtol=1e-6)


# Leakage


def leg_bench(core, string_leak, diode_leak, copy_error=0.0):
    """Leg currents as the leg bench gives them, its copy drawn with the given error."""
    copy = (1 + copy_error) * core
    return model.Leakage(copy, copy + string_leak, copy + diode_leak)


def test_leakage_is_taken_against_the_copy_channel():
    core = core_current(KELVIN)
    leakage = leg_bench(core, 2e-9, 30e-9)
    string, through_diode = model.leg_currents(core, leakage)
    print(f"leakage: R1 {leakage.string.max() * 1e9:.3f} nA, diode {leakage.diode.max() * 1e9:.3f} nA")
    np.testing.assert_allclose(leakage.string, 2e-9, rtol=1e-6)
    np.testing.assert_allclose(leakage.diode, 30e-9, rtol=1e-6)
    np.testing.assert_allclose(string, core + 2e-9, rtol=1e-12)
    np.testing.assert_allclose(through_diode, core + 30e-9, rtol=1e-12)


def test_diode_leakage_raises_vgs_by_its_log():
    diode = synthetic_diode("known_abc")
    core = core_current(KELVIN)
    r1 = np.full_like(TEMPS, R1_OHM)
    offset = np.zeros_like(TEMPS)
    share = 0.024
    shift = (model.predict(TEMPS, core, r1, diode, offset, leakage=leg_bench(core, 0.0, share * core))
             - model.predict(TEMPS, core, r1, diode, offset))
    expected = SLOPE_FACTOR * BOLTZMANN_Q * KELVIN * math.log(1 + share)
    print(f"diode leakage {share:.1%}: shift {shift.min() * 1e3:.3f} to {shift.max() * 1e3:.3f} mV")
    np.testing.assert_allclose(shift, expected, rtol=1e-6)


def test_r1_leakage_adds_its_drop_alone():
    diode = synthetic_diode("flat_diode", slope_factor=0.0)
    core = core_current(KELVIN)
    r1 = np.full_like(TEMPS, R1_OHM)
    offset = np.zeros_like(TEMPS)
    leak = 2.5e-9
    shift = (model.predict(TEMPS, core, r1, diode, offset, leakage=leg_bench(core, leak, 0.0))
             - model.predict(TEMPS, core, r1, diode, offset))
    print(f"R1 leakage {leak * 1e9:.1f} nA: shift {shift.max() * 1e3:.4f} mV")
    np.testing.assert_allclose(shift, leak * R1_OHM, rtol=1e-6)


def test_wrong_copy_in_the_leg_bench_leaves_the_prediction():
    # the leg bench's own copy ratio must not enter, or a copy drawn wrong would hide
    diode = synthetic_diode("known_abc")
    core = core_current(KELVIN)
    r1 = np.full_like(TEMPS, R1_OHM)
    offset = np.zeros_like(TEMPS)
    intended = model.predict(TEMPS, core, r1, diode, offset, leakage=leg_bench(core, 2e-9, 30e-9))
    wide = model.predict(TEMPS, core, r1, diode, offset, leakage=leg_bench(core, 2e-9, 30e-9, 0.05))
    print(f"leg bench with a 5 % wide copy: prediction moves {np.abs(wide - intended).max():.2e} V")
    np.testing.assert_allclose(wide, intended, rtol=0, atol=1e-12)


def test_leakage_refuses_garbled_leg_currents():
    core = core_current(KELVIN)
    with pytest.raises(MeasureError, match="shapes"):
        model.Leakage(core, core[:-1], core)
    with pytest.raises(MeasureError, match="NaN"):
        model.Leakage(core, np.where(TEMPS > 100, np.nan, core), core)
    with pytest.raises(MeasureError, match="does not conduct"):
        model.Leakage(np.zeros_like(core), core, core)
    with pytest.raises(MeasureError, match="of the copy current"):
        model.Leakage(core, core, 1.5 * core)


def test_leakage_must_match_the_core_sweep():
    core = core_current(KELVIN)
    with pytest.raises(MeasureError, match="points"):
        model.leg_currents(core, leg_bench(core[:-1], 0.0, 0.0))


def test_points_are_read_and_checked():
    log = "model: op\npoint -40 1.5e-06 1.502e-06 1.53e-06\npoint 105 1.6e-06 1.602e-06 1.63e-06\n"
    rows = read_points(log, 2, width=4)
    assert rows.shape == (2, 4)
    assert rows[1, 3] == pytest.approx(1.63e-6)
    with pytest.raises(MeasureError, match="3 points expected"):
        read_points(log, 3, width=4)
    with pytest.raises(MeasureError, match="values"):
        read_points(log, 2, width=3)
    with pytest.raises(MeasureError, match="not numeric"):
        read_points("point 105 $&copy 1e-6 1e-6\n", 1, width=4)
    with pytest.raises(MeasureError, match="NaN"):
        read_points("point 105 nan 1e-6 1e-6\n", 1, width=4)


def test_diode_table_refuses_current_outside():
    diode = synthetic_diode("known_abc")
    with pytest.raises(MeasureError, match="outside the diode table"):
        diode(20e-6, 27.0 - 2.0)


def test_diode_tables_must_share_currents():
    folder = write_diode_tables(CASES / "other_currents")
    path = folder / "diode_105"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError, match="other currents"):
        read_diode_tables(folder, TEMPS)


def test_worst_difference_needs_equal_shapes():
    with pytest.raises(MeasureError):
        model.worst_difference([0.5, 0.5], [0.5, 0.5, 0.5])


# Noise


def test_noise_of_white_sources_through_a_first_order_filter():
    frequency = np.geomspace(10, 1e6, 801)
    corner = 1.6e3
    s_vraw, s_filter, s_buffer = 200e-9, 18e-9, 25e-9
    h_filter = 1 / np.sqrt(1 + (frequency / corner) ** 2)
    density = model.output_density(np.full_like(frequency, s_vraw), h_filter,
                                   np.full_like(frequency, s_filter), np.ones_like(frequency),
                                   np.full_like(frequency, s_buffer))
    got = model.output_noise(frequency, density)

    # the filtered part in closed form, the flat parts over the whole band
    filtered = s_vraw**2 * corner * (math.atan(1e6 / corner) - math.atan(10 / corner))
    flat = (s_filter**2 + s_buffer**2) * (1e6 - 10)
    expected = math.sqrt(filtered + flat)
    print(f"noise: {got * 1e6:.4f} uVrms, expected {expected * 1e6:.4f} uVrms")
    assert got == pytest.approx(expected, rel=2e-3)


def test_noise_gain_of_the_buffer_scales_every_source():
    frequency = np.geomspace(10, 1e6, 201)
    flat = np.full_like(frequency, 10e-9)
    density = model.output_density(flat, np.ones_like(frequency), flat, np.full_like(frequency, 2.0), flat)
    expected = 2.0 * math.sqrt(3) * 10e-9 * math.sqrt(1e6 - 10)
    assert model.output_noise(frequency, density) == pytest.approx(expected, rel=1e-9)


# Command


def test_bench_fails_when_a_simulation_fails():
    run_folder = CASES / "failed_run"
    run_folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    environment.update({
        "SIGNOFF_DIR": str(run_folder),
        "SIGNOFF_HEADER": str(CASES / "no_such_header.spice"),
        "SIGNOFF_NETLIST": str(CASES / "no_such_cells.spice"),
        "SIGNOFF_TEMP": "27",
    })
    result = subprocess.run([sys.executable, "-m", "lento_peak.model_bench"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=300)
    print(result.stderr)
    assert result.returncode != 0
    assert "error_mv" not in result.stdout


def test_bench_fails_outside_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "lento_peak.model_bench"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
