#!/usr/bin/env python3
"""Sizes and netlister of the reference cell"""

from collections import namedtuple
from pathlib import Path

Mos = namedtuple("Mos", "w l ng")

SLICES = 8
PAIR_RATIO = 3

# The kit's PMOS model loses current per micron above about 14 um a finger (finger_sweep
# bench), so no finger is drawn wider than 10 um.
FINGER_MAX = 10

# one rppd unit, 1 um wide, so R1/R is a count of units
RES_W, RES_L = 1, 20
R_UNITS = 7
R1_UNITS = 38

# sizes in um, shared by the schematic and the layout
MOS = {
    # peaking pair and bias copy, all one unit
    "unit": Mos(32, 2, 4),

    # leg copy, one M2 unit, so that the leg carries the core current
    "copy": Mos(32, 2, 4),

    # cascodes of M2 and of the leg copy, alike, so that both hold their drains alike
    "cascode_p": Mos(16, 1, 2),

    # cascode of the forcing mirror's output, weak inversion for a small VGS
    "cascode_n": Mos(10, 1, 1),

    # forcing mirror, strong inversion for noise and matching
    "force": Mos(2, 30, 1),

    # leg diode, VGS above 0.16 V at fast_hot
    "diode": Mos(8, 0.15, 1),

    # taps of a slice onto the buses, and drain switches
    "drain_n": Mos(10, 1, 1),
    "drain_p": Mos(4, 2, 1),
    "drain_small": Mos(2, 0.5, 1),

    # leg link in an N-well of its own at vraw, so that it has no body effect and vraw is its
    # whole gate drive: 0.34 % of R1 at slow_cold (design notes, "Range switch resistance").
    # At 0.25 um its fingers leave Metal2 room between the risers.
    "link": Mos(40, 0.25, 8),

    # off-slice hold
    "hold": Mos(0.3, 1, 1),

    # cascode gate of a leg slice: pass from pcas, or pull to vdd when off
    "gate_pass": Mos(0.5, 1, 1),

    # cascode bias: pcas is vdd less the VSG of a long diode, ncas one MF diode plus one cascode
    "bias_sink": Mos(1, 30, 1),
    "bias_diode_p": Mos(1, 4, 1),
    "bias_diode_n": Mos(20, 1, 2),

    # range sequencer: weak devices against the tap gates of seven slices space its steps,
    # and the strong pull-up of late waits for off to be fully high
    "slow_n": Mos(0.3, 8, 1),
    "slow_p": Mos(0.3, 5, 1),
    "strong_p": Mos(4, 0.5, 1),

    # local inverters and the PMOS disable pulls, long and narrow to leak little
    "inverter_n": Mos(0.5, 0.5, 1),
    "inverter_p": Mos(1, 0.5, 1),
    "disable": Mos(0.3, 2, 1),

    # The kit's NMOS threshold rises as L shrinks (reverse short-channel effect), so the NMOS
    # pulls are short: 0.3/2 um leaked 5.8 nA at fast_hot, 0.3/0.13 um leaks 0.6 nA.
    "disable_n": Mos(0.3, 0.13, 1),

    # start-up: weak stack at most a fifth of the sense unit at ff and -40 C
    "weak": Mos(0.15, 25, 1),
    "start_hold": Mos(0.5, 0.5, 1),
    "injector": Mos(0.5, 2, 1),
}
WEAK_STACK = 8

HERE = Path(__file__).resolve().parent


def um(value):
    return f"{value:g}u"


def check_fingers():
    for name, size in MOS.items():
        if size.w / size.ng > FINGER_MAX + 1e-9:
            raise SystemExit(f"slices: {name} has {size.w / size.ng:g} um fingers")


def mos(kind, name, d, g, s, size, note="", body=None):
    body = body or ("vdd" if kind == "pmos" else "vss")
    size = MOS[size]
    line = (f"X{name} {d} {g} {s} {body} sg13_lv_{kind} "
            f"w={um(size.w)} l={um(size.l)} ng={size.ng} m=1")
    return line + (f"  $ {note}" if note else "")


def pmos(name, d, g, s, size, note="", body=None):
    return mos("pmos", name, d, g, s, size, note, body)


def nmos(name, d, g, s, size, note=""):
    return mos("nmos", name, d, g, s, size, note)


