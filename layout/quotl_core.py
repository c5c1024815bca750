#!/usr/bin/env python3
# QUOTL core layout

import argparse
import re
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

SCHEMATIC = Path(__file__).resolve().parent.parent / "circuits" / "quotl_core.spice"

# Capacitor array, bottom row first, inside a ring of dummy units. Each node's
# four units are point-symmetric about the centre, as two pairs stacked in a
# column, so that one met5 track of each node serves a band of two rows.
MIM_SIDE = 35.2
ARRAY = [
    ["C1P", "C2P", "CG", "C2N", "C1N"],
    ["C1P", "C2P", "CG", "C2N", "C1N"],
    ["C1N", "C2N", "CG", "C2P", "C1P"],
    ["C1N", "C2N", "CG", "C2P", "C1P"],
]
NODES = ["C2P", "C1N", "C1P", "C2N", "CG"]     # order of the tracks in a band, bottom first

# Device sizes (um), as in circuits/quotl_core.spice
W = 4               # translinear units, copies, dummies and cascodes
L_LOOP = 2
L_CASCODE = 1
L_SINK = 8          # C-node sinks on NIO or NF
# first version
L_FOLD_FIRST = 1    # common-gate pfet on F
W_HOLD_PFET = 16    # XS holding pfet, one finger to keep the model bin of w=16
L_HOLD_PFET = 2
# second version
W_SINK = 10.74      # NIO part of each integrator's sink
W_SINK_G = 16       # C_G sink
W_FOLD = 1          # fold mirror xnf, xf_*, and the common-gate pfet xcg
L_FOLD = 2
L_FOLD_PFET = 2
W_HOLD = 450        # XS follower xh, fingers of 12.5 in the kit's bin of w >= 7 and in reach of their tap
HOLD_FINGERS = 36
L_HOLD = 1
W_REPLICA = 8.4     # its replica xhr
L_REPLICA = 1
W_REPLICA_BASE = 1.4    # the two diodes under the replica, xhb and xha
L_REPLICA_BASE = 4
W_FOLLOWER = 1      # follower xfg of the IG pin onto AG
L_FOLLOWER = 2
W_SINK_A = 21.26    # A sink xa_g of the generator, drawn as two fingers


@dataclass
class Group:
    segments: list      # diffusion nets and gates (net, l) in turn, from diffusion to diffusion
    body: str
    kind: str = "n"
    well: str = ""      # "island" (p-well in deep n-well) or "nwell" (own n-well)
    w: float = W


@dataclass
class Slice:
    name: str
    levels: dict                                 # level 1 to 3: groups, left to right
    links: dict = field(default_factory=dict)    # net: level its riser must reach


@dataclass
class Design:
    ports: list
    slices: list
    shared: dict        # level: tracks shared by all slices, top first; each slice's own nets follow
    array: list = field(default_factory=lambda: ARRAY)
    nodes: list = field(default_factory=lambda: NODES)
    name: str = "quotl_core"


def fingers(drain, gate, source, count, length):
    chain = [drain]
    for finger in range(count):
        chain += [(gate, length), source if finger % 2 == 0 else drain]
    return chain


