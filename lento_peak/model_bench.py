"""Model bench of lento-peak"""

import os
import sys
from pathlib import Path

import numpy as np

from lento_peak import model
from lento_peak.blocks import Blocks
from lento_peak.measure import MeasureError

TEMPS = np.arange(-40.0, 105.0 + 0.5, 5.0)

# leg currents of the diode table, wide enough for every corner and a copy error of 50 %
DIODE_LOW, DIODE_HIGH, DIODE_POINTS = 0.1e-6, 5e-6, 99


def progress(text):
    print(text, file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; the model runs as a signoff command bench")
    return value


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def run():
    folder = Path(environment("SIGNOFF_DIR"))
    blocks = Blocks(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), progress)
    corner_temp = float(environment("SIGNOFF_TEMP"))

    # block curves against temperature
    core, bias, gate, cascode = blocks.core_current(TEMPS)
    currents, vgs_table = blocks.diode_curves(TEMPS, DIODE_LOW, DIODE_HIGH, DIODE_POINTS)
    diode = model.DiodeCurves(TEMPS, currents, vgs_table)

    # Take only the leakage from the leg bench and keep the intended copy ratio, so that a copy
    # drawn wrong still shows as model error.
    leakage = model.Leakage(*blocks.leg_currents(TEMPS, gate, cascode))
    string, through_diode = model.leg_currents(core, leakage)
    vgs = np.array([diode(i, t) for i, t in zip(through_diode, TEMPS)])
    r1 = blocks.r1_resistance(TEMPS, string, vgs)
    offset = blocks.buffer_offset(TEMPS, vgs + string * r1, bias)

    # prediction against the whole circuit
    prediction = model.predict(TEMPS, core, r1, diode, offset, leakage=leakage)
    circuit = blocks.whole_vout(TEMPS)
    error = model.worst_difference(prediction, circuit)
    a, b, c, residual = model.fit_abc(TEMPS, prediction)

    # save the curves for the datasheet
    rows = np.column_stack([TEMPS, circuit, prediction, string, through_diode, leakage.string,
                            leakage.diode, r1, vgs, offset])
    np.savetxt(folder / "model.csv", rows, delimiter=",", fmt="%.9g", comments="",
               header="temp_c,circuit_v,model_v,r1_current_a,diode_current_a,r1_leakage_a,"
                      "diode_leakage_a,r1_ohm,diode_vgs_v,offset_v")

    # noise from the blocks at the corner's temperature
    vin = float(np.interp(corner_temp, TEMPS, prediction - offset))
    corner_bias = float(np.interp(corner_temp, TEMPS, bias))
    frequency, s_vraw = blocks.reference_noise(vin)
    (_, h_filter), (_, s_filter) = blocks.filter_response(vin, corner_bias)
    (_, h_buffer), (_, s_buffer) = blocks.buffer_response(vin, corner_bias)
    density = model.output_density(s_vraw, h_filter, s_filter, h_buffer, s_buffer)
    model_noise = model.output_noise(frequency, density)
    whole_frequency, whole_density = blocks.whole_noise()
    circuit_noise = model.output_noise(whole_frequency, whole_density)
    rows = np.column_stack([frequency, density, np.interp(frequency, whole_frequency, whole_density)])
    np.savetxt(folder / "model_noise.csv", rows, delimiter=",", fmt="%.9g", comments="",
               header="frequency_hz,model_v_rthz,circuit_v_rthz")

    figure("error_mv", error * 1e3)
    figure("model_a_v", a)
    figure("model_b_v_per_k", b)
    figure("model_c_v_per_k", c)
    figure("fit_residual_mv", residual * 1e3)
    figure("r1_leakage_na", leakage.string[-1] * 1e9)
    figure("diode_leakage_na", leakage.diode[-1] * 1e9)
    figure("model_noise_uv", model_noise * 1e6)
    figure("circuit_noise_uv", circuit_noise * 1e6)


def main():
    try:
        run()
    except MeasureError as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
