#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# core.py   gdstk layout of the drawn core cell
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field

import gdstk

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = os.path.join(ROOT, "cells")

# ---------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ---------------------------------------------------------------------------
NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
NPC   = (95, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
VIA3  = (70, 44)
MET4  = (71, 20)
CAPM  = (89, 44)
MET3_LABEL = (70, 5)

# ---------------------------------------------------------------------------
# Dimensions in um, from the kit's periphery rules with some margin
# ---------------------------------------------------------------------------
GRID        = 0.005
CUT         = 0.17      # licon and mcon
CUT_PITCH   = 0.36      # mcon spacing 0.19 sets it
SD_MIN      = 0.42      # source/drain strip
ISLAND_GAP  = 0.60      # diffusion to diffusion or tap
ENDCAP      = 0.13      # poly beyond diffusion
BAR_GAP     = 0.30      # diffusion top to gate bar
BAR_HEIGHT  = 0.40
PAD         = 0.33      # poly and li around a gate contact
STUB        = 0.26      # met1 stub width
TRACK       = 0.30      # met2 track width
TRACK_PITCH = 0.50
RISER       = 0.40      # met3 riser width
RISER_PITCH = 0.90
IMPLANT     = 0.30      # implant beyond diffusion, above and below
WELL        = 0.50      # nwell beyond p diffusion and n tap
ROW_SPACE   = 1.50      # channel top to the next row's diffusion
BAND_GAP    = 2.50      # between rows that share a band
MAX_FINGER  = 14.0      # widest finger
BIN_EDGES   = (0.55, 1.0, 3.0, 5.0, 7.0)
MIN_FINGER  = 0.42
ROW_WIDTH   = 300.0
CAP_GAP     = 3.0
TAP_WIDTH   = 0.50
STRIP_LOW   = -1.00     # tap strip under each row, for the latch-up distance
STRIP_HIGH  = -0.50


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, xc, yc, size):
    half = size / 2
    rect(cell, layer, xc - half, yc - half, xc + half, yc + half)


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
@dataclass
class Device:
    name: str
    model: str
    nodes: list
    w: float = 0.0
    l: float = 0.0

    @property
    def kind(self):
        for kind in ("nfet_01v8", "pfet_01v8", "cap_mim_m3_1"):
            if self.model.lower().endswith(kind):
                return kind
        return self.model


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)


def read_lines(path, seen=None):
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.lower().startswith(".include"):
                name = line.split()[1].strip("'\"")
                lines += read_lines(os.path.join(os.path.dirname(path), name), seen)
            elif line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def parse_subckts(path):
    subckts, current = {}, None
    for line in read_lines(path):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            ports = [t for t in tokens[2:] if "=" not in t]
            current = Subckt(tokens[1], ports)
            subckts[tokens[1].lower()] = current
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            words = [t for t in tokens[1:] if "=" not in t]
            params = dict(t.lower().split("=", 1) for t in tokens[1:] if "=" in t)
            device = Device(tokens[0], words[-1], words[:-1])
            device.w = float(params.get("w", 0))
            device.l = float(params.get("l", 0))
            current.devices.append(device)
    return subckts


# ---------------------------------------------------------------------------
# Row elements
# ---------------------------------------------------------------------------
@dataclass
class Element:
    kind: str           # nfet, pfet, ptap, ntap or mim
    name: str
    w: float            # finger width, or MIM width
    l: float            # gate length, or MIM length
    nf: int = 1
    nets: dict = field(default_factory=dict)
    x: float = 0.0
    group: int = -1

    @property
    def sd(self):
        return snap(max(SD_MIN, 0.84 - self.l))

    @property
    def width(self):
        if self.kind in ("nfet", "pfet"):
            return self.nf * self.l + (self.nf + 1) * self.sd
        if self.kind == "mim":
            return self.w
        return TAP_WIDTH

    @property
    def left(self):
        return -0.3 if self.kind == "mim" else 0.0

    @property
    def right(self):
        return self.w + 0.3 if self.kind == "mim" else self.width


def model_bin(width):
    """Width bin of the kit's nfet_01v8 and pfet_01v8 models."""
    return sum(width >= edge - 1e-9 for edge in BIN_EDGES)


def finger_split(width, units):
    """Finger count (a multiple of units) and finger width, or None.

    Every finger stays inside the model's width bin of the whole device,
    and off its edges, so that the extracted core keeps the schematic's
    mirror ratios. Fingers of 4 um against a 32 um schematic device moved
    the class-AB quiescent current and the gain by over 60% at ff_hot.
    """
    for count in range(units, units * 64, units):
        finger = width / count
        if finger > MAX_FINGER + 1e-9:
            continue
        on_edge = any(abs(finger - edge) < 1e-9 for edge in BIN_EDGES)
        if count > 1 and (model_bin(finger) != model_bin(width) or on_edge
                          or finger < MIN_FINGER - 1e-9):
            return None
        if abs(finger / GRID - round(finger / GRID)) < 1e-6:
            return count, snap(finger)
    return None


def mos_units(device, nets, units=1):
    """Split one transistor into islands of equal fingers."""
    kind = "nfet" if device.kind == "nfet_01v8" else "pfet"
    drain, gate, source, bulk = (nets[n] for n in device.nodes[:4])
    rail = "VSS" if kind == "nfet" else "VDD"
    if bulk != rail:
        raise SystemExit(f"{device.name}: bulk {bulk} is not {rail}; no separate well is drawn")
    split = finger_split(device.w, units)
    if split is None:
        units = 1
        split = finger_split(device.w, 1) or (1, snap(device.w))
    count, finger = split
    return [Element(kind, f"{device.name}.{index}", finger, device.l, count // units,
                    {"D": drain, "G": gate, "S": source})
            for index in range(units)]


def element_of(device, nets, units=1):
    if device.kind == "cap_mim_m3_1":
        return [Element("mim", device.name, device.w, device.l, 1,
                        {"T": nets[device.nodes[0]], "B": nets[device.nodes[1]]})]
    if device.kind in ("nfet_01v8", "pfet_01v8"):
        return mos_units(device, nets, units)
    raise SystemExit(f"{device.name}: no drawing for {device.model}")


