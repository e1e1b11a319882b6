"""Bench measurements for lento-peak"""

import argparse
import math
import os
import sys

import numpy as np
from scipy.interpolate import CubicSpline


class MeasureError(Exception):
    pass


class Table:

    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data

    @property
    def scale(self):
        return self.data[:, 0]

    def column(self, name):
        matches = [index for index, header in enumerate(self.names) if header == name]
        if not matches:
            raise MeasureError(
                f"column '{name}' not in {self.path}; available: {', '.join(self.names)}"
            )
        if len(matches) > 1:
            raise MeasureError(f"column '{name}' appears {len(matches)} times in {self.path}")
        return self.data[:, matches[0]]


def resolve_path(path):
    base = os.environ.get("SIGNOFF_DIR")
    if base and not os.path.isabs(path):
        return os.path.join(base, path)
    return path


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path, minimum_rows=2):
    # Read file
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file") from None

    # Drop blank lines
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path} is empty")

    # Check header
    names = numbered[0][1]
    if all(_is_number(name) for name in names):
        raise MeasureError(f"{path} has no header line of column names (set wr_vecnames)")

    # Parse rows
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasureError(
                f"{path} line {number}: {len(fields)} fields, header has {len(names)}"
            )
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not numeric: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path} line {number}: NaN or infinite value")
        rows.append(row)

    if len(rows) < minimum_rows:
        raise MeasureError(f"{path} has {len(rows)} data rows, at least {minimum_rows} needed")
    return Table(path, names, np.array(rows, dtype=float))


def _points_between(scale, low, high, unit):
    """Mask of the points from low to high; at least three must lie there."""
    inside = (scale >= low) & (scale <= high)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"only {np.count_nonzero(inside)} points between {low:g} and {high:g} {unit}")
    return inside


def _check_increasing(scale, label):
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{label} is not strictly increasing")


def settling_time(time, value, after, band=0.01, until=None):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)

    # Cut the record at the end of the window, so the final value is the one reached before it
    if until is not None:
        if not time[0] < until <= time[-1]:
            raise MeasureError(
                f"window end {until:g} s is outside the time range {time[0]:g} to {time[-1]:g} s"
            )
        keep = time <= until
        time, value = time[keep], value[keep]

    # Check inputs
    if len(time) < 3:
        raise MeasureError(f"only {len(time)} time points")
    _check_increasing(time, "time")
    if not 0 < band < 1:
        raise MeasureError(f"band {band} must lie between 0 and 1")
    if not time[0] <= after < time[-1]:
        raise MeasureError(
            f"start {after:g} s is outside the time range {time[0]:g} to {time[-1]:g} s"
        )
    final = value[-1]
    if final <= 0:
        raise MeasureError(f"final value {final:g} is not positive")
    limit = band * final

    # Trim to the window
    start = np.searchsorted(time, after, side="right")
    window_time = np.concatenate(([after], time[start:]))
    window_value = np.concatenate(([np.interp(after, time, value)], value[start:]))

    # Find last outside sample
    deviation = window_value - final
    outside = np.nonzero(np.abs(deviation) > limit)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]

    # Refuse an exit in the last segment, because the last sample is then no settled value
    if last >= len(window_time) - 2:
        raise MeasureError(
            "signal is outside the band at the second last sample, so the run ends before it settles"
        )

    # Interpolate the exit
    edge = final + math.copysign(limit, deviation[last])
    fraction = (edge - window_value[last]) / (window_value[last + 1] - window_value[last])
    exit_time = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    return exit_time - after