def string(name, top, bottom, units, note="", body="vss"):
    """Series string of rppd units, with its inner nodes named after the string."""
    nodes = [top] + [f"{name.lower()}_{unit}" for unit in range(1, units)] + [bottom]
    lines = [
        f"X{name}_{unit} {nodes[unit]} {nodes[unit + 1]} {body} rppd w={um(RES_W)} l={um(RES_L)} b=0 m=1"
        for unit in range(units)
    ]
    if note:
        lines[0] += f"  $ {note}"
    return lines


def switch_gates(k):
    # slice 0 is never switched off, but keeps the same switches so that all slices match
    return ("vdd", "vss") if k == 0 else ("on", "off")


def late_gates(k):
    return ("vdd", "vss") if k == 0 else ("late", "late_b")


# A slice is one branch, M1 through its own R into its own forcing-mirror sink MF1, fed from
# its own M2 and MF2. Its drain1 and rbottom nodes are only tapped onto the pmirror and pgate
# buses, so the taps carry the mismatch between slices and nothing else. A range change opens
# the taps first and stops the branch at M2 afterwards (and in the other order to wake), so
# no slice is half cut while its taps still join the buses. The drains of the stopped slices
# still rise to vdd and lift the buses for a few microseconds (design notes, "Range change
# while running").
#
# Every drain that would follow vdd is held: M2 and the leg copy by PMOS cascodes on pcas, MF1 by
# an NMOS cascode on ncas. No NMOS whose gate sits at vdd touches the core's or the leg's nodes
# away from vdd, because their gate current grows steeply with vdd (design notes, "Line
# regulation"). The taps are NMOS only for that reason: at pmirror and pgate their gates see
# about one VSG.


def core_tap(name, node, bus, gate):
    """Tap of a slice's string onto a bus, on while its gate is high."""
    return [nmos(name, node, gate, bus, "drain_n", "tap, VGS is one VSG at every corner")]


def leg_link(name, top, gate, vraw="vraw"):
    """Link of a leg slice's top onto vraw, on while its gate is low."""
    return [pmos(name, top, gate, vraw, "link", "link, body at vraw, no DC current", body=vraw)]


def core_slice(k):
    gate, _ = switch_gates(k)
    late, late_b = late_gates(k)
    ngate = "ngate" if k == 0 else f"ngate_{k}"
    lines = [f"* slice {k}"]

    # forcing-mirror gates of the slice, held at vss when off
    lines.append(nmos(f"HNG_{k}", ngate, late_b, "vss", "hold",
                      "parks the gates at vss, so that the off slice draws nothing"))

    # peaking diode and its string, tapped onto the buses
    lines.append(pmos(f"M1_{k}", f"drain1_{k}", "pgate", "vdd", "unit",
                      "peaking diode unit, IC about 0.25"))
    lines += core_tap(f"SAN_{k}", f"drain1_{k}", "pmirror", gate)
    lines += string(f"R_{k}", f"drain1_{k}", f"rbottom_{k}", R_UNITS, "sets I = n VT ln3 / R")
    lines += core_tap(f"SRN_{k}", f"rbottom_{k}", "pgate", gate)

    # forcing mirror, its output held near the diode's VGS
    lines.append(nmos(f"MFC_{k}", f"rbottom_{k}", "ncas", f"held_{k}", "cascode_n",
                      "holds MF1's drain as MF2's"))
    lines.append(nmos(f"MF1_{k}", f"held_{k}", ngate, "vss", "force", "forcing mirror"))
    for unit in range(PAIR_RATIO):
        lines.append(pmos(f"M2_{k}_{unit}", f"drain2_{k}", "pmirror", "vdd", "unit",
                          "peaking unit, K = 3 a slice"))
    lines.append(pmos(f"MCP_{k}", f"cascode2_{k}", "pcas", f"drain2_{k}", "cascode_p",
                      "holds M2's drain as the leg copy's"))
    lines.append(nmos(f"SD_{k}", f"cascode2_{k}", late, ngate, "drain_small", "drain switch"))
    lines.append(nmos(f"MF2_{k}", f"force2_{k}", ngate, "vss", "force",
                      "forcing mirror diode"))
    lines.append(nmos(f"SE_{k}", f"force2_{k}", late, ngate, "drain_small", "drain switch"))

    # bias copy, three units as drawn
    for unit in range(PAIR_RATIO):
        lines.append(pmos(f"MB_{k}_{unit}", f"bias_{k}", "pmirror", "vdd", "unit",
                          "PTAT copy for the buffer, 1 uA a slice"))
    lines.append(nmos(f"SB_{k}", f"bias_{k}", gate, "ibias", "drain_small", "drain switch"))
    return lines


