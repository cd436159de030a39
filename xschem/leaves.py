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
# Capacitor rows: name, model, (top, bottom), W, L, reason

DELAY_STAGE = {
    "title": "pg_delay_stage: current-starved stage, rising edge starved",
    "pins": [("vdd", "io"), ("vss", "io"), ("in", "in"), ("vbn", "in"), ("vcn", "in"), ("out", "out")],
    "devices": [
        # Starved inverter: the switch sits between cascode and source, so neither
        # the wide source drain nor the cascode shares charge with mid at turn-on
        ("Mreset", "pfet_01v8", ("mid", "in", "vdd", "vdd"), 0.6, 0.15, 1, "unstarved reset of mid; on while asleep"),
        ("Mcascode", "nfet_01v8", ("mid", "vcn", "upper", "vss"), 4.0, 0.15, 2, "shared drain keeps mid small; grounded vcn cuts the stage"),
        ("Mswitch", "nfet_01v8", ("upper", "in", "source", "vss"), 2.0, 0.15, 1, "small drop at the starving current"),
        ("Msource", "nfet_01v8", ("source", "vbn", "vss", "vss"), 44.0, 0.5, 8, "25 times the base segment: about 250 uA at code 0"),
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
        ("Mswitch_base", "nfet_01v8", ("ibias", "vdd", "vbn", "vss"), 1.75, 0.15, 1, "always on; same drop per um as the trim switches"),
        ("Mref_base", "nfet_01v8", ("vbn", "vbn", "vss", "vss"), 1.75, 0.5, 1, "base segment, sets the code-0 current"),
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
        ("Mfeed", "pfet_01v8_hvt", ("vcn", "enable_b", "vdd", "vdd"), 2.0, 0.5, 1, "about 100 uA while awake, charges the vcn reservoir in a few ns"),
        ("Mdiode", "nfet_01v8", ("vcn", "vcn", "vss", "vss"), 1.5, 1.0, 1, "sets vcn near 1.15 V, well above the cascode gate drop"),
        ("Mclamp", "nfet_01v8", ("vcn", "enable_b", "vss", "vss"), 0.42, 0.15, 1, "grounds vcn while asleep"),
        # Reservoirs against the kick of the four stages
        ("Mreserve", "nfet_01v8", ("vss", "vbn", "vss", "vss"), 8.0, 8.0, 1, "gate capacitor, about 0.5 pF; vbn stays biased asleep"),
        ("Mreserve_cascode", "nfet_01v8", ("vss", "vcn", "vss", "vss"), 6.0, 6.0, 1, "gate capacitor, about 0.3 pF, holds vcn as the cascodes switch"),
    ],
}

EDGE_P = "pfet_01v8"
EDGE = {
    "title": "pg_edge: tap logic",
    "note": ["tap_a and tap_c are active low, tap_b and tap_d active high. A and C turn on from the",
             "true copies (t1d, t2d) and off from the delayed complements (t2l, t3l), which also turn on",
             "B and D. Each lobe lasts about one stage, and each hand-over is at equal depth."],
    "pins": [("vdd", "io"), ("vss", "io"), ("t1", "in"), ("t2", "in"), ("t3", "in"), ("arm", "in"), ("pol_q", "in"),
             ("tap_a", "out"), ("tap_b", "out"), ("tap_c", "out"), ("tap_d", "out")],
    "devices": [],
}