def box_tempco(temperature, value, low=-40.0, high=105.0, reference=27.0, reach=0.5):
    temperature = np.asarray(temperature, dtype=float)
    value = np.asarray(value, dtype=float)

    # Order the sweep
    if not low < reference < high:
        raise MeasureError(f"reference {reference:g} C must lie between {low:g} and {high:g} C")
    if len(temperature) < 3:
        raise MeasureError(f"only {len(temperature)} temperature points")
    step = np.diff(temperature)
    if np.all(step < 0):
        temperature = temperature[::-1]
        value = value[::-1]
    elif not np.all(step > 0):
        raise MeasureError("temperature sweep is not strictly monotonic")

    # Check the span
    if temperature[0] > low + reach or temperature[-1] < high - reach:
        raise MeasureError(
            f"sweep covers {temperature[0]:g} to {temperature[-1]:g} C, "
            f"it must reach {low:g} and {high:g} C"
        )

    # Collect the box
    inside = _points_between(temperature, low, high, "C")
    box = list(value[inside])

    # Add edge values
    for edge in (low, high):
        if temperature[0] <= edge <= temperature[-1]:
            box.append(np.interp(edge, temperature, value))

    # Interpolate the reference
    nominal = np.interp(reference, temperature, value)
    if nominal <= 0:
        raise MeasureError(f"value at {reference:g} C is {nominal:g}, not positive")
    return (max(box) - min(box)) / (nominal * (high - low)) * 1e6


def phase_margin(frequency, loop):
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)

    # Check the loop
    if len(frequency) < 3:
        raise MeasureError(f"only {len(frequency)} frequency points")
    _check_increasing(frequency, "frequency")
    if frequency[0] <= 0:
        raise MeasureError("frequency must be positive")
    magnitude = np.abs(loop)
    if loop[0].real <= 0:
        raise MeasureError(
            f"loop gain at {frequency[0]:g} Hz has real part {loop[0].real:g}, "
            "the loop sign is wrong"
        )
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain at {frequency[0]:g} Hz is {magnitude[0]:g}, not above 1")

    # Find the downward crossings
    crossings = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(crossings) == 0:
        raise MeasureError("loop gain never falls through 1")
    if magnitude[-1] >= 1:
        raise MeasureError(
            f"loop gain is {magnitude[-1]:g} at {frequency[-1]:g} Hz, "
            "so a crossing may lie above the sweep"
        )

    # Interpolate each crossing
    log_frequency = np.log(frequency)
    log_magnitude = np.log(magnitude)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    results = []
    for index in crossings:
        fraction = -log_magnitude[index] / (log_magnitude[index + 1] - log_magnitude[index])
        crossing = math.exp(
            log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index])
        )
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        results.append((180.0 + angle, crossing))
    return min(results)


def gain_margin(frequency, loop):
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)

    # Check the loop as the phase margin does
    phase_margin(frequency, loop)

    # Find where the phase passes -180 degrees
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    crossings = np.nonzero((phase[:-1] > -180.0) & (phase[1:] <= -180.0))[0]
    if len(crossings) == 0:
        raise MeasureError(
            f"phase never reaches -180 degrees up to {frequency[-1]:g} Hz, so the gain margin "
            "lies above the sweep"
        )

    # Interpolate the gain at each crossing with local cubics in log frequency
    # A straight line between two points cuts the top off a sharp resonance, which is where a
    # loop that rings passes -180 degrees.
    log_frequency = np.log(frequency)
    log_magnitude = np.log(magnitude)
    results = []
    for index in crossings:
        window = slice(max(index - 2, 0), min(index + 4, len(frequency)))
        phase_curve = CubicSpline(log_frequency[window], phase[window])
        gain_curve = CubicSpline(log_frequency[window], log_magnitude[window])

        # bisect the phase curve inside the segment
        low, high = log_frequency[index], log_frequency[index + 1]
        for _ in range(60):
            middle = 0.5 * (low + high)
            if phase_curve(middle) > -180.0:
                low = middle
            else:
                high = middle
        point = 0.5 * (low + high)
        results.append((-20.0 * float(gain_curve(point)) / math.log(10), math.exp(point)))
    return min(results)


def _check_times(time, first, second, what):
    """A record of at least three rising times, with first and second in order inside it."""
    if len(time) < 3:
        raise MeasureError(f"only {len(time)} time points")
    _check_increasing(time, "time")
    if not time[0] < first < second <= time[-1]:
        raise MeasureError(f"{what} do not lie in order inside {time[0]:g} to {time[-1]:g} s")