def first_design():
    """The core as first landed: cascodes on VCN, sinks on NF, a pfet holding XS."""

    def half(name, a, d, c, m3_drain, sink_gate, outputs, links=None):
        return Slice(name, {
            1: [Group([[a, (d, L_LOOP), d]], a, well="island"),            # M2
                Group([[c, (d, L_LOOP), m3_drain]], c, well="island")],    # M3
            2: [Group([[a, (a, L_LOOP), "VSS", (sink_gate, L_SINK), c]], "VSS")],   # M1, sink
            3: [Group(outputs, "VSS")],                                     # cascode, M4, M5, dummies
        }, links or {})

    def dummies(node, count):
        return fingers("VSS", node, "VSS", count, L_LOOP)

    slices = [
        half("1P", "A1P", "D1P", "C1P", "XS", "NF",
             [["L1P", ("VCN", L_CASCODE), "K1P", ("C1P", L_LOOP)] + dummies("C1P", 8)], {"A1P": 3}),
        half("2P", "A2P", "D2P", "C2P", "XS", "NF",
             [["X2P", ("VCN", L_CASCODE), "K2P", ("C2P", L_LOOP), "VSS", ("C2P", L_LOOP), "A1P"],
              dummies("C2P", 7)]),
        half("G", "IG", "DG", "CG", "F", "NIO",
             [["GMC", ("VCN", L_CASCODE), "KG", ("CG", L_LOOP), "VSS", ("CG", L_LOOP), "GAP"],
              ["GAN", ("CG", L_LOOP), "VSS", ("CG", L_LOOP), "GEP"],
              ["GEN", ("CG", L_LOOP), "VSS", ("CG", L_LOOP), "GEP"],
              ["GEP", ("CG", L_LOOP), "VSS", ("CG", L_LOOP), "GEN"],
              ["GEN", ("CG", L_LOOP), "VSS"]]),
        half("2N", "A2N", "D2N", "C2N", "XS", "NF",
             [["X2N", ("VCN", L_CASCODE), "K2N", ("C2N", L_LOOP), "VSS", ("C2N", L_LOOP), "A1N"],
              dummies("C2N", 7)]),
        half("1N", "A1N", "D1N", "C1N", "XS", "NF",
             [["L1N", ("VCN", L_CASCODE), "K1N", ("C1N", L_LOOP)] + dummies("C1N", 8)], {"A1N": 3}),
        Slice("fold", {
            1: [Group([["NF", ("VSS", L_FOLD_FIRST), "F"]], "F", "p", "nwell")],                   # xcg
            2: [Group([["NF", ("NF", L_SINK), "VSS"]], "VSS")],                                     # xnf
            3: [Group([["VSS", ("VSS", L_HOLD_PFET), "XS"]], "XS", "p", "nwell", W_HOLD_PFET)],     # xcs
        }, {"XS": 1}),
    ]
    ports = ("VDD VSS A1P A1N A2P A2N IG D1P D1N D2P D2N DG CG F L1P L1N X2P X2N GMC "
             "GAP GAN GEP GEN XS VCN NIO").split()
    shared = {1: [("XS",), ("F",)], 2: [("VSS",), ("NF",), ("NIO",)], 3: [("VSS",), ("VCN",), ("A1P", "A1N")]}
    return Design(ports, slices, shared)


