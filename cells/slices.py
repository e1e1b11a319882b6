#!/usr/bin/env python3
"""Slice netlister for the core and the output leg."""

import math
from pathlib import Path

SLICES = 8
FINGER_MAX = 10

# peaking pair unit
UNIT_W, UNIT_L = 32, 2
PAIR_RATIO = 3

# forcing mirror
FORCE_W, FORCE_L = 2, 30

# resistors, rppd 1 um wide
R_LENGTH = 140
R1_LENGTH = 760

# leg diode
DIODE_W, DIODE_L = 8, 0.15

# switches
RSW_W, RSW_L = 120, 1
RSWP_W, RSWP_L = 60, 0.5
R1SW_W, R1SW_L = 30, 0.5
LINK_W, LINK_L = 2, 1
DRAIN_W, DRAIN_L = 2, 0.5
SWA_W, SWA_L = 10, 1
SWAP_W, SWAP_L = 4, 2
HOLD_W, HOLD_L = 0.3, 1

HERE = Path(__file__).resolve().parent


def um(value):
    return f"{value:g}u"


def fingers(w):
    # the kit's MOS models go wrong above about 16 um a finger
    return max(1, math.ceil(w / FINGER_MAX - 1e-9))


def pmos(name, d, g, s, w, l, note=""):
    line = f"X{name} {d} {g} {s} vdd sg13_lv_pmos w={um(w)} l={um(l)} ng={fingers(w)} m=1"
    return line + (f"  $ {note}" if note else "")


def nmos(name, d, g, s, w, l, note=""):
    line = f"X{name} {d} {g} {s} vss sg13_lv_nmos w={um(w)} l={um(l)} ng={fingers(w)} m=1"
    return line + (f"  $ {note}" if note else "")


def rppd(name, a, b, length, note=""):
    line = f"X{name} {a} {b} vss rppd w=1u l={um(length)} b=0 m=1"
    return line + (f"  $ {note}" if note else "")


def switch_gates(k):
    # slice 0 is never switched off, but keeps the same switches so that all slices match
    return ("vdd", "vss") if k == 0 else ("on", "off")


def gate_hold(name, bus, local, on, off):
    """Link a slice's forcing-mirror gates to the bus, and hold them at vss when the slice is off."""
    # a PMOS link, because an NMOS one would sit at VGS = 0 when off and leak off the bus at fast_hot
    return [
        pmos(f"S{name}", bus, off, local, LINK_W, LINK_L, "gate link"),
        nmos(f"H{name}", local, off, "vss", HOLD_W, HOLD_L,
             "holds the gates off, so their leakage does not load the bus"),
    ]


def core_slice(k):
    gate, off = switch_gates(k)
    lines = [f"* slice {k}"]
    lines += gate_hold(f"NG_{k}", "ngate", f"ngate_{k}", gate, off)
    lines.append(pmos(f"M1_{k}", f"drain1_{k}", "pgate", "vdd", UNIT_W, UNIT_L,
                      "peaking diode unit, IC about 0.25"))
    lines.append(nmos(f"SAN_{k}", f"drain1_{k}", gate, "pmirror", SWA_W, SWA_L,
                      "drain switch, conducts at slow_cold"))
    lines.append(pmos(f"SAP_{k}", f"drain1_{k}", off, "pmirror", SWAP_W, SWAP_L,
                      "drain switch, conducts at fast_hot, long to leak little when off"))
    lines.append(rppd(f"R_{k}", "pmirror", f"rbottom_{k}", R_LENGTH,
                      "sets I = n VT ln3 / R"))
    lines.append(nmos(f"SRN_{k}", f"rbottom_{k}", gate, "pgate", RSW_W, RSW_L,
                      "string switch, below 1 % of R at slow_cold"))
    lines.append(pmos(f"SRP_{k}", f"rbottom_{k}", off, "pgate", RSWP_W, RSWP_L,
                      "string switch, below 1 % of R at fast_hot"))
    lines.append(nmos(f"MF1_{k}", f"force1_{k}", f"ngate_{k}", "vss", FORCE_W, FORCE_L,
                      "forcing mirror, strong inversion for noise and matching"))
    lines.append(nmos(f"SCN_{k}", f"force1_{k}", gate, "pgate", SWA_W, SWA_L, "drain switch"))
    lines.append(pmos(f"SCP_{k}", f"force1_{k}", off, "pgate", SWAP_W, SWAP_L, "drain switch"))
    for unit in range(PAIR_RATIO):
        lines.append(pmos(f"M2_{k}_{unit}", f"drain2_{k}", "pmirror", "vdd", UNIT_W, UNIT_L,
                          "peaking unit, K = 3 a slice"))
    lines.append(nmos(f"SD_{k}", f"drain2_{k}", gate, "ngate", DRAIN_W, DRAIN_L, "drain switch"))
    lines.append(nmos(f"MF2_{k}", f"force2_{k}", f"ngate_{k}", "vss", FORCE_W, FORCE_L,
                      "forcing mirror diode"))
    lines.append(nmos(f"SE_{k}", f"force2_{k}", gate, "ngate", DRAIN_W, DRAIN_L, "drain switch"))
    lines.append(pmos(f"MB_{k}", f"bias_{k}", "pmirror", "vdd", PAIR_RATIO * UNIT_W, UNIT_L,
                      "PTAT copy for the buffer, 1 uA a slice"))
    lines.append(nmos(f"SB_{k}", f"bias_{k}", gate, "ibias", DRAIN_W, DRAIN_L, "drain switch"))
    return lines