def range_edge(time, vout, hold, injector, ibias, edge, end):
    """Figures of one range edge at time edge, over the window up to end."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)

    # Check the window
    _check_times(time, edge, end, f"edge at {edge:g} s and window end at {end:g} s")
    inside = _points_between(time, edge, end, "s")

    # Excursion from the last sample before the edge
    before = vout[time < edge][-1]
    excursion = np.max(np.abs(vout[inside] - before))

    # Settling to the new range's own final value
    fine = settling_time(time, vout, edge, 0.001, until=end)
    coarse = settling_time(time, vout, edge, 0.01, until=end)

    # Peaks of the hold, the injector and the least bias
    final_bias = np.interp(end, time, np.asarray(ibias, dtype=float))
    if final_bias <= 0:
        raise MeasureError(f"final bias current {final_bias:g} A is not positive")
    return {
        "excursion_mv": excursion * 1e3,
        "settle_us": coarse * 1e6,
        "settle_fine_us": fine * 1e6,
        "hold_peak_v": float(np.max(np.asarray(hold, dtype=float)[inside])),
        "injector_vsg_max_v": float(np.max(np.asarray(injector, dtype=float)[inside])),
        "ibias_min_pct": float(np.min(np.asarray(ibias, dtype=float)[inside])) / final_bias * 100,
    }


def range_match(time, vout, first, second):
    """Difference of vout just before two edges, as a magnitude."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)

    # Check the edges
    _check_times(time, first, second, f"edges at {first:g} s and {second:g} s")

    # Compare the last samples before each edge
    return abs(vout[time < second][-1] - vout[time < first][-1])


def line_regulation(supply, value):
    """Largest slope magnitude of value against supply, adjacent points or end to end."""
    supply = np.asarray(supply, dtype=float)
    value = np.asarray(value, dtype=float)

    # Check the sweep
    if len(supply) < 3:
        raise MeasureError(f"only {len(supply)} supply points")
    _check_increasing(supply, "supply")

    # Take the worst slope
    steps = np.abs(np.diff(value) / np.diff(supply))
    overall = abs(value[-1] - value[0]) / (supply[-1] - supply[0])
    return max(float(np.max(steps)), overall)


