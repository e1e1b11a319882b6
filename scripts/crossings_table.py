#!/usr/bin/env python3
"""Crossings table of the design notes, from the logs of make crossings

Reads build/crossings/BENCH.log, which make crossings writes, and prints the reStructuredText
table that the design notes hold between their markers. It fails on a crossing or range that
printed no figures, so a table with a hole is never printed.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGS = ROOT / "build" / "crossings"

# the crossings of crossings/crossings.toml, in its order, with the words of the table
CROSSINGS = {
    "ss_cold_high_supply": "ss, 1.32 V, -40 C, passives wcs",
    "ff_hot_low_supply": "ff, 1.08 V, 105 C, passives bcs",
    "ss_hot_low_supply": "ss, 1.08 V, 105 C, passives bcs",
    "ff_cold_wcs_passives": "ff, 1.32 V, -40 C, passives wcs",
    "ff_hot_wcs_passives": "ff, 1.32 V, 105 C, passives wcs",
    "ss_cold_bcs_passives": "ss, 1.08 V, -40 C, passives bcs",
    "fs_hot_high_supply": "fs, 1.32 V, 105 C, passives typical",
    "sf_cold_low_supply": "sf, 1.08 V, -40 C, passives wcs",
}
LINE = re.compile(r"^(\w+) (\w+)(?: low_power=([01])\.0)?: (.*)$")


def read(bench):
    """Figures of one bench: {crossing: {range: {name: value}}}, range '' where none is set."""
    path = LOGS / f"{bench}.log"
    if not path.exists():
        raise SystemExit(f"crossings_table: {path} is missing; run make crossings first")
    figures = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line)
        if not match or match.group(1) != bench or match.group(2) not in CROSSINGS:
            continue
        pairs = dict(item.split("=", 1) for item in match.group(4).split(", "))
        figures.setdefault(match.group(2), {})[match.group(3) or ""] = {
            name: float(value) for name, value in pairs.items()}
    return figures


def pair(figures, crossing, name, form, ranges=("0", "1"), scale=1.0):
    values = []
    for key in ranges:
        try:
            values.append(form.format(figures[crossing][key][name] * scale))
        except KeyError:
            raise SystemExit(f"crossings_table: no {name} at {crossing}, range {key or 'none'}")
    return " / ".join(values)


def pair_worst(figures, crossing, names, form, ranges=("0", "1")):
    values = []
    for key in ranges:
        try:
            values.append(form.format(max(figures[crossing][key][name] for name in names)))
        except KeyError:
            raise SystemExit(f"crossings_table: no {names} at {crossing}, range {key}")
    return " / ".join(values)


def rows(data, crossing):
    settle, tempco, noise = data["settle"], data["tempco"], data["noise"]
    stability, switches, startup = data["stability"], data["switches"], data["startup"]
    change, steps = data["range_change"], data["range_steps"]
    ramps, brownout, line = data["ramps"], data["brownout"], data["line"]
    one = ("",)
    return [
        ("settle", "LN / LP",
         f"vout {pair(settle, crossing, 'vout_v', '{:.3f}')} V, "
         f"settled in {pair(settle, crossing, 'settle_ms', '{:.2f}')} ms, "
         f"injector VSG {pair(settle, crossing, 'injector_vsg_v', '{:.1f}', scale=1e3)} mV",
         "0.4 to 0.95 V, 2 ms, 0.1 V"),
        ("tempco", "LN / LP",
         f"{pair(tempco, crossing, 'tc_ppm', '{:.1f}')} ppm/C, "
         f"least VSD of M1 {pair(tempco, crossing, 'vsd_vt_min', '{:.2f}')} VT, "
         f"least diode VGS {pair(tempco, crossing, 'diode_vgs_min', '{:.3f}')} V, "
         f"injector VSG at most {pair(tempco, crossing, 'injector_vsg_max_v', '{:.1f}', scale=1e3)} mV, "
         f"least VDS/VDSsat of the held devices {pair(tempco, crossing, 'least_saturation', '{:.2f}')}",
         "200 ppm/C, 5 VT, 0.16 V, 0.1 V, 1"),
        ("line", "LN / LP",
         f"vout {pair(line, crossing, 'line_mv_per_v', '{:.2f}')} mV/V, "
         f"vraw {pair(line, crossing, 'vraw_line_mv_per_v', '{:.2f}')} mV/V",
         "1 mV/V (own row, at the corners)"),
        ("noise", "LN",
         f"{pair(noise, crossing, 'vn_uv', '{:.1f}', ('0',))} uVrms "
         f"(low-power range {pair(noise, crossing, 'vn_uv', '{:.1f}', ('1',))}, judged by no row)",
         "50 uVrms"),
        ("stability", "LN / LP",
         f"phase margin {pair(stability, crossing, 'pm_deg', '{:.1f}')} deg, "
         f"gain margin {pair(stability, crossing, 'gm_db', '{:.1f}')} dB, "
         f"input pair VDS {pair(stability, crossing, 'pair_vds_v', '{:.3f}')} V",
         "55 deg, 10 dB, 0.1 V"),
        ("switches", "LN",
         f"{pair(switches, crossing, 'ron_pct', '{:.2f}', ('0',))} % "
         f"(Rz2 switch {pair(switches, crossing, 'rz2_switch_ohm', '{:.0f}', ('0',))} Ohm)",
         "1 %"),
        ("startup", "LN / LP",
         f"peak above final during the 1 ms ramp "
         f"{pair(startup, crossing, 'ramp_overshoot_mv', '{:.1f}')} mV, "
         f"settled {pair(startup, crossing, 'ramp_ms', '{:.2f}')} ms after the ramp and "
         f"{pair(startup, crossing, 'enable_ms', '{:.2f}')} ms after en",
         "none, 2 ms, 2 ms"),
        ("range_change", "idle / wake",
         f"excursion {pair(change, crossing, 'idle_excursion_mv', '{:.2f}', one)} / "
         f"{pair(change, crossing, 'wake_excursion_mv', '{:.2f}', one)} mV, "
         f"injector VSG {pair(change, crossing, 'idle_injector_vsg_max_v', '{:.3f}', one)} / "
         f"{pair(change, crossing, 'wake_injector_vsg_max_v', '{:.3f}', one)} V, "
         f"hold {pair(change, crossing, 'idle_hold_peak_v', '{:.2f}', one, 1e3)} / "
         f"{pair(change, crossing, 'wake_hold_peak_v', '{:.2f}', one, 1e3)} mV, "
         f"least ibias {pair(change, crossing, 'idle_ibias_min_pct', '{:.1f}', one)} / "
         f"{pair(change, crossing, 'wake_ibias_min_pct', '{:.1f}', one)} % of final, "
         f"back within 0.1 % in {pair(change, crossing, 'idle_settle_fine_us', '{:.0f}', one)} / "
         f"{pair(change, crossing, 'wake_settle_fine_us', '{:.0f}', one)} us, "
         f"ranges differ by {pair(change, crossing, 'range_match_mv', '{:.2f}', one)} mV",
         "5 mV, 0.1 V, 0.1 V, 0.5 mV (own rows, at the corners)"),
        ("range_steps", "idle / wake",
         f"print step 2 us, maximum step 5 us, 1 us edges: excursion "
         f"{pair(steps, crossing, 'steps_idle_excursion_mv', '{:.2f}', one)} / "
         f"{pair(steps, crossing, 'steps_wake_excursion_mv', '{:.2f}', one)} mV",
         "5 mV (own rows, at the corners)"),
        ("ramps", "LN / LP",
         "peak above final on the 10 us, 100 us, 1 ms, 10 ms ramps and the 1 ms ramp with a "
         "range edge " + ", ".join(pair(ramps, crossing, f"ramp_{name}_peak_mv", '{:.1f}')
                                   for name in ("10us", "100us", "1ms", "10ms", "range"))
         + " mV, settled at most "
         + pair_worst(ramps, crossing, [f"ramp_{name}_settle_ms" for name in
                                        ("10us", "100us", "1ms", "10ms", "range")], '{:.2f}')
         + " ms",
         "10 mV, 2 ms (own rows, at the corners)"),
        ("brownout", "LN / LP",
         f"peak above final from the dip to 0.8 V "
         f"{pair(brownout, crossing, 'dip_800mv_peak_mv', '{:.1f}')} mV and to 0.45 V "
         f"{pair(brownout, crossing, 'dip_450mv_peak_mv', '{:.1f}')} mV, back within 1 % in "
         f"{pair(brownout, crossing, 'dip_800mv_settle_ms', '{:.2f}')} and "
         f"{pair(brownout, crossing, 'dip_450mv_settle_ms', '{:.2f}')} ms",
         "10 mV, 2 ms (own rows, at the corners)"),
    ]


def main():
    benches = ["settle", "tempco", "line", "noise", "stability", "switches", "startup",
               "range_change", "range_steps", "ramps", "brownout"]
    data = {bench: read(bench) for bench in benches}
    out = [
        ".. list-table:: Crossings with the three blocks extracted (``make crossings``), "
        "low-noise / low-power range",
        "   :header-rows: 1",
        "   :widths: 18 9 8 47 18",
        "",
        "   * - Crossing",
        "     - Bench",
        "     - Range",
        "     - Figures",
        "     - Limits",
    ]
    for crossing, words in CROSSINGS.items():
        for index, (bench, ranges, figures, limits) in enumerate(rows(data, crossing)):
            out.append(f"   * - {words if index == 0 else ''}".rstrip() + ("" if index == 0 else " "))
            out += [f"     - {bench}", f"     - {ranges}", f"     - {figures}", f"     - {limits}"]
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
