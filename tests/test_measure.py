"""Measurement tests"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lento_peak.measure import (
    MeasureError,
    box_tempco,
    gain_margin,
    integrated_noise,
    line_regulation,
    phase_margin,
    range_edge,
    range_match,
    settling_time,
    supply_event,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path("tests") / "cases" / "measure"


def run_cli(*arguments, signoff_dir=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run(
        [sys.executable, "-m", "lento_peak.measure", *arguments],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(" " + "  ".join(f"{name:<15}" for name in names).rstrip() + "\n")
        for row in rows:
            handle.write(" " + "  ".join(f"{value:.8e}" for value in row) + "\n")


# Settling


def test_settle_first_order():
    tau = 100e-6
    time = np.linspace(0, 30 * tau, 30001)
    value = 0.6 * (1 - np.exp(-time / tau))

    got = settling_time(time, value, after=0.0, band=0.01)
    expected = tau * math.log(100)
    print(f"first order: {got * 1e6:.4f} us, expected {expected * 1e6:.4f} us")
    assert got == pytest.approx(expected, rel=1e-4)


def test_settle_ringing_takes_last_exit():
    start = 0.2e-3
    damping = 0.1
    natural = 2 * math.pi * 5e3
    damped = natural * math.sqrt(1 - damping**2)

    def response(t):
        t = np.maximum(np.asarray(t, dtype=float) - start, 0)
        envelope = np.exp(-damping * natural * t)
        ring = np.cos(damped * t) + damping / math.sqrt(1 - damping**2) * np.sin(damped * t)
        return 0.6 * (1 - envelope * ring)

    end = 5e-3
    time = np.linspace(0, end, 20001)
    got = settling_time(time, response(time), after=start, band=0.01)

    # Find the last exit independently on a fine grid, then bisect
    final = float(response(end))
    limit = 0.01 * final
    fine = np.linspace(start, end, 1_000_001)
    excess = np.abs(response(fine) - final) - limit
    last = np.nonzero(excess > 0)[0][-1]
    left, right = fine[last], fine[last + 1]
    for _ in range(60):
        middle = 0.5 * (left + right)
        if abs(float(response(middle)) - final) > limit:
            left = middle
        else:
            right = middle
    expected = 0.5 * (left + right) - start
    first_entry = fine[np.nonzero(excess <= 0)[0][0]] - start

    print(f"ringing: {got * 1e3:.5f} ms, expected {expected * 1e3:.5f} ms, "
          f"first entry {first_entry * 1e3:.5f} ms")
    assert first_entry < 0.2 * expected
    assert got == pytest.approx(expected, rel=1e-3)


def test_settle_from_above():
    tau = 50e-6
    time = np.linspace(0, 40 * tau, 40001)
    value = 0.55 * (1 + 0.5 * np.exp(-time / tau))

    got = settling_time(time, value, after=0.0, band=0.01)
    expected = tau * math.log(50)
    print(f"from above: {got * 1e6:.4f} us, expected {expected * 1e6:.4f} us")
    assert got == pytest.approx(expected, rel=1e-4)


def test_settle_counts_from_start_time():
    start = 1e-3
    tau = 200e-6
    time = np.linspace(0, start + 30 * tau, 70001)
    value = np.where(time < start, 0.0, 0.7 * (1 - np.exp(-(time - start) / tau)))

    got = settling_time(time, value, after=start, band=0.01)
    expected = tau * math.log(100)
    print(f"start offset: {got * 1e3:.5f} ms, expected {expected * 1e3:.5f} ms")
    assert got == pytest.approx(expected, rel=1e-4)


def test_settle_window_ends_before_second_event():
    # first step to 0.6 V from 0, then at 3 ms a drop to 0 and a second step to 0.5 V from 4 ms
    tau = 100e-6
    time = np.linspace(0, 7e-3, 70001)
    first = 0.6 * (1 - np.exp(-time / tau))
    second = np.where(time < 4e-3, 0.0, 0.5 * (1 - np.exp(-(time - 4e-3) / tau)))
    value = np.where(time < 3e-3, first, second)

    got_first = settling_time(time, value, after=0.0, until=3e-3 - 1e-7)
    got_second = settling_time(time, value, after=4e-3)
    expected = tau * math.log(100)
    print(f"window: {got_first * 1e3:.5f} and {got_second * 1e3:.5f} ms, expected {expected * 1e3:.5f} ms")
    assert got_first == pytest.approx(expected, rel=1e-3)
    assert got_second == pytest.approx(expected, rel=1e-3)


def test_settle_window_end_outside_record_fails():
    time = np.linspace(0, 1e-3, 101)
    value = np.full_like(time, 0.5)
    with pytest.raises(MeasureError):
        settling_time(time, value, after=0.0, until=2e-3)


def test_settle_inside_band_gives_zero():
    time = np.linspace(0, 1e-3, 1001)
    value = np.where(time < 0.2e-3, 0.0, 0.6 * (1 + 0.001 * np.sin(2 * math.pi * 1e4 * time)))
    value[-1] = 0.6

    got = settling_time(time, value, after=0.3e-3)
    print(f"already settled: {got}")
    assert got == 0.0


@pytest.mark.parametrize(
    "case",
    ["start_before", "start_after", "negative_final", "time_repeats", "still_moving"],
)
def test_settle_rejects(case):
    time = np.linspace(0, 1e-3, 101)
    value = 0.6 * (1 - np.exp(-time / 50e-6))
    after = 0.0
    if case == "start_before":
        after = -1e-6
    elif case == "start_after":
        after = 2e-3
    elif case == "negative_final":
        value = -value
    elif case == "time_repeats":
        time[50] = time[49]
    elif case == "still_moving":
        value = np.linspace(0, 0.6, 101)

    with pytest.raises(MeasureError) as error:
        settling_time(time, value, after=after)
    print(f"{case}: {error.value}")


# Temperature coefficient


def parabola(temperature):
    return 0.6 * (1 - 2e-6 * (temperature - 40) ** 2)


def test_tempco_parabola():
    temperature = np.arange(-50.0, 115.5, 1.0)
    got = box_tempco(temperature, parabola(temperature))

    # Peak at 40 C, lowest point at -40 C (farther from the peak than 105 C)
    expected = (parabola(40) - parabola(-40)) / (parabola(27) * 145) * 1e6
    print(f"parabola: {got:.6f} ppm/C, expected {expected:.6f} ppm/C")
    assert got == pytest.approx(expected, rel=1e-12)


def test_tempco_linear_slope():
    slope = -150e-6
    temperature = np.arange(-40.0, 105.1, 2.5)
    value = 0.7 + slope * (temperature - 27)

    got = box_tempco(temperature, value)
    expected = abs(slope) / 0.7 * 1e6
    print(f"linear: {got:.6f} ppm/C, expected {expected:.6f} ppm/C")
    assert got == pytest.approx(expected, rel=1e-10)


def test_tempco_descending_sweep():
    temperature = np.arange(115.0, -50.5, -1.0)
    got = box_tempco(temperature, parabola(temperature))

    expected = (parabola(40) - parabola(-40)) / (parabola(27) * 145) * 1e6
    print(f"descending: {got:.6f} ppm/C, expected {expected:.6f} ppm/C")
    assert got == pytest.approx(expected, rel=1e-12)


def test_tempco_short_sweep_fails():
    temperature = np.arange(-40.0, 100.5, 5.0)
    with pytest.raises(MeasureError) as error:
        box_tempco(temperature, parabola(temperature))
    print(f"short sweep: {error.value}")
    assert "105" in str(error.value)


def test_tempco_nearly_full_sweep_passes():
    temperature = np.linspace(-39.6, 104.6, 50)
    got = box_tempco(temperature, parabola(temperature))
    print(f"sweep within 0.5 C of the ends: {got:.4f} ppm/C")
    assert got > 0


def test_tempco_rejects_nonpositive_reference():
    temperature = np.arange(-40.0, 106.0, 5.0)
    with pytest.raises(MeasureError) as error:
        box_tempco(temperature, -parabola(temperature))
    print(f"negative reference value: {error.value}")


# Phase margin


def loop_response(frequency, gain, poles=(), zeros=(), resonances=()):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    loop = gain * np.ones_like(s)
    phase = np.zeros(s.shape)
    for zero in zeros:
        loop = loop * (1 + s / (2 * math.pi * zero))
        phase += np.arctan(s.imag / (2 * math.pi * zero))
    for pole in poles:
        loop = loop / (1 + s / (2 * math.pi * pole))
        phase -= np.arctan(s.imag / (2 * math.pi * pole))
    for centre, quality in resonances:
        ratio = s.imag / (2 * math.pi * centre)
        loop = loop / (1 - ratio**2 + 1j * ratio / quality)
        phase -= np.arctan2(ratio / quality, 1 - ratio**2)
    return loop, np.degrees(phase)


def crossings_by_search(**parameters):
    # Bracket every downward crossing on a fine grid, then bisect in log frequency
    fine = np.logspace(0, 10, 400_001)
    loop, _ = loop_response(fine, **parameters)
    magnitude = np.abs(loop)
    results = []
    for index in np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]:
        left, right = math.log(fine[index]), math.log(fine[index + 1])
        for _ in range(80):
            middle = 0.5 * (left + right)
            if abs(loop_response([math.exp(middle)], **parameters)[0][0]) >= 1:
                left = middle
            else:
                right = middle
        crossing = math.exp(0.5 * (left + right))
        phase = loop_response([crossing], **parameters)[1][0]
        results.append((180 + phase, crossing))
    return results


def test_phase_margin_two_pole():
    gain, first, second = 1000.0, 1e3, 1e6
    frequency = np.logspace(1, 9, 801)
    loop, _ = loop_response(frequency, gain, poles=(first, second))
    margin, crossing = phase_margin(frequency, loop)

    # Solve |T| = 1 for w^2 in closed form
    p1, p2 = 2 * math.pi * first, 2 * math.pi * second
    a = 1 / (p1 * p2) ** 2
    b = 1 / p1**2 + 1 / p2**2
    c = 1 - gain**2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(omega / p1) + math.atan(omega / p2))
    expected_crossing = omega / (2 * math.pi)

    print(f"two pole: {margin:.4f} deg at {crossing / 1e6:.5f} MHz, "
          f"expected {expected:.4f} deg at {expected_crossing / 1e6:.5f} MHz")
    assert margin == pytest.approx(expected, abs=0.02)
    assert crossing == pytest.approx(expected_crossing, rel=1e-3)


def test_gain_margin_three_equal_poles():
    # Three equal poles pass -180 degrees at sqrt(3) times the pole, where |T| = gain / 8
    gain, pole = 2.0, 1e5
    frequency = np.logspace(1, 9, 801)
    loop, _ = loop_response(frequency, gain, poles=(pole, pole, pole))
    margin, crossing = gain_margin(frequency, loop)
    expected = 20 * math.log10(8 / gain)
    print(f"three poles: {margin:.4f} dB at {crossing / 1e3:.3f} kHz, expected {expected:.4f} dB "
          f"at {math.sqrt(3) * pole / 1e3:.3f} kHz")
    assert margin == pytest.approx(expected, abs=0.02)
    assert crossing == pytest.approx(math.sqrt(3) * pole, rel=2e-3)


# quality of the resonance, points a decade (the stability bench sweeps 50), tolerance in dB
RESONANCE_CASES = {"q5": (5.0, 200, 0.05), "q20": (20.0, 200, 0.05), "q20_bench_grid": (20.0, 50, 0.1)}


@pytest.mark.parametrize("case", sorted(RESONANCE_CASES))
def test_gain_margin_at_a_resonance(case):
    # A resonance far above the unity crossing turns the phase through -180 degrees at its centre
    quality, per_decade, tolerance = RESONANCE_CASES[case]
    parameters = dict(gain=1000.0, poles=(1e3,), resonances=((5e7, quality),))
    frequency = np.logspace(1, 9, 8 * per_decade + 1)
    loop, _ = loop_response(frequency, **parameters)
    margin, crossing = gain_margin(frequency, loop)

    # Bisect for the exact phase crossing near the resonance
    left, right = math.log(1e7), math.log(1e8)
    for _ in range(60):
        middle = 0.5 * (left + right)
        if loop_response([math.exp(middle)], **parameters)[1][0] > -180:
            left = middle
        else:
            right = middle
    exact = math.exp(0.5 * (left + right))
    magnitude = abs(loop_response([exact], **parameters)[0][0])
    expected = -20 * math.log10(magnitude)
    print(f"resonance {case}: {margin:.3f} dB at {crossing / 1e6:.3f} MHz, "
          f"expected {expected:.3f} dB at {exact / 1e6:.3f} MHz")
    assert crossing == pytest.approx(exact, rel=2e-3)
    assert margin == pytest.approx(expected, abs=tolerance)


def test_gain_margin_needs_a_phase_crossing():
    frequency = np.logspace(1, 9, 801)
    loop, _ = loop_response(frequency, 1000.0, poles=(1e3, 1e6))
    with pytest.raises(MeasureError, match="never reaches -180"):
        gain_margin(frequency, loop)


def test_phase_margin_coarse_grid_one_pole():
    # Check the log-log crossing on 10 points a decade, where |T| falls as 1/f
    gain, pole = 1e4, 137.0
    frequency = np.logspace(0, 9, 91)
    loop, _ = loop_response(frequency, gain, poles=(pole,))
    margin, crossing = phase_margin(frequency, loop)

    expected_crossing = pole * math.sqrt(gain**2 - 1)
    expected = 180 - math.degrees(math.atan(expected_crossing / pole))
    print(f"one pole, coarse grid: {margin:.4f} deg at {crossing / 1e6:.6f} MHz, "
          f"expected {expected:.4f} deg at {expected_crossing / 1e6:.6f} MHz")
    assert crossing == pytest.approx(expected_crossing, rel=1e-6)
    assert margin == pytest.approx(expected, abs=1e-3)


WORST_CROSSING_CASES = {
    "second": (1, dict(gain=100.0, poles=(1e3,), resonances=((1e6, 30.0),)), np.logspace(1, 9, 8001), 0.1),
    "first": (0, dict(gain=1e4, poles=(10.0, 10.0, 1e5, 1e5, 1e5, 1e5), zeros=(3e3, 3e3, 3e3)),
              np.logspace(0, 8, 2001), 0.05),
}


@pytest.mark.parametrize("case", sorted(WORST_CROSSING_CASES))
def test_phase_margin_takes_worst_crossing(case):
    worst, parameters, frequency, tolerance = WORST_CROSSING_CASES[case]
    loop, _ = loop_response(frequency, **parameters)
    margin, crossing = phase_margin(frequency, loop)

    expected = crossings_by_search(**parameters)
    print(f"worst {case}: {margin:.4f} deg at {crossing:.1f} Hz, crossings {expected}")
    assert len(expected) == 2
    assert expected[worst][0] < expected[1 - worst][0] - 30
    assert margin == pytest.approx(expected[worst][0], abs=tolerance)
    assert crossing == pytest.approx(expected[worst][1], rel=1e-3)


@pytest.mark.parametrize("case", ["wrong_sign", "below_one", "never_crosses", "rises_at_end"])
def test_phase_margin_rejects(case):
    frequency = np.logspace(1, 9, 801)
    if case == "wrong_sign":
        loop = -loop_response(frequency, 1000.0, poles=(1e3, 1e6))[0]
    elif case == "below_one":
        loop = loop_response(frequency, 0.5, poles=(1e3, 1e6))[0]
    elif case == "never_crosses":
        loop = loop_response(frequency, 1e8, poles=(1e3,))[0]
    else:
        loop = loop_response(frequency, 100.0, poles=(1e3,), zeros=(1e6, 1e6))[0]

    with pytest.raises(MeasureError) as error:
        phase_margin(frequency, loop)
    print(f"{case}: {error.value}")


# Integrated noise


def test_noise_white():
    density = 20e-9
    frequency = np.logspace(0, 7, 71)
    got = integrated_noise(frequency, np.full(frequency.shape, density), 10, 1e6)

    expected = density * math.sqrt(1e6 - 10)
    print(f"white: {got * 1e6:.6f} uVrms, expected {expected * 1e6:.6f} uVrms")
    assert got == pytest.approx(expected, rel=1e-9)


def test_noise_flicker():
    power_at_1hz = (1e-6) ** 2
    frequency = np.logspace(math.log10(3), math.log10(3e6), 43)
    density = np.sqrt(power_at_1hz / frequency)
    got = integrated_noise(frequency, density, 10, 1e6)

    expected = math.sqrt(power_at_1hz * math.log(1e6 / 10))
    print(f"flicker: {got * 1e6:.6f} uVrms, expected {expected * 1e6:.6f} uVrms")
    assert got == pytest.approx(expected, rel=1e-9)


def test_noise_flicker_corner():
    white, corner = 30e-9, 2e3
    frequency = np.logspace(0, 7, 701)
    density = white * np.sqrt(1 + corner / frequency)
    got = integrated_noise(frequency, density, 10, 1e6)

    expected = white * math.sqrt(1e6 - 10 + corner * math.log(1e6 / 10))
    print(f"flicker corner: {got * 1e6:.6f} uVrms, expected {expected * 1e6:.6f} uVrms")
    assert got == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("start, stop", [(20.0, 1e7), (1.0, 5e5)])
def test_noise_short_span_fails(start, stop):
    frequency = np.logspace(math.log10(start), math.log10(stop), 50)
    with pytest.raises(MeasureError) as error:
        integrated_noise(frequency, np.full(frequency.shape, 1e-8), 10, 1e6)
    print(f"{start:g} to {stop:g} Hz: {error.value}")


# Range change


def range_record(before, after, spike, tau, edge=1e-3, end=3e-3, points=30001):
    """vout steps from before to after at the edge with a decaying spike; known answers."""
    time = np.linspace(0, end, points)
    since = np.clip(time - edge, 0, None)
    stepped = np.where(time < edge, before, after + (before - after) * np.exp(-since / tau))
    vout = stepped + np.where(time < edge, 0.0, spike * np.exp(-since / (tau / 10)))
    hold = np.where(time < edge, 0.01, 0.01 + 0.2 * np.exp(-since / tau))
    injector = np.where(time < edge, 0.004, 0.004 + 0.05 * np.exp(-since / tau))
    ibias = np.where(time < edge, 8e-6, 1e-6 + 7e-6 * np.exp(-since / tau) - 0.5e-6 * (since > 0) * np.exp(-since / tau))
    return time, vout, hold, injector, ibias


def test_range_edge_step_and_spike():
    tau = 20e-6
    time, vout, hold, injector, ibias = range_record(0.5156, 0.5149, 0.02, tau)
    got = range_edge(time, vout, hold, injector, ibias, 1e-3, 3e-3)
    print(got)

    assert got["excursion_mv"] == pytest.approx(20.0, abs=0.05)
    assert got["hold_peak_v"] == pytest.approx(0.21, abs=1e-3)
    assert got["injector_vsg_max_v"] == pytest.approx(0.054, abs=1e-3)
    assert got["ibias_min_pct"] == pytest.approx(100.0, abs=1.0)

    # Back within 1 % of the final value once spike and step together have fallen to 5.149 mV
    low, high = 0.0, tau
    for _ in range(60):
        middle = 0.5 * (low + high)
        if 20 * math.exp(-middle / (tau / 10)) + 0.7 * math.exp(-middle / tau) > 5.149:
            low = middle
        else:
            high = middle
    assert got["settle_us"] == pytest.approx(low * 1e6, rel=0.01)
    assert got["settle_fine_us"] > got["settle_us"]


def test_range_edge_downward_excursion_counts():
    time, vout, hold, injector, ibias = range_record(0.5156, 0.5149, -0.03, 20e-6)
    got = range_edge(time, vout, hold, injector, ibias, 1e-3, 3e-3)
    print(got)
    assert got["excursion_mv"] == pytest.approx(30.0, abs=0.05)


def test_range_edge_takes_window_end_as_final():
    time, vout, hold, injector, ibias = range_record(0.50, 0.55, 0.0, 50e-6)
    early = range_edge(time, vout, hold, injector, ibias, 1e-3, 1.1e-3)
    late = range_edge(time, vout, hold, injector, ibias, 1e-3, 3e-3)
    print(early, late)
    assert early["excursion_mv"] < late["excursion_mv"]
    assert late["excursion_mv"] == pytest.approx(50.0, abs=0.01)


@pytest.mark.parametrize("edge, end", [(3e-3, 1e-3), (1e-3, 4e-3), (-1e-3, 2e-3)],
                         ids=["swapped", "past_record", "before_record"])
def test_range_edge_rejects_window(edge, end):
    time, vout, hold, injector, ibias = range_record(0.5156, 0.5149, 0.02, 20e-6)
    with pytest.raises(MeasureError) as error:
        range_edge(time, vout, hold, injector, ibias, edge, end)
    print(error.value)


def test_range_edge_rejects_bias_that_ends_at_zero():
    time, vout, hold, injector, ibias = range_record(0.5156, 0.5149, 0.02, 20e-6)
    with pytest.raises(MeasureError) as error:
        range_edge(time, vout, hold, injector, np.zeros_like(ibias), 1e-3, 3e-3)
    assert "not positive" in str(error.value)


def test_range_match_unequal_in_both_orders():
    for first, second in [(0.5156, 0.5149), (0.5149, 0.5156)]:
        time = np.linspace(0, 3e-3, 3001)
        vout = np.where(time < 1e-3, first, second)
        vout = np.where(time >= 2e-3, 0.3, vout)
        got = range_match(time, vout, 1e-3, 2e-3)
        print(f"match {first} V then {second} V: {got * 1e3:.4f} mV")
        assert got == pytest.approx(0.7e-3, abs=1e-9)


def test_range_match_takes_samples_before_each_edge():
    time = np.linspace(0, 3e-3, 3001)
    vout = np.full_like(time, 0.5)
    vout[(time >= 1e-3) & (time < 1.5e-3)] = 0.6
    vout[time >= 2e-3] = 0.4
    got = range_match(time, vout, 1e-3, 2e-3)
    print(f"spikes after the edges: {got * 1e3:.4f} mV")
    assert got == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("first, second", [(2e-3, 1e-3), (1e-3, 4e-3), (-1e-3, 2e-3), (0.0, 2e-3)],
                         ids=["swapped", "past_record", "before_record", "at_record_start"])
def test_range_match_rejects_missing_edge(first, second):
    time = np.linspace(0, 3e-3, 3001)
    vout = np.where(time < 1e-3, 0.5156, 0.5149)
    with pytest.raises(MeasureError) as error:
        range_match(time, vout, first, second)
    print(error.value)


# Line regulation


SUPPLY = np.linspace(1.08, 1.32, 25)


@pytest.mark.parametrize("slope", [2.5e-3, -2.5e-3], ids=["rising", "falling"])
def test_line_linear_slope(slope):
    value = 0.516 + slope * (SUPPLY - 1.2)
    got = line_regulation(SUPPLY, value)
    print(f"slope {slope * 1e3:+.2f} mV/V: {got * 1e3:.6f} mV/V")
    assert got == pytest.approx(abs(slope), rel=1e-6)


def test_line_falling_curve():
    value = 0.516 - 0.02 * (SUPPLY - 1.08) ** 2
    got = line_regulation(SUPPLY, value)

    # Steepest between the last two points, with the slope -0.04 (v - 1.08) at their middle
    expected = 0.04 * (1.315 - 1.08)
    print(f"falling curve: {got * 1e3:.4f} mV/V, expected {expected * 1e3:.4f} mV/V")
    assert got > 1e-3
    assert got == pytest.approx(expected, rel=1e-6)


def test_line_bent_curve_is_judged_by_its_kink():
    # Rises 5 mV/V up to 1.2 V and falls as steeply above, so the ends are level
    value = 0.516 - 5e-3 * np.abs(SUPPLY - 1.2)
    end_to_end = abs(value[-1] - value[0]) / (SUPPLY[-1] - SUPPLY[0])
    got = line_regulation(SUPPLY, value)
    print(f"bent curve: {got * 1e3:.4f} mV/V, end to end {end_to_end * 1e3:.6f} mV/V")
    assert end_to_end < 1e-6
    assert got > 1e-3
    assert got == pytest.approx(5e-3, rel=1e-6)


@pytest.mark.parametrize("order", ["steep_first", "steep_last"])
def test_line_takes_worst_of_unequal_slopes(order):
    slopes = [8e-3, 2e-3] if order == "steep_first" else [2e-3, 8e-3]
    middle = 1.2
    value = np.where(SUPPLY < middle, slopes[0] * (SUPPLY - middle), slopes[1] * (SUPPLY - middle))
    got = line_regulation(SUPPLY, value)
    print(f"{order}: {got * 1e3:.4f} mV/V")
    assert got == pytest.approx(8e-3, rel=1e-6)


@pytest.mark.parametrize("case", ["too_short", "supply_repeats", "supply_falls"])
def test_line_rejects_sweep(case):
    supply = SUPPLY.copy()
    if case == "too_short":
        supply = supply[:2]
    elif case == "supply_repeats":
        supply[10] = supply[9]
    else:
        supply = supply[::-1]
    value = 0.516 + 2.5e-3 * (supply - 1.2)
    with pytest.raises(MeasureError) as error:
        line_regulation(supply, value)
    print(f"{case}: {error.value}")


# Supply ramps and dips


def supply_record(final, peak, tau, start=1e-3, back=1.1e-3, end=4e-3, points=40001):
    """vout falls to zero during a dip, then rises with a decaying peak; known answers."""
    time = np.linspace(0, end, points)
    since = np.clip(time - back, 0, None)
    rise = final * (1 - np.exp(-since / tau)) + peak * np.exp(-since / (4 * tau)) * (1 - np.exp(-since / tau))
    vout = np.where(time < start, final, np.where(time < back, 0.0, rise))
    return time, vout


def test_supply_peak_and_settling():
    tau = 20e-6
    time, vout = supply_record(0.5, 0.05, tau)
    got = supply_event(time, vout, 1e-3, 1.1e-3, 4e-3)
    print(got)

    # Peak of the sum, found on a fine grid
    since = np.linspace(0, 20 * tau, 200001)
    curve = 0.5 * (1 - np.exp(-since / tau)) + 0.05 * np.exp(-since / (4 * tau)) * (1 - np.exp(-since / tau))
    assert got["peak_mv"] == pytest.approx((curve.max() - 0.5) * 1e3, rel=1e-3)

    # Back within 1 % once the overshoot term falls under 5 mV
    above = since[(curve > 0.505) & (since > tau)]
    assert got["settle_ms"] == pytest.approx(above[-1] * 1e3, rel=1e-3)


def test_supply_peak_is_zero_from_below():
    time, vout = supply_record(0.5, 0.0, 20e-6)
    got = supply_event(time, vout, 1e-3, 1.1e-3, 4e-3)
    print(got)
    assert got["peak_mv"] == 0.0
    assert got["settle_ms"] == pytest.approx(20e-6 * math.log(100) * 1e3, rel=1e-3)


def test_supply_peak_before_start_is_not_counted():
    time, vout = supply_record(0.5, 0.0, 20e-6)
    vout = np.where((time > 0.5e-3) & (time < 0.6e-3), 0.6, vout)
    early = supply_event(time, vout, 0.2e-3, 1.1e-3, 4e-3)
    late = supply_event(time, vout, 1e-3, 1.1e-3, 4e-3)
    print(early, late)
    assert early["peak_mv"] == pytest.approx(100.0, abs=0.01)
    assert late["peak_mv"] == 0.0


def test_supply_final_is_window_end():
    time, vout = supply_record(0.5, 0.0, 20e-6)
    vout = np.where(time > 3e-3, vout + 0.1, vout)
    got = supply_event(time, vout, 1e-3, 1.1e-3, 2.9e-3)
    print(got)
    assert got["peak_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("start, back, end", [(1.1e-3, 1e-3, 4e-3), (1e-3, 1.1e-3, 5e-3),
                                              (1e-3, 4e-3, 4e-3)],
                         ids=["back_before_start", "past_record", "back_at_end"])
def test_supply_rejects_window(start, back, end):
    time, vout = supply_record(0.5, 0.05, 20e-6)
    with pytest.raises(MeasureError) as error:
        supply_event(time, vout, start, back, end)
    print(error.value)


@pytest.mark.xfail(strict=True, reason="listed miss: the final value is the window's last sample, "
                   "so a rise still under way at the window's end reads as settled")
def test_supply_rejects_unsettled_end():
    time, vout = supply_record(0.5, 0.0, 2e-3)
    with pytest.raises(MeasureError) as error:
        supply_event(time, vout, 1e-3, 1.1e-3, 4e-3)
    assert "before it settles" in str(error.value)


def test_supply_rejects_output_held_at_zero():
    time, vout = supply_record(0.5, 0.0, 20e-6)
    vout = np.where(time > 1e-3, 0.0, vout)
    with pytest.raises(MeasureError) as error:
        supply_event(time, vout, 1e-3, 1.1e-3, 4e-3)
    assert "not positive" in str(error.value)


# Command line


def test_cli_settle_small_file():
    result = run_cli(
        "settle", str(CASES / "settle_small.txt"),
        "--signal", "v(vout)", "--after", "1e-3", "--band", "0.01", "--name", "settle_ms",
    )
    print(result.stdout, result.stderr)

    # Exit between 0.610 V at 3 ms and 0.602 V at 4 ms crosses 0.606 V at 3.5 ms
    assert result.returncode == 0
    assert result.stdout == "settle_ms = 2.5\n"


def test_cli_gain_margin_in_signoff_dir(tmp_path):
    frequency = np.logspace(1, 9, 801)
    loop, _ = loop_response(frequency, 2.0, poles=(1e5, 1e5, 1e5))
    write_table(tmp_path / "loop.txt", ["frequency", "loop_re", "loop_im"],
                [frequency, loop.real, loop.imag])
    result = run_cli("gain-margin", "loop.txt", "--name", "gm_db", signoff_dir=tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    name, value = result.stdout.strip().split(" = ")
    assert name == "gm_db"
    assert float(value) == pytest.approx(20 * math.log10(4), abs=0.02)


def test_cli_phase_margin_in_signoff_dir(tmp_path):
    frequency = np.logspace(1, 9, 801)
    loop, _ = loop_response(frequency, 1000.0, poles=(1e3, 1e6))
    write_table(tmp_path / "loop.txt", ["frequency", "loop_re", "loop_im"],
                [frequency, loop.real, loop.imag])
    margin, crossing = phase_margin(frequency, loop)

    result = run_cli("phase-margin", "loop.txt", "--name", "pm_deg", "--ugf-name", "ugf_mhz",
                     signoff_dir=tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["pm_deg", "ugf_mhz"]
    assert float(figures["pm_deg"]) == pytest.approx(margin, rel=1e-5)
    assert float(figures["ugf_mhz"]) == pytest.approx(crossing / 1e6, rel=1e-5)


def test_cli_range_change_both_edges(tmp_path):
    time, vout, hold, injector, ibias = range_record(0.5156, 0.5149, 0.02, 20e-6, end=2e-3)
    second = time > 1.5e-3
    vout = np.where(second, vout + 0.0007 * (1 - np.exp(-(time - 1.5e-3) / 20e-6)), vout)
    write_table(tmp_path / "range.dat", ["time", "v(vout)", "hold", "injector", "ibias"],
                [time, vout, hold, injector, ibias])
    result = run_cli("range-change", "range.dat", "--edges", "1e-3", "1.5e-3",
                     "--names", "idle", "wake", signoff_dir=tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert len(figures) == 12
    assert float(figures["idle_excursion_mv"]) == pytest.approx(20.0, abs=0.05)
    assert float(figures["wake_excursion_mv"]) == pytest.approx(0.7, abs=0.01)


@pytest.mark.parametrize("edges, names, message",
                         [(["1.5e-3", "1e-3"], ["idle", "wake"], "rise in time"),
                          (["1e-3"], ["idle", "wake"], "one name for each edge")],
                         ids=["edges_out_of_order", "names_and_edges_differ"])
def test_cli_range_change_bad_arguments(tmp_path, edges, names, message):
    time, vout, hold, injector, ibias = range_record(0.5156, 0.5149, 0.02, 20e-6, end=2e-3)
    write_table(tmp_path / "range.dat", ["time", "v(vout)", "hold", "injector", "ibias"],
                [time, vout, hold, injector, ibias])
    result = run_cli("range-change", "range.dat", "--edges", *edges, "--names", *names,
                     signoff_dir=tmp_path)
    print(result.stderr)
    assert result.returncode == 2
    assert " = " not in result.stdout
    assert message in result.stderr


def test_cli_range_change_missing_column(tmp_path):
    time, vout, hold, injector, ibias = range_record(0.5156, 0.5149, 0.02, 20e-6, end=2e-3)
    write_table(tmp_path / "range.dat", ["time", "v(vout)", "hold", "ibias"],
                [time, vout, hold, ibias])
    result = run_cli("range-change", "range.dat", "--edges", "1e-3", "--names", "idle",
                     signoff_dir=tmp_path)
    print(result.stderr)
    assert result.returncode == 2
    assert "'injector'" in result.stderr


def test_cli_range_change_match(tmp_path):
    time, vout, hold, injector, ibias = range_record(0.5156, 0.5149, 0.02, 20e-6, end=2e-3)
    vout = np.where(time > 1.5e-3, 0.5153, vout)
    write_table(tmp_path / "range.dat", ["time", "v(vout)", "hold", "injector", "ibias"],
                [time, vout, hold, injector, ibias])
    result = run_cli("range-change", "range.dat", "--edges", "1e-3", "1.5e-3",
                     "--names", "idle", "wake", "--match", "range_match_mv", signoff_dir=tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert len(figures) == 13
    assert float(figures["range_match_mv"]) == pytest.approx(0.7, abs=1e-3)


def test_cli_range_change_match_needs_both_edges(tmp_path):
    time, vout, hold, injector, ibias = range_record(0.5156, 0.5149, 0.02, 20e-6, end=2e-3)
    write_table(tmp_path / "range.dat", ["time", "v(vout)", "hold", "injector", "ibias"],
                [time, vout, hold, injector, ibias])
    result = run_cli("range-change", "range.dat", "--edges", "1e-3", "--names", "idle",
                     "--match", "range_match_mv", signoff_dir=tmp_path)
    print(result.stderr)
    assert result.returncode == 2
    assert " = " not in result.stdout
    assert "two edges" in result.stderr


def test_cli_line_small_file():
    result = run_cli("line", str(CASES / "line_small.txt"), "--supply", "v(vdd)",
                     "--signals", "v(vout)", "vraw", "--names", "line_mv_per_v", "vraw_line_mv_per_v")
    print(result.stdout, result.stderr)

    # vout falls 4 mV/V over the first step, vraw rises 1 mV/V then 3 mV/V
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["line_mv_per_v", "vraw_line_mv_per_v"]
    assert float(figures["line_mv_per_v"]) == pytest.approx(4.0, rel=1e-5)
    assert float(figures["vraw_line_mv_per_v"]) == pytest.approx(3.0, rel=1e-5)


def test_cli_line_names_and_signals_differ():
    result = run_cli("line", str(CASES / "line_small.txt"), "--supply", "v(vdd)",
                     "--signals", "v(vout)", "vraw", "--names", "line_mv_per_v")
    print(result.stderr)
    assert result.returncode == 2
    assert " = " not in result.stdout
    assert "one name for each signal" in result.stderr


def test_cli_supply_two_dips(tmp_path):
    time, first = supply_record(0.5, 0.05, 20e-6, start=1e-3, back=1.1e-3, end=6e-3, points=60001)
    _, second = supply_record(0.5, 0.02, 20e-6, start=3e-3, back=3.1e-3, end=6e-3, points=60001)
    vout = np.where(time < 3e-3, first, second)
    write_table(tmp_path / "brownout.dat", ["time", "v(vout)"], [time, vout])
    results = [run_cli("supply", "brownout.dat", "--signal", "v(vout)", "--start", start,
                       "--back", back, *until, "--name", name, signoff_dir=tmp_path)
               for start, back, until, name in [("1e-3", "1.1e-3", ["--until", "2.99e-3"], "dip1"),
                                                ("3e-3", "3.1e-3", [], "dip2")]]
    for result in results:
        print(result.stdout, result.stderr)
        assert result.returncode == 0
    figures = dict(line.split(" = ") for result in results for line in result.stdout.splitlines())
    assert list(figures) == ["dip1_peak_mv", "dip1_settle_ms", "dip2_peak_mv", "dip2_settle_ms"]
    for name, start, back, end in [("dip1", 1e-3, 1.1e-3, 2.99e-3), ("dip2", 3e-3, 3.1e-3, time[-1])]:
        expected = supply_event(time, vout, start, back, end)
        assert float(figures[f"{name}_peak_mv"]) == pytest.approx(expected["peak_mv"], rel=1e-5)
        assert float(figures[f"{name}_settle_ms"]) == pytest.approx(expected["settle_ms"], rel=1e-5)
    assert float(figures["dip1_peak_mv"]) > 2 * float(figures["dip2_peak_mv"]) > 0


def test_cli_tempco_and_noise(tmp_path):
    temperature = np.arange(-40.0, 105.5, 1.0)
    write_table(tmp_path / "temp.txt", ["temp-sweep", "v(vout)"],
                [temperature, parabola(temperature)])
    frequency = np.logspace(0, 7, 71)
    write_table(tmp_path / "noise.txt", ["frequency", "onoise_spectrum"],
                [frequency, np.full(frequency.shape, 20e-9)])

    tempco = run_cli("tempco", str(tmp_path / "temp.txt"), "--signal", "v(vout)",
                     "--name", "tc_ppm", "--low", "-40", "--high", "105", "--reference", "27")
    noise = run_cli("noise", str(tmp_path / "noise.txt"), "--signal", "onoise_spectrum",
                    "--low", "10", "--high", "1e6", "--name", "vn_uv")
    print(tempco.stdout, tempco.stderr, noise.stdout, noise.stderr)

    assert tempco.returncode == 0 and noise.returncode == 0
    expected_tempco = (parabola(40) - parabola(-40)) / (parabola(27) * 145) * 1e6
    assert float(tempco.stdout.split(" = ")[1]) == pytest.approx(expected_tempco, rel=1e-5)
    assert float(noise.stdout.split(" = ")[1]) == pytest.approx(0.02 * math.sqrt(1e6 - 10), rel=1e-5)


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["settle", "no_such_file.txt", "--signal", "v(vout)", "--after", "0"], "cannot read"),
        (["settle", "settle_small.txt", "--signal", "v(out)", "--after", "0"],
         "available: time, v(vout), vdd#branch"),
        (["tempco", "settle_small.txt", "--signal", "v(vref)"], "available:"),
        (["phase-margin", "settle_small.txt"], "'frequency'"),
        (["settle", "garbled_row.txt", "--signal", "v(vout)", "--after", "0"], "line 5"),
        (["settle", "empty.txt", "--signal", "v(vout)", "--after", "0"], "empty"),
        (["noise", "header_only.txt", "--signal", "v(vout)"], "0 data rows"),
        (["settle", "nan_row.txt", "--signal", "v(vout)", "--after", "0"], "NaN"),
        (["line", "no_such_file.txt", "--supply", "v(vdd)", "--signals", "v(vout)"], "cannot read"),
        (["line", "line_small.txt", "--supply", "v(vsupply)", "--signals", "v(vout)"],
         "'v(vsupply)'"),
        (["line", "line_small.txt", "--supply", "v(vdd)", "--signals", "v(out)"], "'v(out)'"),
        (["line", "line_garbled.txt", "--supply", "v(vdd)", "--signals", "v(vout)"], "line 4"),
        (["line", "line_short.txt", "--supply", "v(vdd)", "--signals", "v(vout)"],
         "at least 3 needed"),
        (["line", "line_supply_falls.txt", "--supply", "v(vdd)", "--signals", "v(vout)"],
         "supply is not strictly increasing"),
        (["line", "empty.txt", "--supply", "v(vdd)", "--signals", "v(vout)"], "empty"),
    ],
    ids=["missing_file", "missing_column", "tempco_column", "no_frequency",
         "garbled_row", "empty_file", "header_only", "nan", "line_missing_file",
         "line_missing_supply", "line_missing_signal", "line_garbled", "line_short",
         "line_supply_falls", "line_empty"],
)
def test_cli_bad_input_fails(arguments, message):
    command, file_name, *options = arguments
    name_option = "--names" if command == "line" else "--name"
    result = run_cli(command, str(CASES / file_name), *options, name_option, "figure")
    print(f"exit {result.returncode}: {result.stderr.strip()}")

    assert result.returncode == 2
    assert " = " not in result.stdout
    assert len(result.stderr.strip().splitlines()) == 1
    assert message in result.stderr
