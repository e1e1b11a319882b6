"""Block benches of the model"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lento_peak.measure import MeasureError, read_table

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))
import slices  # noqa: E402

# ngspice lines that void a run, and the benches' own words for a core that stays off
FAILURES = re.compile(
    r"^\s*error\b|\berror:|singular|timestep too small|transient op|no convergence|"
    r"iterations without convergence|simulation interrupted|does not conduct|carries only",
    re.IGNORECASE,
)

NOISE_POINTS = 20
NOISE_LOW, NOISE_HIGH = 10.0, 1e6

SUPPLIES = """Vsupply vdd 0 {vdd}
Vrange low_power 0 {low_power*vdd}
Ven en 0 {vdd}
"""


def _number(value):
    return f"{value:.9e}"


def read_diode_tables(folder, temps):
    """Currents and a VGS row a temperature, from the files diode_T that the diode deck writes."""
    rows = []
    currents = None
    for t in temps:
        table = read_table(Path(folder) / f"diode_{t:g}")
        if currents is not None and not np.array_equal(table.scale, currents):
            raise MeasureError(f"diode_{t:g} has other currents than diode_{temps[0]:g}")
        currents = table.scale
        rows.append(table.column("v(diode)"))
    return currents, np.array(rows)


def read_points(output, count, width=3):
    """Rows of the lines 'point KEY A B ...' in a log, each of width numbers."""
    rows = []
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] != "point":
            continue
        if len(fields) != width + 1:
            raise MeasureError(f"point line has {len(fields) - 1} values, {width} expected: {line.strip()}")
        try:
            row = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasureError(f"point line is not numeric: {line.strip()}") from None
        if not np.all(np.isfinite(row)):
            raise MeasureError(f"point line has NaN or infinite values: {line.strip()}")
        rows.append(row)
    if len(rows) != count:
        raise MeasureError(f"{count} points expected, {len(rows)} printed")
    return np.array(rows)


class Blocks:
    """Writes each block's deck into the run folder and runs ngspice on it."""

    def __init__(self, folder, header, netlist, log=print):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.log = log

    def run(self, name, title, body, control):
        return self._execute(name, f"* {title}\n.include {self.header}\n.include {self.netlist}\n\n"
                                   f"{body}\n.control\nset num_threads=1\n{control}\n.endc\n.end\n")

    def bench(self, name):
        """A deck of benches/ on this run's models and cells, as signoff runs it."""
        title, rest = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)
        rest = re.sub(r"^\.include (?!/)(\S+)",
                      lambda found: f".include {(ROOT / 'benches' / found.group(1)).resolve()}",
                      rest, flags=re.MULTILINE)
        return self._execute(name, f"{title}\n.include {self.header}\n.include {self.netlist}\n{rest}")

    def _execute(self, name, text):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        self.log(f"model: running {deck.name}")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                capture_output=True, text=True)
        output = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(output)
        if result.returncode != 0:
            raise MeasureError(f"{deck.name}: ngspice exited with {result.returncode}")
        for line in output.splitlines():
            if FAILURES.search(line) and "OSDI(debug)" not in line:
                raise MeasureError(f"{deck.name}: {line.strip()}")
        return output

    def table(self, name):
        return read_table(self.folder / name)

    def points(self, output, count, width=3):
        """Lines 'point KEY A B ...' that a loop echoes, in order."""
        return read_points(output, count, width)

    def core_current(self, temps):
        """M2 current of slice 0, the current into ibias, the M2 gate and pcas, against temperature."""
        body = SUPPLIES + """
* core with its start-up
Xstart vdd 0 en pgate ngate startup
Xcore vdd 0 en low_power pgate pmirror ngate ibias pcas ptat_core

* load ibias with the buffer, as in lento_peak
Vbias ibias bias_load 0
Xbuf vdd 0 en low_power vin out out bias_load buffer
Vin vin 0 0.5
Cload out 0 10p
"""
        units = [f"@n.xcore.xm2_0_{unit}.nsg13_lv_pmos[ids]" for unit in range(slices.PAIR_RATIO)]
        control = f"""save {' '.join(units)} i(vbias) v(pmirror) v(pcas)
dc temp {temps[0]:g} {temps[-1]:g} {temps[1] - temps[0]:g}
let core = {' + '.join(units)}
let bias = i(vbias)
set wr_singlescale
set wr_vecnames
wrdata core.dat core bias v(pmirror) v(pcas)"""
        self.run("core", "ptat_core block, current against temperature", body, control)
        table = self.table("core.dat")
        self._check_scale(table.scale, temps, "core.dat")
        core = table.column("core")
        if np.any(core < 1e-9):
            raise MeasureError(f"core does not conduct: least M2 current {core.min():g} A")
        return core, table.column("bias"), table.column("v(pmirror)"), table.column("v(pcas)")

    def leg_currents(self, temps, gates, cascodes):
        """Copy channel, R1 and diode currents of slice 0 of the output leg, against temperature.

        R1 carries the diode's current, which is the cascode's channel current plus the leakage
        of the cascode and the link into the top of the string.
        """
        body = SUPPLIES + """
* leg alone, its copy at the core's M2 gate voltage, its cascode at the core's pcas, vraw unloaded
Vgate pmirror 0 dc 1
Vcascode pcas 0 dc 0.5
Xleg vdd 0 en low_power pmirror pcas vraw output_leg
"""
        copy = " + ".join(f"@n.xleg.xmc_0_{unit}.nsg13_lv_pmos[ids]" for unit in range(slices.PAIR_RATIO))
        diode = "@n.xleg.xmd_0.nsg13_lv_nmos[ids]"
        steps = []
        for t, v, c in zip(temps, gates, cascodes):
            steps.append(f"""option temp={t:g}
alter vgate dc = {_number(v)}
alter vcascode dc = {_number(c)}
op
let copy = {copy}
let diode = {diode}
echo "point {t:g} $&copy $&diode $&diode\"""")
        output = self.run("leg", "output leg, copy driven at the core's gate voltage", body, "\n".join(steps))
        rows = self.points(output, len(temps), width=4)
        self._check_scale(rows[:, 0], temps, "leg points")
        copy, string, diode = rows[:, 1], rows[:, 2], rows[:, 3]
        if np.any(copy < 1e-9):
            raise MeasureError(f"leg copy does not conduct: least channel current {copy.min():g} A")
        return copy, string, diode

    def diode_curves(self, temps, low, high, points):
        """VGS of one leg diode against current, at each temperature."""
        diode = slices.nmos("MD_0", "diode", "diode", "vss", "diode")
        body = f"""Vss vss 0 0
{diode}
Iforce 0 diode dc {_number(low)}
"""
        step = (high - low) / (points - 1)
        words = " ".join(f"{t:g}" for t in temps)
        control = f"""set wr_singlescale
set wr_vecnames
foreach t {words}
  option temp=$t
  dc Iforce {_number(low)} {_number(high)} {_number(step)}
  wrdata diode_$t v(diode)
end"""
        self.run("diode", "leg diode, VGS against current and temperature", body, control)
        return read_diode_tables(self.folder, temps)

    def r1_resistance(self, temps, currents, vgs):
        """One R1 string, at the leg's current and diode voltage."""
        string = slices.string("R1_0", "top", "diode", slices.R1_UNITS)
        body = "Vss vss 0 0\nVsupply vdd 0 {vdd}\n" + "\n".join(string) + """
Ileg vdd top dc 1u
Vdiode diode 0 dc 0.3
"""
        steps = []
        for t, i, v in zip(temps, currents, vgs):
            steps.append(f"""option temp={t:g}
alter ileg dc = {_number(i)}
alter vdiode dc = {_number(v)}
op
let r1 = (v(top)-v(diode))/{_number(i)}
echo "point {t:g} $&r1 0\"""")
        output = self.run("r1", "one R1 string", body, "\n".join(steps))
        rows = self.points(output, len(temps))
        self._check_scale(rows[:, 0], temps, "R1 points")
        return rows[:, 1]

    def buffer_offset(self, temps, inputs, bias):
        """Output minus input of the buffer as a follower into 10 pF."""
        body = SUPPLIES + """Vin vin 0 dc 0.5
Ibias vdd ibias dc 1u
Xbuf vdd 0 en low_power vin out out ibias buffer
Cload out 0 10p
"""
        steps = []
        for t, v, i in zip(temps, inputs, bias):
            steps.append(f"""option temp={t:g}
alter vin dc = {_number(v)}
alter ibias dc = {_number(i)}
op
let offset = v(out)-v(vin)
echo "point {t:g} $&offset 0\"""")
        output = self.run("offset", "buffer offset against temperature", body, "\n".join(steps))
        rows = self.points(output, len(temps))
        self._check_scale(rows[:, 0], temps, "offset points")
        return rows[:, 1]

    def whole_vout(self, temps):
        """vout of lento_peak against temperature, from the tempco bench."""
        self.bench("tempco")
        table = self.table("tempco.dat")
        self._check_scale(table.scale, temps, "tempco.dat")
        return table.column("v(vout)")

    def reference_noise(self, vin):
        """Noise of the reference at vraw, with ibias loaded by the buffer."""
        body = SUPPLIES.replace("{vdd}\n", "{vdd} ac 1\n", 1) + f"""
Xref vdd 0 en low_power vraw ibias reference

* load ibias with the buffer, as in lento_peak
Xbuf vdd 0 en low_power vin out out ibias buffer
Vin vin 0 {_number(vin)}
Cload out 0 10p
"""
        control = f"""op
let core = v(xref.pmirror)-v(xref.xcore_rbottom_0)
echo "point 0 $&core 0"
noise v(vraw) vsupply dec {NOISE_POINTS} {NOISE_LOW:g} {NOISE_HIGH:g}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata reference_noise.dat onoise_spectrum"""
        output = self.run("reference_noise", "reference, noise at vraw", body, control)

        # An operating point of a self-biased core can land at zero current
        drop = self.points(output, 1)[0, 1]
        if drop < 0.01:
            raise MeasureError(f"core does not conduct: drop across R is {drop:g} V")
        return self._spectrum("reference_noise.dat", "onoise_spectrum")

    def filter_response(self, vin, bias):
        """Transfer of the filter from vraw to vfilt, and its own noise at vfilt."""
        body = SUPPLIES + f"""Vraw vraw 0 dc {_number(vin)} ac 1
Xfilter vraw vfilt 0 noise_filter

* load vfilt with the buffer, as in lento_peak
Ibias vdd ibias dc {_number(bias)}
Xbuf vdd 0 en low_power vfilt out out ibias buffer
Cload out 0 10p
"""
        return self._response("filter", "noise filter, transfer and own noise", body,
                              "vfilt", "vraw", "onoise_spectrum")

    def buffer_response(self, vin, bias):
        """Closed-loop gain of the buffer and its input-referred noise."""
        body = SUPPLIES + f"""Vin vin 0 dc {_number(vin)} ac 1
Ibias vdd ibias dc {_number(bias)}
Xbuf vdd 0 en low_power vin out out ibias buffer
Cload out 0 10p
"""
        return self._response("buffer", "buffer, gain and input-referred noise", body,
                              "out", "vin", "inoise_spectrum")

    def _response(self, name, title, body, node, source, density):
        """Gain from a source of ac 1 to a node, and a noise density of that node."""
        control = f"""ac dec {NOISE_POINTS} {NOISE_LOW:g} {NOISE_HIGH:g}
let gain = mag(v({node}))
set wr_singlescale
set wr_vecnames
wrdata {name}_gain.dat gain
noise v({node}) {source} dec {NOISE_POINTS} {NOISE_LOW:g} {NOISE_HIGH:g}
setplot noise1
wrdata {name}_noise.dat {density}"""
        self.run(name, title, body, control)
        return self._spectrum(f"{name}_gain.dat", "gain"), self._spectrum(f"{name}_noise.dat", density)

    def whole_noise(self):
        """Output noise density of lento_peak, from the noise bench."""
        self.bench("noise")
        return self._spectrum("noise.dat", "onoise_spectrum")

    def _spectrum(self, name, column):
        table = self.table(name)
        return table.scale, table.column(column)

    @staticmethod
    def _check_scale(scale, temps, label):
        if len(scale) != len(temps) or np.max(np.abs(np.asarray(scale) - temps)) > 1e-6:
            raise MeasureError(f"{label}: temperatures {list(scale)} differ from the sweep")