def supply_event(time, vout, start, back, end):
    """Peak of vout above its final value from start on, and its settling time from back."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)

    # Check the window
    if len(time) < 3:
        raise MeasureError(f"only {len(time)} time points")
    _check_increasing(time, "time")
    if not time[0] <= start <= back < end <= time[-1]:
        raise MeasureError(
            f"start {start:g} s, return {back:g} s and window end {end:g} s do not lie in order "
            f"inside {time[0]:g} to {time[-1]:g} s"
        )
    inside = _points_between(time, start, end, "s")

    # Peak above the value at the window's end
    final = np.interp(end, time, vout)
    peak = np.max(vout[inside]) - final
    return {
        "peak_mv": max(peak, 0.0) * 1e3,
        "settle_ms": settling_time(time, vout, back, 0.01, until=end) * 1e3,
    }


def _segment_values(frequency, density, points):
    # Interpolate log-log where both densities are positive, else linearly
    values = []
    for point in points:
        index = min(max(np.searchsorted(frequency, point) - 1, 0), len(frequency) - 2)
        low_density, high_density = density[index], density[index + 1]
        if low_density > 0 and high_density > 0:
            slope = math.log(high_density / low_density) / math.log(
                frequency[index + 1] / frequency[index]
            )
            values.append(low_density * (point / frequency[index]) ** slope)
        else:
            values.append(np.interp(point, frequency, density))
    return values


def integrated_noise(frequency, density, low=10.0, high=1e6, tolerance=1e-6):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)

    # Check inputs
    if not 0 < low < high:
        raise MeasureError(f"band {low:g} to {high:g} Hz is not valid")
    if len(frequency) < 2:
        raise MeasureError(f"only {len(frequency)} frequency points")
    _check_increasing(frequency, "frequency")
    if frequency[0] <= 0:
        raise MeasureError("frequency must be positive")
    if np.any(density < 0):
        raise MeasureError("noise density is negative")
    if frequency[0] > low * (1 + tolerance) or frequency[-1] < high * (1 - tolerance):
        raise MeasureError(
            f"data cover {frequency[0]:g} to {frequency[-1]:g} Hz, "
            f"they must span {low:g} to {high:g} Hz"
        )

    # Clip to the band
    low = max(low, frequency[0])
    high = min(high, frequency[-1])
    inside = (frequency > low) & (frequency < high)
    edge_low, edge_high = _segment_values(frequency, density, [low, high])
    band_frequency = np.concatenate(([low], frequency[inside], [high]))
    band_density = np.concatenate(([edge_low], density[inside], [edge_high]))

    # Integrate each segment
    total = 0.0
    for index in range(len(band_frequency) - 1):
        f1, f2 = band_frequency[index], band_frequency[index + 1]
        d1, d2 = band_density[index], band_density[index + 1]
        if d1 > 0 and d2 > 0:
            # Integrate the power law d1^2 (f/f1)^(2k) in closed form. Use expm1 because the
            # plain formula loses precision near 2k = -1 (a 1/f segment).
            span = math.log(f2 / f1)
            exponent = 2 * math.log(d2 / d1) / span + 1
            argument = exponent * span
            factor = math.expm1(argument) / argument if abs(argument) > 1e-12 else 1.0
            total += d1 * d1 * f1 * span * factor
        else:
            total += (f2 - f1) * (d1 * d1 + d1 * d2 + d2 * d2) / 3
    return math.sqrt(total)


def _format(value):
    return f"{value:.6g}"


def _settle(arguments):
    table = read_table(resolve_path(arguments.file), minimum_rows=3)
    seconds = settling_time(
        table.scale, table.column(arguments.signal), arguments.after, arguments.band, arguments.until
    )
    return [(arguments.name, seconds * 1e3)]


def _tempco(arguments):
    table = read_table(resolve_path(arguments.file), minimum_rows=3)
    ppm = box_tempco(
        table.scale,
        table.column(arguments.signal),
        arguments.low,
        arguments.high,
        arguments.reference,
    )
    return [(arguments.name, ppm)]


def _read_loop(arguments):
    table = read_table(resolve_path(arguments.file), minimum_rows=3)
    return table.column("frequency"), table.column("loop_re") + 1j * table.column("loop_im")


def _phase_margin(arguments):
    margin, crossing = phase_margin(*_read_loop(arguments))
    figures = [(arguments.name, margin)]
    if arguments.ugf_name:
        figures.append((arguments.ugf_name, crossing / 1e6))
    return figures


def _gain_margin(arguments):
    margin, _ = gain_margin(*_read_loop(arguments))
    return [(arguments.name, margin)]


def _noise(arguments):
    table = read_table(resolve_path(arguments.file))
    rms = integrated_noise(table.scale, table.column(arguments.signal), arguments.low, arguments.high)
    return [(arguments.name, rms * 1e6)]


def _range_change(arguments):
    table = read_table(resolve_path(arguments.file), minimum_rows=3)
    columns = [table.column(name) for name in ("v(vout)", "hold", "injector", "ibias")]
    ends = [*arguments.edges[1:], table.scale[-1]]
    figures = []
    for name, edge, end in zip(arguments.names, arguments.edges, ends):
        for figure, value in range_edge(table.scale, *columns, edge, end).items():
            figures.append((f"{name}_{figure}", value))
    if arguments.match:
        matched = range_match(table.scale, columns[0], *arguments.edges)
        figures.append((arguments.match, matched * 1e3))
    return figures


def _line(arguments):
    table = read_table(resolve_path(arguments.file), minimum_rows=3)
    supply = table.column(arguments.supply)
    return [
        (name, line_regulation(supply, table.column(signal)) * 1e3)
        for signal, name in zip(arguments.signals, arguments.names)
    ]


def _supply(arguments):
    table = read_table(resolve_path(arguments.file), minimum_rows=3)
    end = table.scale[-1] if arguments.until is None else arguments.until
    got = supply_event(table.scale, table.column(arguments.signal), arguments.start, arguments.back, end)
    return [(f"{arguments.name}_{figure}", value) for figure, value in got.items()]


def build_parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m lento_peak.measure",
        description="Read an ngspice wrdata file and print figures as 'name = number'.",
    )
    commands = parser.add_subparsers(dest="command", required=True)

    settle = commands.add_parser("settle", help="settling time in ms after a start time")
    settle.add_argument("file")
    settle.add_argument("--signal", required=True, help="column of the settling signal")
    settle.add_argument("--after", type=float, required=True, help="start time in s")
    settle.add_argument("--band", type=float, default=0.01, help="band as a share of the final value")
    settle.add_argument("--until", type=float, help="end of the window in s (default: end of record)")
    settle.add_argument("--name", required=True)
    settle.set_defaults(handler=_settle)

    tempco = commands.add_parser("tempco", help="box temperature coefficient in ppm/C")
    tempco.add_argument("file")
    tempco.add_argument("--signal", required=True)
    tempco.add_argument("--low", type=float, default=-40.0, help="C")
    tempco.add_argument("--high", type=float, default=105.0, help="C")
    tempco.add_argument("--reference", type=float, default=27.0, help="C")
    tempco.add_argument("--name", required=True)
    tempco.set_defaults(handler=_tempco)

    margin = commands.add_parser(
        "phase-margin", help="phase margin in degrees from frequency, loop_re and loop_im"
    )
    margin.add_argument("file")
    margin.add_argument("--name", required=True)
    margin.add_argument("--ugf-name", help="also print the unity-gain frequency in MHz")
    margin.set_defaults(handler=_phase_margin)

    gain = commands.add_parser(
        "gain-margin", help="gain margin in dB where the loop's phase passes -180 degrees"
    )
    gain.add_argument("file")
    gain.add_argument("--name", required=True)
    gain.set_defaults(handler=_gain_margin)

    change = commands.add_parser(
        "range-change", help="excursion, settling and peaks after each edge of the range pin"
    )
    change.add_argument("file")
    change.add_argument("--edges", type=float, nargs="+", required=True, help="edge times in s")
    change.add_argument("--names", nargs="+", required=True, help="a name for each edge")
    change.add_argument(
        "--match", help="also print under this name the change of vout between two edges in mV"
    )
    change.set_defaults(handler=_range_change)

    supply = commands.add_parser(
        "supply", help="peak above the final value and settling time after a supply event"
    )
    supply.add_argument("file")
    supply.add_argument("--signal", required=True, help="column of the output")
    supply.add_argument("--start", type=float, required=True, help="start of the event in s")
    supply.add_argument("--back", type=float, required=True, help="time the supply is back in s")
    supply.add_argument("--until", type=float, help="end of the window in s (default: end of record)")
    supply.add_argument("--name", required=True)
    supply.set_defaults(handler=_supply)

    line = commands.add_parser("line", help="largest slope magnitude over a supply sweep in mV/V")
    line.add_argument("file")
    line.add_argument("--supply", required=True, help="column of the supply")
    line.add_argument("--signals", nargs="+", required=True, help="columns to judge")
    line.add_argument("--names", nargs="+", required=True, help="a name for each signal")
    line.set_defaults(handler=_line)

    noise = commands.add_parser("noise", help="integrated noise in uVrms")
    noise.add_argument("file")
    noise.add_argument("--signal", required=True, help="column of the density in V/sqrt(Hz)")
    noise.add_argument("--low", type=float, default=10.0, help="Hz")
    noise.add_argument("--high", type=float, default=1e6, help="Hz")
    noise.add_argument("--name", required=True)
    noise.set_defaults(handler=_noise)
    return parser


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    if arguments.command == "range-change":
        if len(arguments.names) != len(arguments.edges):
            print("measure range-change: give one name for each edge", file=sys.stderr)
            return 2
        if any(later <= earlier for earlier, later in zip(arguments.edges, arguments.edges[1:])):
            print("measure range-change: edges must rise in time", file=sys.stderr)
            return 2
        if arguments.match and len(arguments.edges) != 2:
            print("measure range-change: --match needs exactly two edges", file=sys.stderr)
            return 2
    if arguments.command == "line" and len(arguments.names) != len(arguments.signals):
        print("measure line: give one name for each signal", file=sys.stderr)
        return 2

    # Compute every figure before printing any
    try:
        figures = arguments.handler(arguments)
    except MeasureError as error:
        print(f"measure {arguments.command}: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        if not math.isfinite(value):
            print(f"measure {arguments.command}: {name} is not a finite number", file=sys.stderr)
            return 2

    for name, value in figures:
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