for tap in ("1", "2", "3"):
    EDGE["devices"] += [
        (f"Mt{tap}_in_n", "nfet_01v8", (f"t{tap}b", f"t{tap}", "vss", "vss"), 2.5, 0.15, 1, "same load on every delay tap; drives five inputs"),
        (f"Mt{tap}_in_p", "pfet_01v8", (f"t{tap}b", f"t{tap}", "vdd", "vdd"), 5.0, 0.15, 1, "on while asleep"),
        (f"Mt{tap}_true_n", "nfet_01v8", (f"t{tap}d", f"t{tap}b", "vss", "vss"), 4.0, 0.15, 1, "drives two inputs; its delay is what each lobe loses"),
        (f"Mt{tap}_true_p", "pfet_01v8_hvt", (f"t{tap}d", f"t{tap}b", "vdd", "vdd"), 8.0, 0.15, 2, "hvt, off while asleep"),
        # Always-on pass gate: delays the complement by about one inverter without inverting it
        (f"Mt{tap}_pass_n", "nfet_01v8", (f"t{tap}l", "vdd", f"t{tap}b", "vss"), 4.0, 0.15, 1, "matches the delay of the true inverter"),
        (f"Mt{tap}_pass_p", "pfet_01v8", (f"t{tap}l", "vss", f"t{tap}b", "vdd"), 8.0, 0.15, 2, "matches the delay of the true inverter"),
    ]

EDGE["devices"] += [
    # Polarity enables, static during the pulse
    ("Mpol_n", "nfet_01v8", ("pol_b", "pol_q", "vss", "vss"), 0.42, 0.15, 1, "minimum, static signal"),
    ("Mpol_p", "pfet_01v8_hvt", ("pol_b", "pol_q", "vdd", "vdd"), 0.84, 0.15, 1, "hvt, off while asleep with pol_q low"),
    ("Mnand0_na", "nfet_01v8", ("enable0_b", "arm", "nand0", "vss"), 0.84, 0.15, 1, "minimum stack, static signal"),
    ("Mnand0_nb", "nfet_01v8", ("nand0", "pol_b", "vss", "vss"), 0.84, 0.15, 1, "minimum stack, static signal"),
    ("Mnand0_pa", "pfet_01v8", ("enable0_b", "arm", "vdd", "vdd"), 0.84, 0.15, 1, "no drop across it while asleep"),
    ("Mnand0_pb", "pfet_01v8", ("enable0_b", "pol_b", "vdd", "vdd"), 0.84, 0.15, 1, "no drop across it while asleep"),
    ("Mnand1_na", "nfet_01v8", ("enable1_b", "arm", "nand1", "vss"), 0.84, 0.15, 1, "minimum stack, static signal"),
    ("Mnand1_nb", "nfet_01v8", ("nand1", "pol_q", "vss", "vss"), 0.84, 0.15, 1, "minimum stack, static signal"),
    ("Mnand1_pa", "pfet_01v8", ("enable1_b", "arm", "vdd", "vdd"), 0.84, 0.15, 1, "no drop across it while asleep"),
    ("Mnand1_pb", "pfet_01v8", ("enable1_b", "pol_q", "vdd", "vdd"), 0.84, 0.15, 1, "no drop across it while asleep"),
    ("Menable0_n", "nfet_01v8", ("enable0", "enable0_b", "vss", "vss"), 0.84, 0.15, 1, "drives four gate inputs"),
    ("Menable0_p", "pfet_01v8_hvt", ("enable0", "enable0_b", "vdd", "vdd"), 1.68, 0.15, 1, "hvt, off while asleep"),
    ("Menable1_n", "nfet_01v8", ("enable1", "enable1_b", "vss", "vss"), 0.84, 0.15, 1, "drives four gate inputs"),
    ("Menable1_p", "pfet_01v8_hvt", ("enable1", "enable1_b", "vdd", "vdd"), 1.68, 0.15, 1, "hvt, off while asleep"),
]


def gate(kind, name, out, inputs, n_width, p_width, p_model, reason):
    """Static NAND or NOR; the stacked side is listed from the output down."""
    rows = []
    stack = [out] + [f"{name}_s{index}" for index in range(1, len(inputs))]
    parallel_n, series_rail = kind == "nor", ("vss" if kind == "nand" else "vdd")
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