def dummy_like(element):
    rail = "VSS" if element.kind == "nfet" else "VDD"
    return Element(element.kind, "dummy", element.w, element.l, 1,
                   {"D": rail, "G": rail, "S": rail})


def tap_for(kind):
    return Element("ptap" if kind == "nfet" else "ntap", "tap", 0, 0, 1,
                   {"B": "VSS" if kind == "nfet" else "VDD"})


# ---------------------------------------------------------------------------
# Matched orders
# ---------------------------------------------------------------------------
def spread(counts):
    """Interleave keys so that each key's places are spread evenly."""
    places = []
    for rank, (key, count) in enumerate(counts):
        places += [((index + 0.5) / count, rank, key) for index in range(count)]
    return [key for _, _, key in sorted(places)]


def centroid_row(groups):
    """Mirror-symmetric order of units: ABBA, ABCCBA and so on."""
    pairs = spread([(index, len(units) // 2) for index, units in enumerate(groups)])
    singles = [index for index, units in enumerate(groups) if len(units) % 2]
    sequence = pairs + singles + pairs[::-1]
    taken = [0] * len(groups)
    order = []
    for index in sequence:
        order.append(groups[index][taken[index]])
        taken[index] += 1
    return order


def centroid_array(groups, rows, columns):
    """Point-symmetric placement of unit groups on a rows x columns grid.

    Every pair of places mirrored through the centre goes to one group, so
    each group's centroid lies on the centre. Odd units take the innermost
    places, and spare places (dummies, None) the outermost pairs.
    """
    slots = [(r, c) for r in range(rows) for c in range(columns)]
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    distance = lambda s: (s[0] - centre[0]) ** 2 + (s[1] - centre[1]) ** 2
    paired, pair_list = set(), []
    for slot in sorted(slots, key=distance):
        mate = (rows - 1 - slot[0], columns - 1 - slot[1])
        if slot in paired:
            continue
        paired.update((slot, mate))
        pair_list.append((slot, mate) if mate != slot else (slot,))
    singles = [index for index, units in enumerate(groups) if len(units) % 2]
    inner, single_places = [], []
    while len(single_places) < len(singles):
        inner.append(pair_list.pop(0))
        single_places += list(inner[-1])
    need = sum(len(units) // 2 for units in groups)
    if need > len(pair_list):
        raise SystemExit("centroid array too small")
    outer = pair_list[need:]
    order = spread([(index, len(units) // 2) for index, units in enumerate(groups)])
    grid = {}
    taken = [0] * len(groups)

    def take(index):
        unit = groups[index][taken[index]]
        taken[index] += 1
        return unit

    for place, index in zip(single_places, singles):
        grid[place] = take(index)
    for pair, index in zip(pair_list[:need], order):
        for place in pair:
            grid[place] = take(index)
    return [[grid.get((r, c)) for c in range(columns)] for r in range(rows)]


# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------
@dataclass
class Row:
    kind: str            # nfet, pfet or mim
    elements: list
    y: float = 0.0
    tracks: dict = field(default_factory=dict)
    channel_y: float = 0.0
    section: str = "rows"
    flipped: bool = False

    @property
    def top_aligned(self):
        return self.section == "loop"


class BlockPlan:
    """Devices of one block, taken in the order that its function gives."""

    def __init__(self, subckt, nets):
        self.devices = {d.name.upper(): d for d in subckt.devices}
        self.nets = nets
        self.used = set()
        self.groups = {}
        self.section = "rows"

    def start(self, section):
        """Later groups fold into rows of their own, tagged with section."""
        self.section = section

    def add(self, kind, group):
        kinds = self.groups.setdefault(self.section, {"nfet": [], "pfet": [], "mim": []})
        kinds[kind].append(group)
        for element in group:
            element.group = id(group)

    def kind_of(self, device):
        return {"nfet_01v8": "nfet", "pfet_01v8": "pfet", "cap_mim_m3_1": "mim"}.get(device.kind, "other")

    def matched(self, names, units=2):
        """Units of named devices in common-centroid order, kept in one row."""
        self.matched_sets([[name] for name in names], units)

    def matched_sets(self, sets, units=1):
        """As matched, where each set of parallel devices is one group."""
        groups, kinds = [], set()
        for names in sets:
            present = [self.devices[n] for n in names if n in self.devices and n not in self.used]
            if present:
                kinds.update(self.kind_of(d) for d in present)
                self.used.update(d.name.upper() for d in present)
                groups.append([u for d in present for u in element_of(d, self.nets, units)])
        if not groups:
            return
        if len(kinds) != 1:
            raise SystemExit(f"matched devices {sets} mix kinds")
        self.add(kinds.pop(), centroid_row(groups))

    def ordered(self, names):
        """Unmatched devices placed in the given order."""
        for name in names:
            device = self.devices.get(name)
            if device is not None and name not in self.used:
                self.used.add(name)
                self.add(self.kind_of(device), element_of(device, self.nets))

    def stems(self, pattern):
        """Parallel units named STEM_N, one set for each stem."""
        sets = {}
        for name in sorted(self.devices, key=lambda n: (len(n), n)):
            match = re.match(pattern, name)
            if match:
                sets.setdefault(match.group(1), []).append(name)
        return list(sets.values())

    def rest(self):
        """Devices that no function names, tallest first to share rows."""
        rest = [d for n, d in self.devices.items() if n not in self.used]
        self.used.update(d.name.upper() for d in rest)
        units = [element_of(d, self.nets) for d in rest]
        self.section = "rows"
        for group in sorted(units, key=lambda g: -g[0].w):
            self.add(self.kind_of_element(group[0]), group)

    @staticmethod
    def kind_of_element(element):
        return element.kind if element.kind in ("nfet", "pfet") else "mim"

    def rows(self, width=ROW_WIDTH):
        self.rest()
        rows = []
        for section, kinds in self.groups.items():
            for kind in ("nfet", "pfet", "mim"):
                for row in fold(kind, kinds[kind], width):
                    row.section = section
                    rows.append(row)
        return rows


def fold(kind, groups, width):
    rows, current, used = [], [], 0.0
    for group in groups:
        size = sum(e.width + ISLAND_GAP for e in group)
        if current and used + size > width:
            rows.append(current)
            current, used = [], 0.0
        current += group
        used += size
    if current:
        rows.append(current)
    return [finish_row(kind, elements) for elements in rows]


def finish_row(kind, elements):
    if kind == "mim":
        return Row(kind, elements)
    return Row(kind, [tap_for(kind), dummy_like(elements[0])] + elements
               + [dummy_like(elements[-1]), tap_for(kind)])


def conveyor_block(plan, mirror=False):
    # loop devices, in rows of their own beside the other conveyor's
    # The pfet rows are placed over the nfet pins of their nets, so XQ stands
    # between the Y devices and the line, under the mirror.
    plan.start("loop")
    plan.ordered(["XINA", "XINB"])
    plan.matched_sets([["XMSA", "XMSB"], ["XRFA", "XRFB", "XRFC"]])
    plan.ordered(["XQ"])
    plan.matched_sets([["XNDA", "XNDB", "XNDC", "XNDD"], ["XMK"], ["XNFC"]])
    plan.ordered(["XIPA", "XIPB"])
    plan.matched_sets([["XPDA", "XPDB", "XPDC", "XPD"], ["XPCA", "XPCB"]])

    # The VREF buffer is drawn mirrored, so that FORCE_VREF, which the
    # rectifier's replica shares, stays at the join of the two loops.
    if mirror:
        for groups in plan.groups["loop"].values():
            groups.reverse()

    # matched diodes and their copies
    plan.start("rows")
    plan.matched(["XDN", "XNF", "XDNR"], units=2)
    plan.matched(["XDP", "XPA1", "XPA2"], units=2)
    plan.matched(["XDPC", "XPA1C", "XPA2C"], units=2)
    return plan.rows()


def rectifier_block(plan):
    return conveyor_block(plan)


def vref_block(plan):
    return conveyor_block(plan, mirror=True)


def rails_block(plan):
    plan.ordered(["XBA1", "XBA2", "XS3", "XBB1", "XBB2", "XXS", "XRIN"])
    plan.ordered(["XPB", "XTB", "XIR2", "XRIP"])

    # tall devices and bypass, apart so the small ones keep short gate runs
    plan.start("bulk")
    plan.ordered(["XGN1", "XGN2", "XCA", "XCB", "XCT", "XCN", "XCH1"])
    plan.ordered(["XHF", "XCP", "XCX"])
    return plan.rows()


def squarer_block(plan):
    plan.matched(["XA", "XB", "XC", "XD"], units=2)
    plan.matched(["XKA", "XKB", "XKC", "XKD"], units=2)
    plan.matched(["XFB", "XIB", "XRB"], units=1)
    plan.matched(["XPB", "XPK"], units=2)
    return plan.rows()


def lpf_block(plan):
    plan.matched(["XA", "XB", "XC", "XD"], units=2)
    plan.matched(["XKA", "XKB", "XKC", "XKD"], units=2)
    plan.matched(["XMD", "XMC"], units=2)
    plan.matched(["XKO", "XKF"], units=2)
    plan.matched(["XIZ", "XI1", "XIP", "XI2", "XIF"], units=1)
    plan.matched(["XPI", "XPC", "XPF", "XPG"], units=2)
    plan.matched(["XPY", "XPZ", "XPB", "XPA", "XPK"], units=1)
    plan.matched(["XQY", "XQZ", "XQB", "XQA"], units=1)
    return plan.rows()


def outmirror_block(plan):
    plan.matched_sets(plan.stems(r"(XM[DFR])_\d+$"))
    plan.matched(["XMDC", "XMFC", "XMRC"], units=1)
    return plan.rows()


def trim_block(plan):
    """Binary-weighted array: every unit of the modal size on gate pg."""
    pfets = [d for d in plan.devices.values() if d.kind == "pfet_01v8"]
    sizes = {}
    for device in pfets:
        key = (device.w, device.l, device.nodes[1])
        sizes[key] = sizes.get(key, 0) + 1
    unit = max(sizes, key=sizes.get)
    by_drain = {}
    for device in pfets:
        if (device.w, device.l, device.nodes[1]) == unit:
            by_drain.setdefault(device.nodes[0], []).append(device)
    groups = [[element_of(d, plan.nets)[0] for d in devices]
              for devices in sorted(by_drain.values(), key=len, reverse=True)]
    for devices in by_drain.values():
        plan.used.update(d.name.upper() for d in devices)
    total = sum(len(g) for g in groups)
    pitch = groups[0][0].width + ISLAND_GAP
    columns = max(1, int((ROW_WIDTH - 2 * (TAP_WIDTH + pitch)) // pitch))
    rows_count = math.ceil(total / columns)
    grid = centroid_array(groups, rows_count, columns)
    template = groups[0][0]
    array_rows = []
    for line in grid:
        elements = [e if e is not None else dummy_like(template) for e in line]
        array_rows.append(finish_row("pfet", elements))
    plan.matched_sets(plan.stems(r"(XMN\d+)_\d+$"))
    plan.matched(["XMNC0", "XMNC1"], units=1)
    return plan.rows() + array_rows


BLOCKS = {
    "rails":     rails_block,
    "rectifier": rectifier_block,
    "vref":      vref_block,
    "squarer":   squarer_block,
    "lpf":       lpf_block,
    "outmirror": outmirror_block,
    "trim":      trim_block,
}


def default_block(plan):
    return plan.rows()


# ---------------------------------------------------------------------------
# Device drawings
# ---------------------------------------------------------------------------
def cut_column(cell, layer, xc, y0, y1, size=CUT, pitch=CUT_PITCH, margin=0.08):
    """Centred column of cuts between y0 and y1; returns the outer cut edges."""
    span = (y1 - y0) - 2 * margin
    count = max(1, int((span - size) // pitch) + 1)
    start = snap((y0 + y1) / 2 - ((count - 1) * pitch + size) / 2)
    for index in range(count):
        y = start + index * pitch
        rect(cell, layer, xc - size / 2, y, xc + size / 2, y + size)
    return start, start + (count - 1) * pitch + size


def contact_strip(cell, xc, y0, y1, short=False):
    """licon, li and mcon down a diffusion strip; returns the met1 start.

    A short strip takes its mcon at the top end only, and li carries the
    rest, so no met1 runs down the diffusion.
    """
    low, high = cut_column(cell, LICON, xc, y0, y1)
    rect(cell, LI, xc - 0.1, low - 0.08, xc + 0.1, high + 0.08)
    low, _ = cut_column(cell, MCON, xc, max(y0, high - 0.42) if short else y0, y1)
    return low - 0.06


def draw_mos(cell, element, bar_y, base=0.0, short=False):
    """One island: fingers share source and drain strips, one gate bar.

    base lifts the diffusion off the row's bottom edge, and short keeps
    the mcon at the gate end of each strip.
    """
    sd, l, w = element.sd, element.l, element.w
    rect(cell, DIFF, 0, base, element.width, base + w)
    pins = []
    for index in range(element.nf + 1):
        xc = index * (l + sd) + sd / 2
        pins.append((xc, contact_strip(cell, xc, base, base + w, short), "S" if index % 2 == 0 else "D"))
    for index in range(element.nf):
        x0 = sd + index * (l + sd)
        rect(cell, POLY, x0, base - ENDCAP, x0 + l, bar_y + BAR_HEIGHT)
    rect(cell, POLY, sd, bar_y, element.width - sd, bar_y + BAR_HEIGHT)
    xg = sd + (element.nf // 2) * (l + sd) + l / 2
    yc = bar_y + BAR_HEIGHT / 2
    square(cell, POLY, xg, yc, PAD)
    square(cell, LICON, xg, yc, CUT)
    square(cell, LI, xg, yc, PAD)
    square(cell, MCON, xg, yc, CUT)
    pins.append((xg, yc - CUT / 2 - 0.06, "G"))
    return pins


def draw_tap(cell, element, height):
    rect(cell, TAP, 0, STRIP_LOW, TAP_WIDTH, height)
    return [(TAP_WIDTH / 2, contact_strip(cell, TAP_WIDTH / 2, 0, height), "B")]


def draw_mim(cell, element):
    """MIM with the top plate on met4 and both plates brought up on met1."""
    w, l = element.w, element.l
    rect(cell, CAPM, 0, 0, w, l)
    rect(cell, MET3, -0.3, -0.3, w + 0.3, l + 0.3)
    rect(cell, MET4, 0.2, 0.2, w - 0.2, l - 0.2)
    nx = max(1, int((w - 0.8) // 2.0) + 1)
    ny = max(1, int((l - 0.8) // 2.0) + 1)
    for i in range(nx):
        for j in range(ny):
            xc = w / 2 if nx == 1 else 0.5 + i * (w - 1.0) / (nx - 1)
            yc = l / 2 if ny == 1 else 0.5 + j * (l - 1.0) / (ny - 1)
            square(cell, VIA3, snap(xc), snap(yc), 0.2)

    # bottom plate tab
    rect(cell, MET3, -0.3, l, 0.5, l + 1.3)
    square(cell, VIA2, 0.1, l + 1.0, 0.2)
    rect(cell, MET2, -0.1, l + 0.75, 0.3, l + 1.9)
    square(cell, VIA1, 0.1, l + 1.65, 0.15)

    # top plate riser
    xr = w - 0.6
    rect(cell, MET4, xr - 0.4, l - 0.6, xr + 0.4, l + 2.3)
    rect(cell, MET3, xr - 0.3, l + 1.7, xr + 0.3, l + 3.0)
    square(cell, VIA3, xr, l + 1.95, 0.2)
    square(cell, VIA2, xr, l + 2.7, 0.2)
    rect(cell, MET2, xr - 0.2, l + 2.45, xr + 0.2, l + 3.6)
    square(cell, VIA1, xr, l + 3.35, 0.15)
    return [(0.1, l + 1.49, "B"), (xr, l + 3.19, "T")]


# ---------------------------------------------------------------------------
# Layout assembly
# ---------------------------------------------------------------------------
class CoreLayout:

    def __init__(self, schematic):
        self.subckts = parse_subckts(schematic)
        self.core = self.subckts["core"]
        self.library = gdstk.Library("oloid_rms", unit=1e-6, precision=1e-9)
        self.cache = {}
        self.blocks = []     # (name, cell, rows)

    def plan(self):
        for instance in self.core.devices:
            subckt = self.subckts.get(instance.model.lower())
            if subckt is None:
                raise SystemExit(f"{instance.name}: {instance.model} is not a subcircuit")
            nets = {port: node for port, node in zip(subckt.ports, instance.nodes)}
            for device in subckt.devices:
                for node in device.nodes:
                    nets.setdefault(node, f"{instance.name}/{node}")
            for rail in ("VDD", "VSS"):
                nets.setdefault(rail, rail)
            function = BLOCKS.get(subckt.name.lower(), default_block)
            rows = function(BlockPlan(subckt, nets))
            self.blocks.append((instance.name, subckt.name, rows))

    # element cells --------------------------------------------------------
    def element_cell(self, element, row_height, top=False):
        if element.kind in ("nfet", "pfet"):
            key = (element.kind, element.w, element.l, element.nf, row_height) + (("top",) if top else ())
        elif element.kind == "mim":
            key = ("mim", element.w, element.l)
        else:
            key = (element.kind, row_height)
        if key not in self.cache:
            name = "_".join(str(k).replace(".", "p") for k in key)
            cell = gdstk.Cell(name)
            if element.kind in ("nfet", "pfet"):
                base = snap(row_height - element.w) if top else 0.0
                pins = draw_mos(cell, element, row_height + BAR_GAP, base, top)
            elif element.kind == "mim":
                pins = draw_mim(cell, element)
            else:
                pins = draw_tap(cell, element, row_height)
            self.library.add(cell)
            self.cache[key] = (cell, pins)
        return self.cache[key]

    # placement ------------------------------------------------------------
    def place_rows(self):
        # The loop rows of both conveyors share one band: the nfet rows side
        # by side below its channel and the pfet rows above it, drawn upside
        # down, so that Y, PD and VGN each take one track and no riser. The
        # loop band comes ahead of every other row.
        loop, others = [], []
        for name, _, rows in self.blocks:
            for row in rows:
                row.block = name
                if row.section == "loop":
                    row.flipped = row.kind == "pfet"
                    loop.append(row)
                else:
                    others.append([row])
        lower = [r for r in loop if not r.flipped]
        upper = [r for r in loop if r.flipped]
        self.bands = ([lower + upper] if loop else []) + others
        self.rows = [row for band in self.bands for row in band]

        # The loop rows reach their rails through li to the tap strips, and
        # only the last tap of each side takes a track.
        self.rail_taps = {id(rows[-1].elements[-1]) for rows in (lower, upper) if rows}

        for band in self.bands:
            self.pack([row for row in band if not row.flipped])
        if upper:
            self.pack_above(lower, upper)
        self.width = max(e.x + e.right for r in self.rows for e in r.elements)

    @staticmethod
    def pack(rows):
        x = 0.0
        for row in rows:
            gap = CAP_GAP if row.kind == "mim" else ISLAND_GAP
            for element in row.elements:
                x -= element.left
                element.x = x
                x += element.right + gap
            x += BAND_GAP - gap

    def pack_above(self, lower, upper):
        """Place the upper rows' elements over the lower pins of their nets.

        The row order is kept and each element is pulled towards the mean
        x of the lower pins that share its signal nets (isotonic fit, so the
        least squares shift that keeps every gap).
        """
        targets = {}
        for row in lower:
            for _, x, _, net in self.pins(row):
                targets.setdefault(net, []).append(x)
        sequence, offset = [], 0.0
        for row in upper:
            height, _ = self.row_geometry(row)
            for index, element in enumerate(row.elements):
                _, pins = self.element_cell(element, height, row.top_aligned)
                xs = [element_x + x for x, _, terminal in pins
                      if element.nets[terminal] not in ("VDD", "VSS")
                      for element_x in targets.get(element.nets[terminal], [])]
                centre = sum(xs) / len(xs) if xs else None
                target = None if centre is None else centre - element.width / 2 - offset
                sequence.append([element, offset, target, len(xs)])
                offset += element.width + (ISLAND_GAP if index < len(row.elements) - 1 else BAND_GAP)

        # pool adjacent violators, each matched group one piece
        units = []
        for index, (element, _, target, weight) in enumerate(sequence):
            if target is None:
                continue
            if units and element.group >= 0 and units[-1][3] == element.group:
                unit = units[-1]
                unit[0] += target * weight
                unit[1] += weight
                unit[2].append(index)
            else:
                units.append([target * weight, weight, [index], element.group])
        blocks = []
        for total, weight, members, _ in units:
            blocks.append([total / weight if weight else 0.0, weight, members])
            while len(blocks) > 1 and blocks[-2][0] > blocks[-1][0]:
                value, weight, members = blocks.pop()
                previous = blocks[-1]
                total = previous[1] + weight
                previous[0] = (previous[0] * previous[1] + value * weight) / total
                previous[1] = total
                previous[2] += members
        shift = [None] * len(sequence)
        for value, _, members in blocks:
            for index in members:
                shift[index] = value
        known = [index for index, value in enumerate(shift) if value is not None]
        for index in range(len(sequence)):
            if shift[index] is None:
                before = [k for k in known if k < index]
                shift[index] = shift[before[-1]] if before else shift[known[0]]
        for (element, offset, _, _), value in zip(sequence, shift):
            element.x = snap(max(value, 0.0) + offset)

        # Nudge each upper row, within 2 um, to where the stubs of the
        # band's own nets are shortest and none blocks another both ways.
        elsewhere = {net for band in self.bands if band[0] not in lower
                     for row in band for _, _, _, net in self.pins(row)}
        own = {net for row in lower + upper for _, _, _, net in self.pins(row)}
        own -= elsewhere | set(self.core.ports)
        for number, row in enumerate(upper):
            placed = [element.x for element in row.elements]
            floor = 0.0
            if number:
                last = upper[number - 1].elements[-1]
                floor = last.x + last.width + BAND_GAP
            band = lower + [row]
            best = None
            for step in range(81):
                nudge = snap((step - 40) * 0.05)
                if placed[0] + nudge < floor:
                    continue
                for element, x in zip(row.elements, placed):
                    element.x = snap(x + nudge)
                cost = self.stub_cost(band, own)
                if cost is not None and (best is None or cost < best[0] - 1e-9):
                    best = (cost, nudge)
            if best is not None:
                for element, x in zip(row.elements, placed):
                    element.x = snap(x + best[1])
            else:
                raise SystemExit(f"no stub order for the loop row of {row.block}")

    def row_geometry(self, row):
        if row.kind == "mim":
            height = max(e.l for e in row.elements)
            return height, height + 3.8
        height = max(e.w for e in row.elements if e.kind in ("nfet", "pfet"))
        return height, height + BAR_GAP + BAR_HEIGHT + 0.3

    def pins(self, row):
        height, _ = self.row_geometry(row)
        for element in row.elements:
            _, pins = self.element_cell(element, height, row.top_aligned)
            for x, y, terminal in pins:
                if terminal == "G" and self.diode(row, element):
                    continue
                if self.on_strip(row, element, terminal):
                    continue
                yield element, element.x + x, y, element.nets[terminal]

    def on_strip(self, row, element, terminal):
        rail = "VSS" if row.kind == "nfet" else "VDD"
        return (row.top_aligned and element.nets[terminal] == rail
                and id(element) not in self.rail_taps)

    @staticmethod
    def diode(row, element):
        """A loop device whose gate is joined to its drain on met1, with one stub."""
        nets = element.nets
        return (row.top_aligned and element.kind in ("nfet", "pfet") and element.nf == 1
                and nets["G"] == nets["D"])

    def route(self):
        ports = set(self.core.ports)
        channels, pin_x = {}, {}
        for index, band in enumerate(self.bands):
            for row in band:
                for _, x, _, net in self.pins(row):
                    channels.setdefault(net, set()).add(index)
                    pin_x.setdefault(net, []).append(x)
        self.risered = {net for net, bands in channels.items() if len(bands) > 1 or net in ports}
        self.riser_x0 = snap(self.width + 2.0)

        # local risers
        # A net that stays inside the core rises beside its own pins, so the
        # high-impedance loop nodes carry tens of um of met2, not a run to
        # the right edge. Core ports keep their columns at the right edge,
        # except the conveyor nodes, which rise and are labelled in the loop.
        # A net of the loop band rises over its pins there, so that its long
        # run lies in the other band.
        loop = {index for index, band in enumerate(self.bands) if band[0].section == "loop"}
        loop_x = {}
        for index in loop:
            for row in self.bands[index]:
                for _, x, _, net in self.pins(row):
                    loop_x.setdefault(net, []).append(x)
        edge = {net for net in ports if not channels.get(net) or not channels[net] <= loop}
        self.local = {}
        placed = []
        mims = [(index, e.x - 1.5, e.x + e.width + 1.5)
                for index, band in enumerate(self.bands) for row in band if row.kind == "mim"
                for e in row.elements]
        for net in sorted(self.risered - edge, key=lambda n: (-len(channels[n]), n)):
            low_band, high_band = min(channels[net]), max(channels[net])
            xs = sorted(loop_x.get(net) or pin_x[net])
            ideal = xs[len(xs) // 2]
            for step in range(4000):
                x = snap(ideal + (step + 1) // 2 * RISER_PITCH * (1 if step % 2 else -1))
                if x < 0.5 or x > self.width - 0.5:
                    continue
                if any(abs(x - px) < RISER_PITCH and pl <= high_band and low_band <= ph
                       for px, pl, ph in placed):
                    continue
                if any(low_band < index <= high_band and left < x < right for index, left, right in mims):
                    continue
                break
            else:
                raise SystemExit(f"no riser column for {net}")
            placed.append((x, low_band, high_band))
            self.local[net] = x

        # left-edge track assignment, a band at a time
        # Edge nets run to the right edge. Each row of a band keeps only its
        # own nets' tracks, so the vias to a row's pins are drawn by that row.
        # In the loop band the nets that stay inside it are packed first,
        # from the side that holds most of their pins.
        y = 0.0
        for band in self.bands:
            spans = {}
            for row in band:
                for _, x, _, net in self.pins(row):
                    low, high = spans.get(net, (x, x))
                    spans[net] = (min(low, x), max(high, x))
            for net, (low, high) in spans.items():
                if net in self.local:
                    spans[net] = (min(low, self.local[net]), max(high, self.local[net]))
            edge = {n for n in spans if n in self.risered and n not in self.local}
            if not any(row.flipped for row in band):
                assigned, count = self.stack_tracks(spans, edge, set(spans), {}, [])
            else:
                order = self.stub_order(band)
                if order is None:
                    raise SystemExit("no stub order for the loop band")
                bottom, under = order
                top = set(spans) - bottom
                over = {net: {n for n in top if net in under[n]} for net in top}
                own = [n for n in sorted(spans, key=lambda n: -len(pin_x[n])) if n not in self.risered]
                assigned, count = self.stack_tracks(spans, edge, bottom, under,
                                                    [n for n in own if n in bottom])
                part, used = self.stack_tracks(spans, edge, top, over, [n for n in own if n in top])
                for net, (number, low, high) in part.items():
                    assigned[net] = (count + used - 1 - number, low, high)
                count += used

            row_y = snap(y + ENDCAP + 0.5)
            lower = [row for row in band if not row.flipped]
            channel_y = snap(row_y + max(self.row_geometry(row)[1] for row in lower) + 0.6)
            top = channel_y + count * TRACK_PITCH
            end = top
            for row in band:
                nets = {net for _, _, _, net in self.pins(row)}
                row.tracks = {net: track for net, track in assigned.items() if net in nets}
                row.y, row.channel_y = row_y, channel_y
                if row.flipped:
                    row.y = snap(top + 0.6 + self.row_geometry(row)[1])
                    end = max(end, row.y + WELL - STRIP_LOW + BAND_GAP - ROW_SPACE)
            y = end + ROW_SPACE
        self.height = y

        # riser columns by vertical span
        spans = {}
        for row in self.rows:
            for net, (number, _, _) in row.tracks.items():
                if net in self.risered:
                    ty = self.track_y(row, number)
                    low, high = spans.get(net, (ty, ty))
                    spans[net] = (min(low, ty), max(high, ty))
        columns, self.riser = [], {}
        for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
            if net in self.local:
                self.riser[net] = (self.local[net], low, high)
                continue
            for number, last in enumerate(columns):
                if last + 1.5 < low:
                    columns[number] = high
                    break
            else:
                number = len(columns)
                columns.append(high)
            self.riser[net] = (self.riser_x0 + number * RISER_PITCH, low, high)
        self.width_total = self.riser_x0 + len(columns) * RISER_PITCH + 1.0

    @staticmethod
    def stack_tracks(spans, edge, nets, before, first):
        """Left-edge packing of nets on tracks numbered from zero.

        An edge net holds its track up to the right edge. A net takes a
        higher number than every net that before lists for it. The nets in
        first, and the nets that they need below them, are packed ahead of
        the rest, so they sit nearest the rows whose pins they serve.
        """
        order, seen = [], set()

        def add(net):
            if net in seen:
                return
            seen.add(net)
            for other in sorted(before.get(net, set()) & nets, key=lambda n: spans[n][0]):
                add(other)
            order.append(net)

        for net in first:
            add(net)
        for net in sorted(nets, key=lambda n: spans[n][0]):
            add(net)
        tracks, assigned = [], {}
        for net in order:
            low, high = spans[net]
            reach = math.inf if net in edge else high + 0.3
            floor = max((assigned[n][0] + 1 for n in before.get(net, ()) if n in assigned), default=0)
            for number in range(floor, len(tracks) + 1):
                if number == len(tracks):
                    tracks.append([])
                if all(reach + 0.6 < a or b + 0.6 < low - 0.3 for a, b in tracks[number]):
                    break
            tracks[number].append((low - 0.3, reach))
            assigned[net] = (number, low - 0.3, high + 0.3)
        return assigned, len(tracks)

    def stub_cost(self, band, own):
        """Stub and track length of the own nets of a split band, in um; None if no order."""
        order = self.stub_order(band)
        if order is None:
            return None
        bottom, under = order
        spans, counts = {}, {}
        for row in band:
            for _, x, _, net in self.pins(row):
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))
                counts.setdefault(net, [0, 0])[row.flipped] += 1
        top = set(spans) - bottom
        over = {net: {n for n in top if net in under[n]} for net in top}
        first = [n for n in sorted(spans, key=lambda n: -sum(counts[n])) if n in own]
        rails = {"VDD", "VSS"}
        low_tracks, low_count = self.stack_tracks(spans, rails, bottom, under,
                                                  [n for n in first if n in bottom])
        high_tracks, high_count = self.stack_tracks(spans, rails, top, over,
                                                    [n for n in first if n in top])
        total = low_count + high_count
        cost = 0.0
        for net in first:
            track = low_tracks[net][0] if net in low_tracks else total - 1 - high_tracks[net][0]
            lower, upper = counts[net]
            cost += TRACK_PITCH * (lower * track + upper * (total - 1 - track))
            cost += spans[net][1] - spans[net][0]
        return cost

    def stub_order(self, band):
        """Nets that fill a split band's tracks from the bottom, and the nets below each net.

        A net with at least as many lower pins as upper ones is packed from
        the bottom, any other from the top. A lower pin and an upper pin of
        two nets that stand closer than a stub's width and spacing need the
        lower pin's track below the upper pin's, or their met1 stubs would
        overlap. None when that cannot be met.
        """
        pins = [(row.flipped, x, net) for row in band for _, x, _, net in self.pins(row)]
        counts = {}
        for flipped, _, net in pins:
            counts.setdefault(net, [0, 0])[flipped] += 1
        bottom = {net for net, (low, high) in counts.items() if low >= high}
        under = {net: set() for net in counts}
        lowers = [(x, net) for flipped, x, net in pins if not flipped]
        for flipped, x, net in pins:
            if flipped:
                under[net].update(other for other_x, other in lowers
                                  if other != net and abs(other_x - x) < STUB + 0.2)
        if any(other not in bottom for net in bottom for other in under[net]):
            return None
        state = {}

        def acyclic(net):
            if state.get(net) == 1:
                return False
            if state.get(net) == 2:
                return True
            state[net] = 1
            if not all(acyclic(other) for other in under[net]):
                return False
            state[net] = 2
            return True

        if not all(acyclic(net) for net in counts):
            return None
        return bottom, under

    def track_y(self, row, number):
        return row.channel_y + number * TRACK_PITCH + TRACK_PITCH / 2

    # drawing --------------------------------------------------------------
    def draw(self):
        top = gdstk.Cell("core")
        self.library.add(top)
        for block, subckt, _ in self.blocks:
            names = [s for _, s, _ in self.blocks]
            cell = gdstk.Cell(subckt if names.count(subckt) == 1 else f"{subckt}_{block}")
            rows = [r for r in self.rows if r.block == block]
            for row in rows:
                self.draw_row(cell, row)
            self.library.add(cell)
            top.add(gdstk.Reference(cell))
        self.draw_risers(top)

        # li between the tap strips of one side of the loop band
        for flipped in (False, True):
            rows = sorted((r for r in self.rows if r.section == "loop" and r.flipped == flipped),
                          key=lambda r: r.elements[0].x)
            for left, right in zip(rows, rows[1:]):
                if left.y != right.y:
                    raise SystemExit("loop rows of one side stand at different heights")
                strip = left.y + (-1 if flipped else 1) * (STRIP_LOW + STRIP_HIGH) / 2
                end = left.elements[-1]
                rect(top, LI, end.x + end.width - 0.2, strip - 0.1, right.elements[0].x + 0.2, strip + 0.1)
        return top

    def draw_row(self, cell, row):
        # A flipped row is drawn mirrored about its own y, so its gates and
        # pins face the channel below it.
        height, top = self.row_geometry(row)
        y0 = row.y
        sign = -1 if row.flipped else 1
        at = lambda y: y0 + sign * y
        for element in row.elements:
            sub, _ = self.element_cell(element, height, row.top_aligned)
            cell.add(gdstk.Reference(sub, (snap(element.x), y0), x_reflection=row.flipped))

        # implants, well and poly-contact cut
        if row.kind != "mim":
            elements = row.elements
            for index, element in enumerate(elements):
                if index:
                    before = elements[index - 1]
                    left = (before.x + before.width + element.x) / 2
                else:
                    left = element.x - IMPLANT
                if index < len(elements) - 1:
                    right = (element.x + element.width + elements[index + 1].x) / 2
                else:
                    right = element.x + element.width + IMPLANT
                layer = NSDM if element.kind in ("nfet", "ntap") else PSDM
                rect(cell, layer, snap(left), at(-IMPLANT), snap(right), at(height + IMPLANT))
            first, last = row.elements[0], row.elements[-1]
            right = last.x + last.width
            rect(cell, TAP, first.x, at(STRIP_LOW), right, at(STRIP_HIGH))
            strip = at((STRIP_LOW + STRIP_HIGH) / 2)
            rect(cell, LI, first.x, strip - 0.1, right, strip + 0.1)
            count = max(2, int((right - first.x) // 5.0) + 1)
            for index in range(count):
                xc = first.x + 0.25 + index * (right - first.x - 0.5) / (count - 1)
                square(cell, LICON, snap(xc), strip, CUT)
            rect(cell, PSDM if row.kind == "nfet" else NSDM, first.x - IMPLANT,
                 at(STRIP_LOW - 0.25), right + IMPLANT, at(-IMPLANT))
            if row.kind == "pfet":
                rect(cell, NWELL, first.x - WELL, at(STRIP_LOW - WELL),
                     right + WELL, at(height + WELL))
            mos = [e for e in row.elements if e.kind in ("nfet", "pfet")]
            bar = height + BAR_GAP
            rect(cell, NPC, mos[0].x, at(bar + 0.015), mos[-1].x + mos[-1].width,
                 at(bar + BAR_HEIGHT - 0.015))

        # gate to drain links, and rail pins dropped to the tap strip on li
        for element in row.elements:
            if element.kind not in ("nfet", "pfet"):
                continue
            _, pins = self.element_cell(element, height, row.top_aligned)
            if self.diode(row, element):
                (xg, yg), = [(x, y) for x, y, terminal in pins if terminal == "G"]
                xd, yd = max((x, y) for x, y, terminal in pins if terminal == "D")
                yc = yg + 0.06 + CUT / 2
                rect(cell, MET1, element.x + xg - STUB / 2, at(yc - 0.145),
                     element.x + xd + STUB / 2, at(yc + 0.145))
                if self.on_strip(row, element, "D"):
                    rect(cell, MET1, element.x + xd - STUB / 2, at(yd),
                         element.x + xd + STUB / 2, at(yc))
            for x, y, terminal in pins:
                if terminal != "G" and self.on_strip(row, element, terminal):
                    rect(cell, LI, element.x + x - 0.1, at(STRIP_LOW + 0.15),
                         element.x + x + 0.1, at(y + 0.06))
                    rect(cell, MET1, element.x + x - STUB / 2, at(y),
                         element.x + x + STUB / 2, at(y + 0.35))

        # met1 over the mcons of taps that take no stub
        for element in row.elements:
            if element.kind in ("ptap", "ntap") and self.on_strip(row, element, "B"):
                _, pins = self.element_cell(element, height, row.top_aligned)
                for x, y, _ in pins:
                    rect(cell, MET1, element.x + x - STUB / 2, at(y),
                         element.x + x + STUB / 2, at(height - 0.02))

        # stubs, vias and tracks
        # An upper stub that lands next to a lower via of its own net is
        # joined to it on met1 instead of taking a second via.
        below = [(x, net) for other in self.rows if other.channel_y == row.channel_y
                 and not other.flipped for _, x, _, net in self.pins(other)]
        for element, x, y, net in self.pins(row):
            number, _, _ = row.tracks[net]
            ty = self.track_y(row, number)
            rect(cell, MET1, x - STUB / 2, at(y), x + STUB / 2, ty + sign * 0.16)
            near = [other_x for other_x, other in below
                    if row.flipped and other == net and abs(other_x - x) < 0.45]
            if near:
                rect(cell, MET1, min([x] + near) - STUB / 2, ty - 0.16,
                     max([x] + near) + STUB / 2, ty + 0.16)
            else:
                square(cell, VIA1, x, ty, 0.15)
        for net, (number, low, high) in row.tracks.items():
            ty = self.track_y(row, number)
            if net in self.risered and net not in self.local:
                high = self.riser[net][0] + 0.3
            rect(cell, MET2, low, ty - TRACK / 2, high, ty + TRACK / 2)

    def draw_risers(self, top):
        for net, (x, low, high) in self.riser.items():
            if high - low < 1.0:
                low, high = (low + high) / 2 - 0.5, (low + high) / 2 + 0.5
            rect(top, MET3, x - RISER / 2, low - 0.25, x + RISER / 2, high + 0.25)
        for row in self.rows:
            for net, (number, _, _) in row.tracks.items():
                if net in self.risered:
                    square(top, VIA2, self.riser[net][0], self.track_y(row, number), 0.2)
        for net in self.core.ports:
            if net not in self.riser:
                raise SystemExit(f"port {net} has no pin in the core")
            x, low, high = self.riser[net]
            top.add(gdstk.Label(net, (snap(x), snap((low + high) / 2)),
                                layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))


# ---------------------------------------------------------------------------
# Picture
# ---------------------------------------------------------------------------
PICTURE = r"""
import sys
import klayout.lay as lay
view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(sys.argv[2], int(sys.argv[3]), int(sys.argv[4]))
"""


def render(gds, png, width=900):
    python = os.environ.get("PYTHON_EXE", sys.executable)
    library = gdstk.read_gds(gds)
    (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
    height = max(200, int(width * (y1 - y0) / (x1 - x0)))
    subprocess.run([python, "-c", PICTURE, gds, png, str(width), str(height)], check=True)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Draw the core cell.")
    parser.add_argument("--schematic", default=os.path.join(CELLS, "core.spice"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "gds", "core.gds"))
    parser.add_argument("--png", help="also render a PNG of the core")
    args = parser.parse_args()

    layout = CoreLayout(args.schematic)
    layout.plan()
    layout.place_rows()
    layout.route()
    layout.draw()
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    layout.library.write_gds(args.out)
    print(f"core: {layout.width_total:.1f} x {layout.height:.1f} um, "
          f"{layout.width_total * layout.height:.0f} um2, {len(layout.rows)} rows")
    if args.png:
        render(args.out, args.png)


if __name__ == "__main__":
    main()
