#!/usr/bin/env python3
"""Leaf schematics of the pulse generator core

Writes xschem/<leaf>.sch and xschem/<leaf>.sym from the device tables below.
Every device is a kit symbol, so xschem computes its junction areas, and each
carries the reason for its size as a note under it. Edit the tables and rerun
`make schematics`; do not edit the .sch files by hand.
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
VERSION = "v {xschem version=3.4.5 file_version=1.2}\n"

# Device rows: name, model, (drain, gate, source, body), W, L, fingers, reason

DELAY_STAGE = {
    "title": "pg_delay_stage: current-starved stage, rising edge starved",
    "pins": [("vdd", "io"), ("vss", "io"), ("in", "in"), ("vbn", "in"), ("vcn", "in"), ("out", "out")],
    "devices": [
        # Starved inverter: the switch sits between cascode and source, so neither
        # the wide source drain nor the cascode shares charge with mid at turn-on
        ("Mreset", "pfet_01v8", ("mid", "in", "vdd", "vdd"), 0.6, 0.15, 1, "unstarved reset of mid; on while asleep"),
        ("Mcascode", "nfet_01v8", ("mid", "vcn", "upper", "vss"), 4.0, 0.15, 2, "shared drain keeps mid small; grounded vcn cuts the stage"),
        ("Mprecharge", "pfet_01v8", ("upper", "in", "vdd", "vdd"), 0.42, 0.15, 1, "minimum; sets upper between pulses so each edge starts alike"),
        ("Mswitch", "nfet_01v8", ("upper", "in", "source", "vss"), 2.0, 0.15, 1, "small drop at the starving current"),
        ("Msource", "nfet_01v8", ("source", "vbn", "vss", "vss"), 48.0, 0.5, 8, "48 times the base segment: about 400 uA at code 0 with the cascode"),
        # Restoring inverter
        ("Mrestore_n", "nfet_01v8", ("out", "mid", "vss", "vss"), 0.42, 0.15, 1, "small, keeps mid light"),
        ("Mrestore_p", "pfet_01v8_hvt", ("out", "mid", "vdd", "vdd"), 6.0, 0.15, 2, "hvt, off while asleep; drives the starved edge of out into about 15 fF"),
    ],
}

BIAS = {
    "title": "pg_bias: trimmed reference and cascode bias with power-down",
    "pins": [("vdd", "io"), ("vss", "io"), ("ibias", "io"), ("bias_en", "in"), ("trim0", "in"), ("trim1", "in"),
             ("trim2", "in"), ("vbn", "out"), ("vcn", "out")],
    "devices": [
        # Reference segments, biased by the bench current asleep or awake
        ("Mswitch_base", "nfet_01v8", ("ibias", "vdd", "vbn", "vss"), 1.0, 0.15, 1, "always on; same drop per um as the trim switches"),
        ("Mref_base", "nfet_01v8", ("vbn", "vbn", "vss", "vss"), 1.0, 0.5, 1, "base segment, sets the code-0 current"),
        ("Mswitch_trim0", "nfet_01v8", ("ibias", "trim0", "seg0", "vss"), 0.5, 0.15, 1, "scaled with its segment"),
        ("Mref_trim0", "nfet_01v8", ("seg0", "vbn", "vss", "vss"), 0.5, 0.5, 1, "trim weight 1"),
        ("Mswitch_trim1", "nfet_01v8", ("ibias", "trim1", "seg1", "vss"), 1.0, 0.15, 1, "scaled with its segment"),
        ("Mref_trim1", "nfet_01v8", ("seg1", "vbn", "vss", "vss"), 1.0, 0.5, 1, "trim weight 2"),
        ("Mswitch_trim2", "nfet_01v8", ("ibias", "trim2", "seg2", "vss"), 2.0, 0.15, 1, "scaled with its segment"),
        ("Mref_trim2", "nfet_01v8", ("seg2", "vbn", "vss", "vss"), 2.0, 0.5, 1, "trim weight 4"),
        # Power-down control
        ("Menable_n", "nfet_01v8", ("enable_b", "bias_en", "vss", "vss"), 0.42, 0.15, 1, "minimum, static signal"),
        ("Menable_p", "pfet_01v8", ("enable_b", "bias_en", "vdd", "vdd"), 0.84, 0.15, 1, "on while asleep"),
        # Cascode bias branch, fed from vdd only while awake
        ("Mfeed", "pfet_01v8_hvt", ("vcn", "enable_b", "vdd", "vdd"), 3.0, 0.5, 1, "about 150 uA while awake, charges the vcn reservoir in a few ns"),
        ("Mdiode", "nfet_01v8", ("vcn", "vcn", "vss", "vss"), 2.25, 1.0, 1, "sets vcn near 1.2 V, well above the cascode gate drop"),
        ("Mclamp", "nfet_01v8", ("vcn", "enable_b", "vss", "vss"), 0.42, 0.15, 1, "grounds vcn while asleep"),
        # Reservoirs against the kick of the four stages
        ("Mreserve", "nfet_01v8", ("vss", "vbn", "vss", "vss"), 8.0, 8.0, 1, "gate capacitor, about 0.5 pF; vbn stays biased asleep"),
        ("Mreserve_cascode", "nfet_01v8", ("vss", "vcn", "vss", "vss"), 5.0, 5.0, 1, "gate capacitor, about 0.2 pF, holds vcn as the cascodes switch"),
    ],
}

EDGE = {
    "title": "pg_edge: tap logic",
    "note": ["Pass gates on pol_q steer the delay taps to each tap gate before any pulse is formed, so only",
             "edges pass through them. tap_a and tap_c are active low, tap_b and tap_d active high. A window",
             "turns on from the true copy of one delay tap and off from the delayed complement of the next,",
             "which also turns on the step, so each hand-over is at equal depth."],
    "pins": [("vdd", "io"), ("vss", "io"), ("t1", "in"), ("t2", "in"), ("t3", "in"), ("arm", "in"), ("pol_q", "in"),
             ("tap_a", "out"), ("tap_b", "out"), ("tap_c", "out"), ("tap_d", "out")],
    "devices": [],
}
HVT = "pfet_01v8_hvt"


def gate(kind, name, out, inputs, n_width, p_width, p_model, reason):
    """Static NAND or NOR; the stacked side is listed from the output down."""
    rows = []
    stack = [out] + [f"{name}_s{index}" for index in range(1, len(inputs))]
    series_rail = "vss" if kind == "nand" else "vdd"
    for index, signal in enumerate(inputs):
        below = stack[index + 1] if index + 1 < len(inputs) else series_rail
        if kind == "nand":
            rows.append((f"M{name}_{index}_n", "nfet_01v8", (stack[index], signal, below, "vss"), n_width, 0.15, 1, reason))
            rows.append((f"M{name}_{index}_p", p_model, (out, signal, "vdd", "vdd"), p_width, 0.15, 1, reason))
        else:
            rows.append((f"M{name}_{index}_n", "nfet_01v8", (out, signal, "vss", "vss"), n_width, 0.15, 1, reason))
            rows.append((f"M{name}_{index}_p", p_model, (stack[index], signal, below, "vdd"), p_width, 0.15, 1, reason))
    return rows


def inverter(name, out, source, n_width, p_width, p_model, reason):
    return [(f"M{name}_n", "nfet_01v8", (out, source, "vss", "vss"), n_width, 0.15, 1, reason),
            (f"M{name}_p", p_model, (out, source, "vdd", "vdd"), p_width, 0.15, 1, reason)]


def pass_gate(name, side, other, n_gate, p_gate, n_width, p_width, reason):
    return [(f"M{name}_n", "nfet_01v8", (other, n_gate, side, "vss"), n_width, 0.15, 1, reason),
            (f"M{name}_p", "pfet_01v8", (other, p_gate, side, "vdd"), p_width, 0.15, 1, reason)]


# Delay tap buffers, tapered from a light load on the tap. The fifth inverter gives the
# complement, and an always-on pass gate after the fourth gives the true copy as late.
# Both paths then hold two hvt rising edges, so they track over the corners.
for tap in ("1", "2", "3"):
    EDGE["devices"] += inverter(f"t{tap}_first", f"t{tap}_1", f"t{tap}", 1.0, 2.0, "pfet_01v8",
                                "same light load on every delay tap; on while asleep")
    EDGE["devices"] += inverter(f"t{tap}_second", f"t{tap}_2", f"t{tap}_1", 2.0, 4.0, HVT, "taper of 2; hvt, off while asleep")
    EDGE["devices"] += inverter(f"t{tap}_third", f"t{tap}_3", f"t{tap}_2", 3.0, 6.0, "pfet_01v8", "taper of 2; on while asleep")
    EDGE["devices"] += inverter(f"t{tap}_fourth", f"t{tap}_4", f"t{tap}_3", 6.0, 16.0, HVT, "drives the last stage and the pass gate; hvt, off while asleep")
    EDGE["devices"] += inverter(f"t{tap}_late", f"t{tap}l", f"t{tap}_4", 6.0, 12.0, "pfet_01v8", "drives four steering gates; on while asleep")
    EDGE["devices"] += pass_gate(f"t{tap}_true", f"t{tap}_4", f"t{tap}d", "vdd", "vss", 4.0, 8.0,
                                 "always on; as slow as the complement inverter")

# Enables, static during the pulse
EDGE["devices"] += inverter("arm", "arm_b", "arm", 0.42, 0.84, "pfet_01v8", "static; on while asleep")
EDGE["devices"] += inverter("pol", "pol_b", "pol_q", 0.42, 0.84, HVT, "static; hvt, off while asleep with pol_q low")

# Steer the delay taps by polarity, before any pulse is formed: pol_q = 0 turns
# A on at t1 and off at t2, C on at t2 and off at t3, B on at t2 and D on at t3
for name, (low, high) in (("a_on", ("t1d", "t2d")), ("a_off", ("t2l", "t3l")), ("c_on", ("t2d", "t1d")),
                          ("c_off", ("t3l", "t2l")), ("b_on", ("t2l", "t3l")), ("d_on", ("t3l", "t2l"))):
    EDGE["devices"] += pass_gate(f"steer_{name}0", low, name, "pol_b", "pol_q", 3.0, 6.0, "passes while pol_q is low")
    EDGE["devices"] += pass_gate(f"steer_{name}1", high, name, "pol_q", "pol_b", 3.0, 6.0, "passes while pol_q is high")

# Windows for the pull-up taps, active low: on and off come through matched paths
EDGE["devices"] += gate("nand", "window_a", "tap_a", ["a_on", "a_off"], 6.0, 6.0, "pfet_01v8",
                        "two in series, balanced against the pull-up; idle output high, so no drop across the pfets asleep")
EDGE["devices"] += gate("nand", "window_c", "tap_c", ["c_on", "c_off"], 6.0, 6.0, "pfet_01v8",
                        "two in series, balanced against the pull-up; idle output high, so no drop across the pfets asleep")

# Steps for the pull-down taps, active high, one gate deep like the windows
EDGE["devices"] += gate("nor", "step_b", "tap_b", ["b_on", "arm_b"], 1.5, 8.0, HVT,
                        "two in series; idle output low, so hvt")
EDGE["devices"] += gate("nor", "step_d", "tap_d", ["d_on", "arm_b"], 1.5, 8.0, HVT,
                        "two in series; idle output low, so hvt")

# Dummy loads so that t1l, t2l, t3l and t1d, t2d, t3d carry equal loads: the
# steering gates that are off, and the gate inputs that the ones that are on reach
for index in range(4):
    EDGE["devices"] += pass_gate(f"dummy_t1l{index}", "t1l", f"spare_t1l{index}", "vss", "vdd", 3.0, 6.0, "off; load like a steering gate")
for index in range(2):
    EDGE["devices"] += pass_gate(f"dummy_t3d{index}", "t3d", f"spare_t3d{index}", "vss", "vdd", 3.0, 6.0, "off; load like a steering gate")
EDGE["devices"] += [
    ("Mdummy_t1l_n", "nfet_01v8", ("vss", "t1l", "vss", "vss"), 7.5, 0.15, 1, "gate area of a window and a step input"),
    ("Mdummy_t1l_p", "pfet_01v8", ("vdd", "t1l", "vdd", "vdd"), 12.0, 0.15, 2, "gate area of a window and a step input"),
    ("Mdummy_t3d_n", "nfet_01v8", ("vss", "t3d", "vss", "vss"), 6.0, 0.15, 1, "gate area of a window input"),
    ("Mdummy_t3d_p", "pfet_01v8", ("vdd", "t3d", "vdd", "vdd"), 4.0, 0.15, 1, "gate area of a window input"),
]

DRIVER = {
    "title": "pg_driver: tapered tap driver",
    "pins": [("vdd", "io"), ("vss", "io"), ("in", "in"), ("out", "out")],
    "devices": [
        ("Mfirst_n", "nfet_01v8", ("middle", "in", "vss", "vss"), 3.0, 0.15, 1, "balanced against the hvt pull-up, so a window keeps its width"),
        ("Mfirst_p", "pfet_01v8_hvt", ("middle", "in", "vdd", "vdd"), 8.0, 0.15, 2, "hvt, off while asleep in the A and C copies"),
        ("Mlast_n", "nfet_01v8", ("out", "middle", "vss", "vss"), 6.0, 0.15, 2, "about 30 ps into a 32 um tap gate"),
        ("Mlast_p", "pfet_01v8_hvt", ("out", "middle", "vdd", "vdd"), 20.0, 0.15, 4, "hvt, off while asleep in the B and D copies"),
    ],
}

BRIDGE = {
    "title": "pg_bridge: H-bridge taps and keepers",
    "pins": [("vdd", "io"), ("vss", "io"), ("vdd_sw", "io"), ("gate_a", "in"), ("gate_b", "in"), ("gate_c", "in"),
             ("gate_d", "in"), ("legp", "out"), ("legn", "out")],
    "devices": [
        # Leg P
        ("Mtap_a", "pfet_01v8", ("legp", "gate_a", "vdd_sw", "vdd"), 32.0, 0.15, 8, "about 250 ohm; source on the switched supply"),
        ("Mtap_b", "nfet_01v8", ("legp", "gate_b", "vss", "vss"), 16.0, 0.15, 4, "about 250 ohm"),
        ("Mkeep_p", "nfet_01v8", ("legp", "vdd", "vss", "vss"), 0.42, 0.15, 1, "minimum keeper, holds the idle leg at ground"),
        # Leg N, a mirror of leg P
        ("Mtap_c", "pfet_01v8", ("legn", "gate_c", "vdd_sw", "vdd"), 32.0, 0.15, 8, "about 250 ohm; source on the switched supply"),
        ("Mtap_d", "nfet_01v8", ("legn", "gate_d", "vss", "vss"), 16.0, 0.15, 4, "about 250 ohm"),
        ("Mkeep_n", "nfet_01v8", ("legn", "vdd", "vss", "vss"), 0.42, 0.15, 1, "minimum keeper, holds the idle leg at ground"),
    ],
}

LEAVES = {"pg_delay_stage": DELAY_STAGE, "pg_bias": BIAS, "pg_edge": EDGE, "pg_driver": DRIVER, "pg_bridge": BRIDGE}


def text(string, x, y, size):
    return f"T {{{string}}} {x} {y} 0 0 {size} {size} {{}}\n"


def mos(row, x, y):
    name, model, (drain, gate, source, body), width, length, fingers, reason = row
    pmos = model.startswith("pfet")
    # Terminal offsets of the kit symbols: pmos has its source on top
    top, bottom = (source, drain) if pmos else (drain, source)
    lines = [f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\n"
             f"W={width:g}\nL={length:g}\nnf={fingers}\nmult=1\n"
             "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\n"
             f"model={model}\nspiceprefix=X}}\n"]
    for index, (net, dx, dy) in enumerate(((top, 20, -30), (gate, -20, 0), (bottom, 20, 30), (body, 20, 0))):
        lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l_{name}_{index} sig_type=std_logic lab={net}}}\n")
    lines.append(text(reason, x - 40, y + 50, 0.2))
    return "".join(lines)


def schematic(name, leaf):
    parts = [VERSION, "G {}\nK {}\nV {}\nS {}\nE {}\n"]
    parts.append(text(leaf["title"], 0, -260, 0.5))
    parts.append(text("Generated by xschem/leaves.py from its device tables; edit there, not here.", 0, -220, 0.25))
    for index, line in enumerate(leaf.get("note", [])):
        parts.append(text(line, 0, -190 + 25 * index, 0.25))
    kinds = {"io": "iopin.sym", "in": "ipin.sym", "out": "opin.sym"}
    for index, (pin, kind) in enumerate(leaf["pins"]):
        parts.append(f"C {{{kinds[kind]}}} -300 {40 * index} 0 0 {{name=p{index + 1} lab={pin}}}\n")
    for index, row in enumerate(leaf["devices"]):
        column, line = index % 6, index // 6
        parts.append(mos(row, 200 + 420 * column, 300 * line))
    return "".join(parts)


def symbol(leaf):
    left = [pin for pin, kind in leaf["pins"] if kind != "out"]
    right = [pin for pin, kind in leaf["pins"] if kind == "out"]
    height = 20 * max(len(left), len(right)) + 20
    parts = [VERSION, 'G {}\nK {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\nV {}\nS {}\nE {}\n']
    parts.append(f"L 4 -100 -20 100 -20 {{}}\nL 4 -100 {height} 100 {height} {{}}\n"
                 f"L 4 -100 -20 -100 {height} {{}}\nL 4 100 -20 100 {height} {{}}\n")
    for pin, kind in leaf["pins"]:
        direction = {"io": "inout", "in": "in", "out": "out"}[kind]
        if kind == "out":
            y = 20 * right.index(pin)
            parts.append(f"B 5 117.5 {y - 2.5} 122.5 {y + 2.5} {{name={pin} dir={direction}}}\n"
                         f"L 4 100 {y} 120 {y} {{}}\nT {{{pin}}} 95 {y - 4} 0 1 0.2 0.2 {{}}\n")
        else:
            y = 20 * left.index(pin)
            parts.append(f"B 5 -122.5 {y - 2.5} -117.5 {y + 2.5} {{name={pin} dir={direction}}}\n"
                         f"L 4 -120 {y} -100 {y} {{}}\nT {{{pin}}} -95 {y - 4} 0 0 0.2 0.2 {{}}\n")
    parts.append(f"T {{@symname}} -60 {height + 5} 0 0 0.25 0.25 {{}}\nT {{@name}} 105 -35 0 0 0.2 0.2 {{}}\n")
    return "".join(parts)


def main():
    for name, leaf in LEAVES.items():
        (HERE / f"{name}.sch").write_text(schematic(name, leaf))
        (HERE / f"{name}.sym").write_text(symbol(leaf))
        print(f"wrote xschem/{name}.sch and .sym ({len(leaf['devices'])} devices)", file=sys.stderr)


if __name__ == "__main__":
    main()