def second_design():
    """Split sinks on NIO and the Ib fold, an nfet follower holding XS, cascodes in their own wells,
    and a generator whose M1 carries the IG pin current alone."""

    def half(name, a, d, c, m3_drain, k, out, loop_row, extra=None, links=None, extra_top=(),
             cascode_gate="XB2"):
        levels = {
            1: [Group([[a, (d, L_LOOP), d]], a, well="island"),            # M2
                Group([[c, (d, L_LOOP), m3_drain]], c, well="island"),     # M3
                Group([[out, (cascode_gate, L_CASCODE), k]], k, well="island"),    # cascode
                *extra_top],
            2: [Group(loop_row, "VSS")],                                    # M1, M4, M5
        }
        return Slice(name, levels | (extra or {}), links or {})

    def composite(drain, gate, middle):
        """Two units in parallel over two in parallel."""
        return [drain, (gate, L_LOOP), middle, (gate, L_LOOP), "VSS", (gate, L_LOOP), middle, (gate, L_LOOP), drain]

    def dummies(first, second, count):
        chain = ["VSS"]
        for number in range(count):
            chain += [(first if number % 2 == 0 else second, L_LOOP), "VSS"]
        return chain

    copies = [dummies("C1P", "C1N", 8),
              ["KG", ("CG", L_LOOP), "VSS", ("CG", L_LOOP), "GAP"],
              ["GAN", ("CG", L_LOOP), "VSS", ("CG", L_LOOP), "GEP"],
              ["GEN", ("CG", L_LOOP), "VSS", ("CG", L_LOOP), "GEP"],
              ["GEP", ("CG", L_LOOP), "VSS", ("CG", L_LOOP), "GEN"],
              ["GEN", ("CG", L_LOOP), "VSS", ("CG", L_LOOP), "GAP"],
              ["GAN", ("CG", L_LOOP), "VSS"],
              dummies("C1N", "C1P", 8)]
    sink_g = Group([["CG", ("NIO", L_SINK), "VSS"]], "VSS", w=W_SINK_G)
    sink_a = Group([["AG", ("NIO", L_SINK), "VSS", ("NIO", L_SINK), "AG"]], "VSS", w=W_SINK_A / 2)
    follower = Group([["VDD", ("IG", L_FOLLOWER), "AG"]], "AG", well="island", w=W_FOLLOWER)
    input_cascode = Group([["IG", ("DG", L_LOOP), "JG"]], "JG", well="island")
    holder = Group([fingers("VDD", "XG", "XS", HOLD_FINGERS, L_HOLD)], "XS", well="island", w=W_HOLD / HOLD_FINGERS)
    fold = Group([["C1P", ("NF", L_FOLD), "VSS", ("NF", L_FOLD), "C2P"], ["NF", ("NF", L_FOLD), "VSS"],
                  ["C2N", ("NF", L_FOLD), "VSS", ("NF", L_FOLD), "C1N"]], "VSS", w=W_FOLD)
    slices = [
        half("1P", "A1P", "D1P", "C1P", "XS", "K1P", "L1P", [["A1P", ("A1P", L_LOOP), "VSS", ("C1P", L_LOOP), "K1P"]],
             {3: [Group([["C1P", ("NIO", L_SINK), "VSS", ("NIO", L_SINK), "C1N"]], "VSS", w=W_SINK), sink_g,
                  Group([["C2P", ("NIO", L_SINK), "VSS", ("NIO", L_SINK), "C2N"]], "VSS", w=W_SINK)]}),
        half("2P", "A2P", "D2P", "C2P", "XS", "K2P", "X2P",
             [composite("A2P", "A2P", "S1_2P"), composite("A1P", "C2P", "S4_2P"), composite("K2P", "C2P", "S5_2P")],
             {3: [fold, Group([["NF", ("VSS", L_FOLD_PFET), "F"]], "F", "p", "nwell", W_FOLD),
                  Group([fingers("VSS", "C2P", "VSS", 2, L_LOOP)], "VSS")]}, {"F": 1}),
        half("G", "AG", "DG", "CG", "F", "KG", "GMC", [["JG", ("AG", L_LOOP), "VSS"]],
             {3: [Group(copies, "VSS"), sink_a]},                           # M4 to M14 and the dummies
             extra_top=[input_cascode, follower, holder], cascode_gate="DG"),
        half("2N", "A2N", "D2N", "C2N", "XS", "K2N", "X2N",
             [composite("A2N", "A2N", "S1_2N"), composite("A1N", "C2N", "S4_2N"), composite("K2N", "C2N", "S5_2N")],
             {3: [Group([fingers("VSS", "C2N", "VSS", 2, L_LOOP)], "VSS")]}),
        half("1N", "A1N", "D1N", "C1N", "XS", "K1N", "L1N", [["A1N", ("A1N", L_LOOP), "VSS", ("C1N", L_LOOP), "K1N"]]),
        Slice("holder", {
            1: [Group([["XG", ("XG", L_REPLICA), "XB2"]], "XB2", well="island", w=W_REPLICA),
                Group([["XB2", ("XB2", L_REPLICA_BASE), "XB1"]], "XB1", well="island", w=W_REPLICA_BASE)],
            2: [Group([["XB1", ("XB1", L_REPLICA_BASE), "VSS"]], "VSS", w=W_REPLICA_BASE)]}),
    ]
    ports = ("VDD VSS A1P A1N A2P A2N IG D1P D1N D2P D2N DG CG F L1P L1N X2P X2N GMC "
             "GAP GAN GEP GEN XS XG NIO").split()
    shared = {1: [("XS",), ("F",), ("XB2",), ("VDD",), ("XG",)], 2: [("VSS",), ("A1P", "A1N")], 3: [("VSS",), ("NIO",)]}
    return Design(ports, slices, shared)


DESIGNS = {"first": first_design(), "second": second_design()}


def schematic_ports(path=SCHEMATIC):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    match = re.search(r"(?im)^\.subckt\s+quotl_core\s+(.*)$", text)
    if not match:
        raise ValueError(f"{path} holds no .subckt quotl_core")
    return match[1].split()


def matching_design(path=SCHEMATIC):
    """The version whose ports are those of the schematic."""
    ports = schematic_ports(path)
    for name, design in DESIGNS.items():
        if design.ports == ports:
            return name
    raise ValueError(f"no design here has the ports of {path}")


# layers of the sky130 map (layer, datatype)
LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20),
}
LABEL = {"met1": (68, 5), "met2": (69, 5)}