def leg_slice(k):
    gate, off = switch_gates(k)
    lines = [f"* slice {k}"]
    for unit in range(PAIR_RATIO):
        lines.append(pmos(f"MC_{k}_{unit}", f"top_{k}", "pmirror", "vdd", UNIT_W, UNIT_L,
                          "copy of an M2 unit, same size"))
    lines.append(rppd(f"R1_{k}", f"top_{k}", f"r1bottom_{k}", R1_LENGTH,
                      "R1/R cancels the diode's falling VGS"))
    lines.append(nmos(f"SF_{k}", f"r1bottom_{k}", gate, f"diode_{k}", R1SW_W, R1SW_L,
                      "string switch, below 0.1 % of R1"))
    lines.append(nmos(f"MD_{k}", f"diode_{k}", f"diode_{k}", "vss", DIODE_W, DIODE_L,
                      "leg diode unit, VGS above 0.16 V at fast_hot"))
    lines.append(nmos(f"SG_{k}", f"top_{k}", gate, "vraw", LINK_W, LINK_L, "link, no DC current"))
    return lines


def inverter(name, a, y, w_n=0.5, w_p=1, l=0.5):
    return [
        f"X{name}N {y} {a} vss vss sg13_lv_nmos w={um(w_n)} l={um(l)} ng=1 m=1",
        f"X{name}P {y} {a} vdd vdd sg13_lv_pmos w={um(w_p)} l={um(l)} ng=1 m=1",
    ]


def write_cell(name, ports, preamble, slice_lines):
    lines = [
        f"* {name}",
        "* Typed out by cells/slices.py; edit there and run it again.",
        f".subckt {name} {ports}",
        "",
        *preamble,
        "",
    ]
    for k in range(SLICES):
        lines += slice_lines(k) + [""]
    lines.append(f".ends {name}")
    (HERE / f"{name}.spice").write_text("\n".join(lines) + "\n")


def write_core():
    preamble = [
        "* local complements",
        *inverter("IL", "low_power", "on"),
        *inverter("IO", "on", "off"),
        *inverter("IE", "en", "enb"),
        "",
        "* disable, long and narrow to leak little when en is high",
        "XPG pgate en vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 m=1",
        "XPM pmirror en vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 m=1",
        "XPB ibias enb vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=1",
        "XNG ngate enb vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=1",
    ]
    write_cell("ptat_core", "vdd vss en low_power pgate pmirror ngate ibias", preamble, core_slice)


def write_leg():
    preamble = [
        "* local complements",
        *inverter("IL", "low_power", "on"),
        *inverter("IE", "en", "enb"),
        "",
        "* disable",
        "XPV vraw enb vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=1",
    ]
    write_cell("output_leg", "vdd vss en low_power pmirror vraw", preamble, leg_slice)


if __name__ == "__main__":
    write_core()
    write_leg()
    print("wrote ptat_core.spice and output_leg.spice")