def cascode_bias():
    """pcas and ncas from half of an MF current, so that both rise with ngate at start-up."""
    return [
        nmos("MBS", "pcas", "ngate", "vss", "bias_sink", "half an MF current"),
        pmos("MBP", "pcas", "pcas", "vdd", "bias_diode_p", "VSG about 0.3 V above a cascode's"),
        pmos("MBQ", "ncas", "pcas", "vdd", "bias_diode_p"),
        nmos("MBN", "ncas", "ncas", "nbase", "bias_diode_n",
             "a cascode's density four times over, so MF1 sits just under MF2"),
        nmos("MBF", "nbase", "nbase", "vss", "bias_sink", "MF's density"),
    ]


def leg_slice(k):
    gate, off = ("vdd", "vss") if k == 0 else ("on", "off")
    lines = [f"* slice {k}"]
    for unit in range(PAIR_RATIO):
        lines.append(pmos(f"MC_{k}_{unit}", f"copy_{k}", "pmirror", "vdd", "copy",
                          "copy of an M2 unit, same size"))
    lines.append(pmos(f"MCC_{k}", f"top_{k}", f"cgate_{k}", f"copy_{k}", "cascode_p",
                      "holds the copy's drain as M2's, and stops the leg when off"))
    lines.append(pmos(f"SCP_{k}", f"cgate_{k}", off, "pcas", "gate_pass"))
    lines.append(pmos(f"SCU_{k}", f"cgate_{k}", gate, "vdd", "gate_pass"))
    lines += string(f"R1_{k}", f"top_{k}", f"diode_{k}", R1_UNITS,
                    "R1/R cancels the diode's falling VGS")
    lines.append(nmos(f"MD_{k}", f"diode_{k}", f"diode_{k}", "vss", "diode", "leg diode unit"))
    lines += leg_link(f"SG_{k}", f"top_{k}", off)
    return lines


def inverter(name, a, y, size="inverter"):
    return [nmos(f"{name}N", y, a, "vss", f"{size}_n"), pmos(f"{name}P", y, a, "vdd", f"{size}_p")]


def sequencer():
    """Idle: on falls, then off rises, then late falls. Wake: late rises, then on, then off.

    Every gate reads only signals that come before it, so that each node is a function of
    low_power alone in DC and Newton's first solve converges (design notes, "Range sequencer
    in a loop").
    """
    return [
        # on and off: weak inverters, slow against the load of seven slices' taps
        *inverter("IL", "low_power", "on", "slow"),
        *inverter("IO", "on", "off", "slow"),

        # late = NAND(low_power, off): the strong pull-up gated by off holds late high until off
        # is fully high, and the one gated by low_power raises late first at the wake edge
        # The pull-up gated by low_power is weak, so that late ramps up over a fraction of a
        # microsecond. A strong one snapped late and the drain switches of seven slices up within
        # nanoseconds, midway through a slow pin edge, and transient runs stopped there on
        # 'timestep too small'.
        pmos("IMP1", "late", "low_power", "vdd", "slow_p"),
        pmos("IMP2", "late", "off", "vdd", "strong_p"),
        nmos("IMN1", "late", "low_power", "late_pull", "slow_n"),
        nmos("IMN2", "late_pull", "off", "vss", "slow_n"),
        *inverter("IN", "late", "late_b"),
    ]


def core_lines():
    lines = [
        "* local complements",
        *sequencer(),
        *inverter("IE", "en", "enb"),
        "",
        "* disable",
        pmos("PG", "pgate", "en", "vdd", "disable"),
        pmos("PM", "pmirror", "en", "vdd", "disable"),
        nmos("PB", "ibias", "enb", "vss", "disable_n"),
        nmos("NG", "ngate", "enb", "vss", "disable_n"),
        "",
    ]
    lines += ["* cascode bias", *cascode_bias(), ""]
    for k in range(SLICES):
        lines += core_slice(k) + [""]
    return lines