# rules with margin (um)
GRID = 0.005
SD = 0.5            # contacted source or drain
GATE_EXT = 0.6      # poly below the diffusion, holding the gate contact
ENDCAP = 0.15
TAP_GAP = 0.45      # diffusion to the body tap above it
TAP_H = 0.41
WELL_DIFF = 0.34    # n diffusion to n-well
NWELL_OVER = 0.2    # n-well around p diffusion and n taps
DNW_MARGIN = 1.5    # p-well hole to deep n-well edge (1.03 at least)
DNW_NWELL = 0.4     # n-well beyond the deep n-well edge
DNW_SPACE = 4.8     # deep n-well to any other n-well (4.5 at least)
HOLE_SPACE = 1.2    # n-well between two p-well holes
SEGMENT_GAP = 0.6
GROUP_GAP = 1.5
SLICE_GAP = 2.0
STUB = 0.32         # met1 stub width
RAIL = 0.4          # met2 rail width
RAIL_PITCH = 0.8
RISER = 0.4         # met3 riser width
RISER_PITCH = 1.0
ROW_CLEAR = 0.7     # lowest gate contact to the first rail, last rail to the next row
MIM_SPACE = 1.5     # between unit capacitors
MIM_EDGE = 1.5      # bottom plate beyond the outer units
LINE = 0.6          # met4 lines from the array to the slices, C between shields
LINE_PITCH = 1.8
TRACK = 1.6         # met5 tracks over the array
TRACK_PITCH = 14.6  # beyond Magic's 8 um coupling halo
PITCH = MIM_SIDE + MIM_SPACE
LEVELS = (1, 2, 3)  # device rows under the array, top first


def snap(value):
    return round(value / GRID) * GRID