# Pull-up taps, active low: A = enable0 t1 !t2 + enable1 t2 !t3, C with the enables swapped.
# One NAND3 window per polarity, then NAND2 and an inverter, so that no stack is shared.
HVT = "pfet_01v8_hvt"
for tap, (pol0, pol1) in (("a", (("t1d", "t2l"), ("t2d", "t3l"))), ("c", (("t2d", "t3l"), ("t1d", "t2l")))):
    EDGE["devices"] += gate("nand", f"window{tap}0", f"window{tap}0_b", [pol0[0], pol0[1], "enable0"], 3.0, 2.0, EDGE_P,
                            "late input at the output; idle output high, no drop asleep")
    EDGE["devices"] += gate("nand", f"window{tap}1", f"window{tap}1_b", [pol1[0], pol1[1], "enable1"], 3.0, 2.0, EDGE_P,
                            "late input at the output; idle output high, no drop asleep")
    # The first-lobe window of either polarity takes the input next to the output
    first, second = (f"window{tap}0_b", f"window{tap}1_b") if tap == "a" else (f"window{tap}1_b", f"window{tap}0_b")
    EDGE["devices"] += gate("nand", f"either{tap}", f"either{tap}", [first, second], 2.0, 6.0, HVT,
                            "idle output low, so hvt pull-ups, wide for the turn-on edge")
    EDGE["devices"] += inverter(f"out{tap}", f"tap_{tap}", f"either{tap}", 2.0, 4.0, EDGE_P, "drives the tap driver; on while asleep")

# Pull-down taps, active high: B = enable0 t2 + enable1 t3, D with the enables swapped.
# The late complements turn B and D on at the depth that turns A and C off.
for tap, (pol0, pol1) in (("b", ("t2l", "t3l")), ("d", ("t3l", "t2l"))):
    EDGE["devices"] += gate("nor", f"step{tap}0", f"step{tap}0", [pol0, "enable0_b"], 1.0, 4.0, HVT,
                            "late input at the output; idle output low, so hvt")
    EDGE["devices"] += gate("nor", f"step{tap}1", f"step{tap}1", [pol1, "enable1_b"], 1.0, 4.0, HVT,
                            "late input at the output; idle output low, so hvt")
    EDGE["devices"] += gate("nor", f"either{tap}", f"either{tap}_b", [f"step{tap}0", f"step{tap}1"], 2.0, 3.0, EDGE_P,
                            "idle output high, no drop asleep")
    EDGE["devices"] += inverter(f"out{tap}", f"tap_{tap}", f"either{tap}_b", 2.0, 4.0, HVT, "drives the tap driver; hvt, off while asleep")

# Dummy inputs so that t1l, t2l, t3l and t1d, t2d, t3d carry equal loads
EDGE["devices"] += [
    ("Mdummy_t3d_n", "nfet_01v8", ("vss", "t3d", "vss", "vss"), 6.0, 0.15, 1, "gate area of the two inputs on t1d"),
    ("Mdummy_t3d_p", "pfet_01v8", ("vdd", "t3d", "vdd", "vdd"), 4.0, 0.15, 1, "gate area of the two inputs on t1d"),
    ("Mdummy_t1l_n", "nfet_01v8", ("vss", "t1l", "vss", "vss"), 8.0, 0.15, 2, "gate area of the four inputs on t2l"),
    ("Mdummy_t1l_p", "pfet_01v8", ("vdd", "t1l", "vdd", "vdd"), 12.0, 0.15, 2, "gate area of the four inputs on t2l"),
]

DRIVER = {
    "title": "pg_driver: tapered tap driver",
    "pins": [("vdd", "io"), ("vss", "io"), ("in", "in"), ("out", "out")],
    "devices": [
        ("Mfirst_n", "nfet_01v8", ("middle", "in", "vss", "vss"), 3.0, 0.15, 1, "taper of about 3 to the last stage"),
        ("Mfirst_p", "pfet_01v8_hvt", ("middle", "in", "vdd", "vdd"), 8.0, 0.15, 2, "hvt, off while asleep in the A and C copies"),
        ("Mlast_n", "nfet_01v8", ("out", "middle", "vss", "vss"), 6.0, 0.15, 2, "about 30 ps into a 32 um tap gate"),
        ("Mlast_p", "pfet_01v8_hvt", ("out", "middle", "vdd", "vdd"), 12.0, 0.15, 4, "hvt, off while asleep in the B and D copies"),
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