def leg_lines():
    lines = [
        "* local complements",
        *inverter("IL", "low_power", "on"),
        *inverter("IO", "on", "off"),
        *inverter("IE", "en", "enb"),
        "",
        "* disable",
        nmos("PV", "vraw", "enb", "vss", "disable_n"),
        "",
    ]
    for k in range(SLICES):
        lines += leg_slice(k) + [""]
    return lines


def startup_lines():
    stack = ["sense"] + [f"stack{index}" for index in range(1, WEAK_STACK)] + ["vss"]
    return [
        "* local complement",
        *inverter("IE", "en", "enb"),
        "",
        "* sense, one M1 unit at pgate",
        pmos("MS", "sense", "pgate", "vdd", "unit", "copies the current of one M1 unit"),
        "",
        "* weak stack",
        *[nmos(f"MK{index + 1}", stack[index], "en", stack[index + 1], "weak",
               "weak stack, at most a fifth of the sense current at ff and -40 C" if index == 0 else "")
          for index in range(WEAK_STACK)],
        "",
        "* hold the injector off while disabled",
        pmos("MH", "sense", "en", "vdd", "start_hold", "small, only pulls sense to vdd"),
        "",
        "* injector into the forcing mirror, current limited by its length",
        pmos("MI", "ngate", "sense", "vdd", "injector", "L of 2 um limits the injected current"),
        "",
    ]


# ports of the children of reference, in subcircuit order
PORTS = {
    "startup": "vdd vss en pgate ngate",
    "ptat_core": "vdd vss en low_power pgate pmirror ngate ibias pcas",
    "output_leg": "vdd vss en low_power pmirror pcas vraw",
}


def write_cell(name, body):
    lines = [
        f"* {name}",
        "* Typed out by cells/slices.py; edit there and run it again.",
        f".subckt {name} {PORTS[name]}",
        "",
        *body,
        f".ends {name}",
    ]
    (HERE / f"{name}.spice").write_text("\n".join(lines) + "\n")


def switch_probe(name, switch):
    """A switch's replica at the copied terminal voltages of the drawn one, its drain 0.5 mV above
    and below; its two currents come out as voltages in microamperes."""
    copies = [f"E{net} {net}_copy 0 {net} 0 1" for net in ("a", "b", "gate", "vdd", "vss")]
    return [
        f".subckt {name}_probe a b gate vdd vss above_ua below_ua",
        *copies,
        "Vabove above a_copy 0.5m",
        "Vbelow below a_copy -0.5m",
        *[f"X{side} {side} b_copy gate_copy vdd_copy vss_copy {name}_switch"
          for side in ("above", "below")],
        "Habove above_ua 0 Vabove 1e6",
        "Hbelow below_ua 0 Vbelow 1e6",
        f".ends {name}_probe",
        f".subckt {name}_switch a b gate vdd vss",
        *switch,
        f".ends {name}_switch",
        "",
    ]


def segment_probe(name, string_lines):
    """A segment's replica between the copied voltages of the drawn one's ends; its current comes
    out as a voltage in microamperes."""
    return [
        f".subckt {name}_probe top bottom vss ua",
        *[f"E{net} {net}_copy 0 {net} 0 1" for net in ("top", "bottom", "vss")],
        "Vsense top_copy sensed 0",
        *string_lines,
        "Hsense ua 0 Vsense 1e6",
        f".ends {name}_probe",
        "",
    ]


def switch_replicas():
    """Probes of the range switches and of their segments, each drawn as in the reference, for
    the switches bench."""
    return [
        "* probes of the range switches and of their segments, each drawn as in the reference",
        "* Typed out by cells/slices.py; edit there and run it again.",
        "",
        *switch_probe("core_tap", core_tap("SW", "a", "b", "gate")),
        *switch_probe("leg_link", leg_link("SW", "a", "gate", vraw="b")),
        *segment_probe("core_segment",
                       string("R", "sensed", "bottom_copy", R_UNITS, body="vss_copy")),
        *segment_probe("leg_segment",
                       string("R1", "sensed", "bottom_copy", R1_UNITS, body="vss_copy")),
    ]


if __name__ == "__main__":
    check_fingers()
    write_cell("startup", startup_lines())
    write_cell("ptat_core", core_lines())
    write_cell("output_leg", leg_lines())
    (HERE.parent / "benches/switch_replicas.spice").write_text("\n".join(switch_replicas()))
    print("wrote startup.spice, ptat_core.spice, output_leg.spice and the switches bench's probes")