class Layout:
    """A gdstk cell with rectangle, cut and label helpers."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def polygons(self, layer, shapes):
        number, datatype = LAYER[layer]
        for shape in shapes:
            shape.layer, shape.datatype = number, datatype
            self.cell.add(shape)

    def label(self, layer, text, x, y):
        number, texttype = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """An array of square cuts centred in the box."""
        pitch = size + space
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = (x0 + x1 - (nx - 1) * pitch - size) / 2
        bottom = (y0 + y1 - (ny - 1) * pitch - size) / 2
        for i in range(nx):
            for j in range(ny):
                x, y = snap(left + i * pitch), snap(bottom + j * pitch)
                self.rect(layer, x, y, x + size, y + size)


# Contacts and vias

def via1(lay, x, y):
    lay.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    lay.rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    lay.rect("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(lay, x, y):
    lay.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    lay.rect("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    lay.rect("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3(lay, x, y):
    lay.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    lay.rect("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    lay.rect("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via4(lay, x, y):
    lay.rect("via4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    lay.rect("met4", x - 0.65, y - 0.65, x + 0.65, y + 0.65)
    lay.rect("met5", x - 0.8, y - 0.8, x + 0.8, y + 0.8)


def li_contacts(lay, x, y0, y1):
    lay.cuts("licon", x - 0.085, y0, x + 0.085, y1, 0.17, 0.17)
    lay.rect("li", x - 0.165, y0 - 0.08, x + 0.165, y1 + 0.08)


def m1_contacts(lay, x, y0, y1):
    lay.cuts("mcon", x - 0.085, y0, x + 0.085, y1, 0.17, 0.19)
    lay.rect("met1", x - STUB / 2, y0 - 0.075, x + STUB / 2, y1 + 0.075)


# Transistors

def fet_row(lay, x, y, group, stub_nets):
    """Draw a group's segments of shared-diffusion transistors with the body tap above.

    Every gate and every diffusion in stub_nets gets a met1 stub pointing down, the
    body only once. Returns the stubs as (net, x, top of stub) and the right edge.
    """
    implant, tap_implant = ("nsdm", "psdm") if group.kind == "n" else ("psdm", "nsdm")
    stubs, top, start, body_stub = [], y + group.w, x, False
    tap_y = top + TAP_GAP
    for segment in group.segments:
        cursor = x
        for item in segment:
            if isinstance(item, tuple):
                net, length = item
                lay.rect("poly", cursor, y - GATE_EXT, cursor + length, top + ENDCAP)
                centre = cursor + length / 2
                lay.rect("licon", centre - 0.085, y - 0.5, centre + 0.085, y - 0.33)
                lay.rect("npc", centre - 0.2, y - 0.6, centre + 0.2, y - 0.23)
                lay.rect("li", centre - 0.165, y - 0.58, centre + 0.165, y - 0.25)
                lay.rect("mcon", centre - 0.085, y - 0.5, centre + 0.085, y - 0.33)
                lay.rect("met1", centre - STUB / 2, y - 0.58, centre + STUB / 2, y - 0.25)
                stubs.append((net, centre, y - 0.25))
                cursor += length
            else:
                centre = cursor + SD / 2
                low, high = y + 0.1, top - 0.1
                li_contacts(lay, centre, low, high)
                if item == group.body:
                    lay.rect("li", centre - 0.165, low, centre + 0.165, tap_y + 0.37)
                if item in stub_nets and (item != group.body or not body_stub):
                    m1_contacts(lay, centre, low, high)
                    stubs.append((item, centre, high + 0.075))
                    body_stub = body_stub or item == group.body
                cursor += SD
        lay.rect("diff", x, y, cursor, top)
        x = cursor + SEGMENT_GAP
    diff_end = x - SEGMENT_GAP
    lay.rect(implant, start - 0.13, y - 0.13, diff_end + 0.15, top + TAP_GAP / 2)

    # body tap above, and down the right side where the latch-up reach (15 um) needs it
    end = diff_end + (0.71 if group.w > 10 else 0)
    if end > diff_end:
        lay.rect("tap", diff_end + 0.3, y, end, tap_y)
        lay.rect(tap_implant, diff_end + 0.15, y - 0.13, end + 0.13, top + TAP_GAP / 2)
        li_contacts(lay, end - 0.205, y + 0.1, tap_y - 0.4)
        lay.rect("li", end - 0.37, tap_y - 0.4, end - 0.04, tap_y + 0.37)
    lay.rect(tap_implant, start - 0.13, top + TAP_GAP / 2, max(end + 0.13, diff_end + 0.15), tap_y + TAP_H + 0.13)
    lay.rect("tap", start, tap_y, end, tap_y + TAP_H)
    lay.cuts("licon", start + 0.1, tap_y + 0.12, end - 0.1, tap_y + 0.29, 0.17, 0.17)
    lay.rect("li", start, tap_y + 0.04, end, tap_y + 0.37)
    return stubs, end


def row_height(groups):
    """Diffusion bottom to tap top of the tallest group."""
    return max(group.w for group in groups) + TAP_GAP + TAP_H


# Wires

def stub_to_rail(lay, x, y_top, y_rail):
    lay.rect("met1", x - STUB / 2, y_rail - 0.16, x + STUB / 2, y_top)
    via1(lay, x, y_rail)


# Capacitor unit

def mim_unit(lay, x, y, clear, strap=2.0):
    """A cap_mim_m3_1 with a met4 strap on its top plate; returns the strap's centre.

    Magic cannot stack via4 on a top-plate contact, so the strap holds no via3
    within 1 um of the heights in clear, which are offsets from the unit's centre.
    """
    lay.rect("capm", x, y, x + MIM_SIDE, y + MIM_SIDE)
    centre = x + MIM_SIDE / 2
    bottom = y + 0.6
    for offset in sorted(clear) + [MIM_SIDE / 2 + 0.4]:
        top = y + MIM_SIDE / 2 + offset - 1.0
        if top - bottom >= 0.2:
            lay.cuts("via3", centre - strap / 2 + 0.3, bottom, centre + strap / 2 - 0.3, top, 0.2, 0.8)
        bottom = top + 2.0
    lay.rect("met4", centre - strap / 2, y + 0.4, centre + strap / 2, y + MIM_SIDE - 0.4)
    return centre


# Drawing

def net_of(item):
    return item[0] if isinstance(item, tuple) else item


def level_nets(piece, level):
    nets = {net_of(item) for group in piece.levels.get(level, []) for segment in group.segments for item in segment}
    return nets | {net for net, reach in piece.links.items() if reach == level}


class Channels:
    """Rows of devices and the met2 tracks of the channel under each, top down from y_top."""

    def __init__(self, design, y_top):
        slices, shared = design.slices, design.shared
        terminals = [net_of(item) for piece in slices for groups in piece.levels.values()
                     for group in groups for segment in group.segments for item in segment]
        self.stub_nets = {net for net in terminals if terminals.count(net) > 1 or net in design.ports}
        self.shared = shared
        self.shared_nets = {level: {net for track in tracks for net in track} for level, tracks in shared.items()}
        self.own = {(piece.name, level): sorted(level_nets(piece, level) & self.stub_nets - self.shared_nets[level])
                    for piece in slices for level in LEVELS}
        self.height = {level: row_height([g for p in slices for g in p.levels.get(level, [])]) for level in LEVELS}
        self.row_y, self.rail_y = {1: y_top - self.height[1]}, {}
        for level in LEVELS:
            count = len(shared[level]) + max(len(self.own[p.name, level]) for p in slices)
            cursor = self.row_y[level] - GATE_EXT - ROW_CLEAR
            self.rail_y[level] = [cursor - RAIL / 2 - k * RAIL_PITCH for k in range(count)]
            cursor = self.rail_y[level][-1] - RAIL / 2 - ROW_CLEAR
            if level == 1:
                # keep the next row's n diffusion clear of the deep n-well's ring
                cursor = min(cursor, self.row_y[1] - DNW_MARGIN - DNW_NWELL - 2 * WELL_DIFF)
            if level < LEVELS[-1]:
                self.row_y[level + 1] = cursor - self.height[level + 1]

    def slot(self, piece, level, net):
        for k, track in enumerate(self.shared[level]):
            if net in track:
                return self.rail_y[level][k]
        return self.rail_y[level][len(self.shared[level]) + self.own[piece.name, level].index(net)]

    def bottom(self):
        return self.rail_y[LEVELS[-1]][-1] - RAIL / 2


def draw_slices(lay, design, channels, c_track_y, x):
    """Draw the slices from x rightwards; returns the right edge, the p-well holes and the n-wells."""
    points, holes, wells = {}, [], []
    for piece in design.slices:
        present = {}
        for level in LEVELS:
            for net in level_nets(piece, level):
                present.setdefault(net, []).append(level)
        for net, levels in present.items():
            if net in design.nodes:
                levels.insert(0, 0)
        risers = [net for net in sorted(present, key=lambda net: (net not in design.nodes, net != "VSS", net))
                  if len(present[net]) > 1]
        riser_x = {net: x + 0.6 + i * RISER_PITCH for i, net in enumerate(risers)}
        start = end = x + 1.2 + len(risers) * RISER_PITCH

        # devices, stubs and rails of each level
        for level in LEVELS:
            gx, y, connections = start, channels.row_y[level], {}
            for group in piece.levels.get(level, []):
                island = group.well == "island"
                gx += WELL_DIFF if island else 0
                stubs, right = fet_row(lay, gx, y, group, channels.stub_nets)
                top = y + row_height([group])
                if island:
                    holes.append((gx - WELL_DIFF, y - WELL_DIFF, right + WELL_DIFF, top + 0.2))
                elif group.well == "nwell":
                    wells.append((gx - NWELL_OVER, y - NWELL_OVER, right + NWELL_OVER, top + NWELL_OVER))
                    lay.rect("nwell", *wells[-1])
                for net, sx, stub_top in stubs:
                    stub_to_rail(lay, sx, stub_top, channels.slot(piece, level, net))
                    connections.setdefault(net, []).append(sx)
                gx = right + (WELL_DIFF + HOLE_SPACE if island else GROUP_GAP)
                end = max(end, right + (WELL_DIFF if island else 0))
            for net in risers:
                if level in present[net]:
                    connections.setdefault(net, []).append(riser_x[net])
                    via2(lay, riser_x[net], channels.slot(piece, level, net))
            for net, xs in connections.items():
                if net in channels.shared_nets[level]:
                    points.setdefault((level, net), []).extend(xs)
                else:
                    rail(lay, design, min(xs), max(xs), channels.slot(piece, level, net), net)

        # met3 risers between levels, from the C track for the C node
        for net in risers:
            levels = present[net]
            top = c_track_y[net] if levels[0] == 0 else channels.slot(piece, levels[0], net)
            bottom = channels.slot(piece, levels[-1], net)
            lay.rect("met3", riser_x[net] - RISER / 2, bottom - 0.2, riser_x[net] + RISER / 2, top + 0.2)
            if levels[0] == 0:
                via3(lay, riser_x[net], top)
        x = end + SLICE_GAP
    return x, points, holes, wells


def rail(lay, design, x0, x1, y, net):
    lay.rect("met2", x0 - 0.2, y - RAIL / 2, x1 + 0.2, y + RAIL / 2)
    if net in design.ports or net in design.nodes:
        lay.label("met2", net, x0, y)


def draw_deep_nwell(lay, holes, wells):
    """One deep n-well under every p-well hole, its n-well tied to VDD on the left.

    Returns the x and the bottom of the VDD tap's met1.
    """
    x0 = min(h[0] for h in holes) - DNW_MARGIN - 2.0
    y0 = min(h[1] for h in holes) - DNW_MARGIN
    x1 = max(h[2] for h in holes) + DNW_MARGIN
    y1 = max(h[3] for h in holes) + DNW_MARGIN
    for w in wells:
        gap = max(w[0] - x1, x0 - w[2], w[1] - y1, y0 - w[3])
        if gap < DNW_SPACE:
            raise ValueError(f"an n-well lies {gap:.2f} um from the deep n-well")
    lay.rect("dnwell", x0, y0, x1, y1)
    well = gdstk.rectangle((x0 - DNW_NWELL, y0 - DNW_NWELL), (x1 + DNW_NWELL, y1 + DNW_NWELL))
    lay.polygons("nwell", gdstk.boolean(well, [gdstk.rectangle(h[:2], h[2:]) for h in holes], "not"))

    # Magic checks the n-well's taps in windows of about 100 um, so a tap runs along the whole ring
    lay.rect("tap", x0 + 0.6, y0 + 0.4, x1 - 0.6, y0 + 0.81)
    lay.rect("nsdm", x0 + 0.47, y0 + 0.27, x1 - 0.47, y0 + 0.94)
    lay.cuts("licon", x0 + 0.7, y0 + 0.52, x1 - 0.7, y0 + 0.69, 0.17, 0.17)
    lay.rect("li", x0 + 0.6, y0 + 0.44, x1 - 0.6, y0 + 0.77)
    tap_x, tap_y = x0 + 0.8, (y0 + y1) / 2
    lay.rect("tap", tap_x, tap_y - 1.0, tap_x + 0.41, tap_y + 1.0)
    lay.rect("nsdm", tap_x - 0.13, tap_y - 1.13, tap_x + 0.54, tap_y + 1.13)
    li_contacts(lay, tap_x + 0.205, tap_y - 0.88, tap_y + 0.88)
    m1_contacts(lay, tap_x + 0.205, tap_y - 0.88, tap_y + 0.88)
    lay.label("met1", "VDD", tap_x + 0.205, tap_y)
    return tap_x + 0.205, tap_y - 0.955


def draw_array(lay, design):
    """Units on one VSS bottom plate, in bands of two rows with one met5 track per node and band.

    Returns the tracks' heights by (band, node).
    """
    array, nodes = design.array, design.nodes
    columns, rows = len(array[0]) + 2, len(array) + 2
    lay.rect("met3", 0, 0, 2 * MIM_EDGE + columns * PITCH - MIM_SPACE, 2 * MIM_EDGE + rows * PITCH - MIM_SPACE)
    track_y, middle = {}, {}
    for band in range(len(array) // 2):
        middle[band] = MIM_EDGE + (2 * band + 2) * PITCH - MIM_SPACE / 2
        for k, node in enumerate(nodes):
            track_y[band, node] = middle[band] + (k - (len(nodes) - 1) / 2) * TRACK_PITCH

    # units, the dummy ring's top plates on VSS
    offsets = {snap(y - middle[band] + sign * PITCH / 2) for (band, _), y in track_y.items() for sign in (-1, 1)}
    clear = sorted(y for y in offsets if abs(y) < MIM_SIDE / 2 - 1.0)
    for j in range(rows):
        for i in range(columns):
            ux, uy = MIM_EDGE + i * PITCH, MIM_EDGE + j * PITCH
            centre = mim_unit(lay, ux, uy, clear)
            if i in (0, columns - 1) or j in (0, rows - 1):
                lay.rect("met4", centre - 1.0, uy - 0.95, centre + 1.0, uy + 0.4)
                via3(lay, centre, uy - 0.75)

    # join each unit to its node's track, through one strap where a pair agrees
    for band in range(len(array) // 2):
        gap = middle[band]
        for i, (lower, upper) in enumerate(zip(array[2 * band], array[2 * band + 1])):
            x = MIM_EDGE + (i + 1) * PITCH + MIM_SIDE / 2
            if lower == upper:
                lay.rect("met4", x - 1.0, gap - MIM_SPACE / 2 - 0.4, x + 1.0, gap + MIM_SPACE / 2 + 0.4)
                via4(lay, x, track_y[band, lower])
                continue
            for node, side in ((lower, -1), (upper, 1)):
                y = track_y[band, node]
                if side * (y - gap) < 0:
                    raise ValueError(f"the {node} unit in column {i} cannot reach its track")
                if abs(y - gap) < 1.0:
                    lay.rect("met4", x - 1.0, gap + side * (MIM_SPACE / 2 + 0.4), x + 1.0, gap)
                via4(lay, x, y)
    return track_y


def draw(design):
    lay = Layout(design.name)
    lines = 2 * len(design.nodes) + 1
    line_x = [-1.5 - LINE / 2 - (lines - 1 - p) * LINE_PITCH for p in range(lines)]
    line_y = [-2.5 - LINE / 2 - (lines - 1 - p) * LINE_PITCH for p in range(lines)]
    c_track_y = {node: line_y[2 * k + 1] for k, node in enumerate(design.nodes)}

    # slices under the met4 lines
    channels = Channels(design, line_y[0] - LINE / 2 - 1.0 - DNW_NWELL - DNW_MARGIN - 0.2)
    right_end, points, holes, wells = draw_slices(lay, design, channels, c_track_y, 3.0)
    vdd_x, vdd_top = draw_deep_nwell(lay, holes, wells)
    if "VDD" in channels.shared_nets[1]:
        stub_to_rail(lay, vdd_x, vdd_top, channels.slot(design.slices[0], 1, "VDD"))
        points[1, "VDD"].append(vdd_x)

    # bottom plate straps to the VSS tracks and the shields, at both ends
    straps = (1.0, right_end + 0.6)
    for strap_x in straps:
        for level in (2, 3):
            points[level, "VSS"].append(strap_x)
            via2(lay, strap_x, channels.slot(design.slices[0], level, "VSS"))
        lay.rect("met3", strap_x - 0.5, channels.slot(design.slices[0], 3, "VSS") - 0.2, strap_x + 0.5, 0.3)
        for p in range(0, lines, 2):
            via3(lay, strap_x, line_y[p])
    for (level, net), xs in points.items():
        rail(lay, design, min(xs), max(xs), channels.slot(design.slices[0], level, net), net)

    # array, its met5 tracks to the met4 lines
    track_y = draw_array(lay, design)
    track_right = MIM_EDGE + (len(design.array[0]) + 1) * PITCH - MIM_SPACE
    for (band, node), y in track_y.items():
        lay.rect("met5", line_x[0] - TRACK / 2, y - TRACK / 2, track_right, y + TRACK / 2)
        via4(lay, line_x[2 * design.nodes.index(node) + 1], y)

    # met4 lines down the left side and across the slices, each C line between VSS shields
    top = max(track_y.values()) + TRACK / 2
    for p in range(lines):
        lay.rect("met4", line_x[p] - LINE / 2, line_y[p] - LINE / 2, line_x[p] + LINE / 2, top)
        lay.rect("met4", line_x[p] - LINE / 2, line_y[p] - LINE / 2, straps[-1] + 1.0, line_y[p] + LINE / 2)
    return lay


def main():
    parser = argparse.ArgumentParser(description="Draw the QUOTL core into a GDS file.")
    parser.add_argument("-o", "--output", default="build/gds/quotl_core.gds")
    parser.add_argument("--design", choices=sorted(DESIGNS),
                        help="netlist version to draw (default: the one with the ports of circuits/quotl_core.spice)")
    args = parser.parse_args()
    args.design = args.design or matching_design()
    lay = draw(DESIGNS[args.design])
    library = gdstk.Library("quotl", unit=1e-6, precision=5e-9)
    library.add(lay.cell)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.output)
    (x0, y0), (x1, y1) = lay.cell.bounding_box()
    print(f"quotl_core: {args.design} design, {x1 - x0:.1f} x {y1 - y0:.1f} um, written to {args.output}")


if __name__ == "__main__":
    main()
