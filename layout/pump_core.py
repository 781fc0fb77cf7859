"""Drawing of pump_core: three stages, their pump capacitors and transfer pairs, in one cell."""

import pathlib
import sys

import gdstk

NWELL, DNWELL, DIFF, TAP, POLY = (64, 20), (64, 18), (65, 20), (65, 44), (66, 20)
LICON, NPC, NSDM, PSDM, HVI, HVNTM = (66, 44), (95, 20), (93, 44), (94, 20), (75, 20), (125, 20)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

GRID = 0.005
END = 0.29  # diffusion past the outer gates, as the schematic's junction areas assume
CONTACT = 0.17
PITCH = 0.4
COLUMN = 0.29  # metal1 over a contact column
TRACK = 0.4
TRACK_PITCH = 1.2
GLOBAL = ["VSS", "VDD", "n1", "n2", "VOUT"]
# nets of one stage that both paths reach, on the outer tracks of the centre bank within the stage
SHARED = ["bypass_gate", "bypass_well"]
# tracks of path a from the centre outwards, mirrored for path b
# The level-shifter latch is weak, so its nodes take the tracks next to the devices, where their columns
# are shortest, with a track at ref between them.
LOCAL = ["transfer_well", "gate", "well", "own", "hold", "clamp", "pull", "enable", "ep", "shield", "epb"]
# tracks that only path a has, for the devices that a stage holds once
SINGLE = ["hold", "clamp", "pull"]
ONCE = "once"  # marks a device drawn in path a only
ROW_GAP = 2.0


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.flip = 1  # -1 draws path b, mirrored about the centre line
        self.enabled = True

    def rect(self, layer, x0, y0, x1, y1):
        if not self.enabled:
            return None
        y0, y1 = self.flip * y0, self.flip * y1
        box = gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                              layer=layer[0], datatype=layer[1])
        self.cell.add(box)
        return box

    def cuts(self, layer, x, y0, y1, size, pitch):
        """a column of square cuts centred on x between y0 and y1, the first and last at the ends"""
        count = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
        start = (y0 + y1) / 2 - (count - 1) * pitch / 2
        for index in range(count):
            y = start + index * pitch
            self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        return start - size / 2, start + (count - 1) * pitch + size / 2

    def label(self, layer, text, x, y):
        if not self.enabled:
            return
        self.cell.add(gdstk.Label(text, (snap(x), snap(self.flip * y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


class Router:
    """Horizontal metal2 tracks in the bank between the two device rows, and the columns that reach them."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.tracks = {}  # net: (y, x0, x1), in true coordinates

    def add(self, net, y, x0, x1):
        if net in self.tracks:
            old = self.tracks[net]
            self.tracks[net] = (old[0], min(old[1], x0), max(old[2], x1))
        else:
            self.tracks[net] = (y, x0, x1)

    def column(self, net, x, y_from):
        """metal1 from a device's contact column (at y_from, drawing coordinates) to its net's track"""
        drawing = self.drawing
        y_track = self.tracks[net][0] * drawing.flip
        drawing.rect(MET1, x - COLUMN / 2, y_from, x + COLUMN / 2, y_track + TRACK / 2)
        drawing.rect(VIA1, x - 0.075, y_track - 0.075, x + 0.075, y_track + 0.075)
        if drawing.enabled:
            self.touch(net, x)

    def touch(self, net, x):
        y, x0, x1 = self.tracks[net]
        self.tracks[net] = (y, min(x0, x - 0.4), max(x1, x + 0.4))

    def via(self, net, x):
        """a via from a column that crosses the track of net, joining the two"""
        y_track = self.tracks[net][0] * self.drawing.flip
        self.drawing.rect(VIA1, x - 0.075, y_track - 0.075, x + 0.075, y_track + 0.075)
        if self.drawing.enabled:
            self.touch(net, x)

    def drop(self, net, x, y_from, width, layer):
        """a metal3 or metal4 strap from a capacitor plate down to its net's track, with its via stack"""
        drawing = self.drawing
        y_track = self.tracks[net][0] * drawing.flip
        drawing.rect(layer, x - width / 2, y_from, x + width / 2, y_track + 0.35)
        drawing.rect(MET3, x - width / 2, y_track - 0.35, x + width / 2, y_track + 0.35)
        count = max(1, int((width - 0.4) / 0.4) + 1)
        for index in range(count):
            cut_x = x - (count - 1) * 0.2 + index * 0.4
            drawing.rect(VIA2, cut_x - 0.1, y_track - 0.1, cut_x + 0.1, y_track + 0.1)
            if layer == MET4:
                drawing.rect(VIA3, cut_x - 0.1, y_track - 0.1, cut_x + 0.1, y_track + 0.1)
        self.touch(net, x - width / 2)
        self.touch(net, x + width / 2)

    def draw(self):
        for net, (y, x0, x1) in self.tracks.items():
            self.drawing.cell.add(gdstk.rectangle((snap(x0), snap(y - TRACK / 2)), (snap(x1), snap(y + TRACK / 2)),
                                                  layer=MET2[0], datatype=MET2[1]))


# devices

def draw_mos(drawing, router, kind, x0, top, w, l, nf, drain, gate, source, gate_right=False):
    """one g5v0d10v5 transistor, fingers side by side, contact columns rising to the tracks; returns its right edge"""
    finger = w / nf
    bottom = top - finger
    length = 2 * END + nf * l + (nf - 1) * END
    drawing.rect(DIFF, x0, bottom, x0 + length, top)
    implant = PSDM if kind == "pfet" else NSDM
    drawing.rect(implant, x0 - 0.125, bottom - 0.125, x0 + length + 0.125, top + 0.125)
    if kind == "nfet":
        drawing.rect(HVNTM, x0 - 0.185, bottom - 0.185, x0 + length + 0.185, top + 0.185)

    # source and drain columns
    for index in range(nf + 1):
        x = x0 + END / 2 + index * (END + l)
        low, high = drawing.cuts(LICON, x, bottom + 0.06, top - 0.06, CONTACT, PITCH)
        drawing.rect(LI, x - CONTACT / 2, low - 0.08, x + CONTACT / 2, high + 0.08)
        drawing.cuts(MCON, x, bottom + 0.06, top - 0.06, CONTACT, PITCH)
        net = source if index % 2 == 0 else drain
        drawing.rect(MET1, x - COLUMN / 2, low - 0.06, x + COLUMN / 2, high + 0.06)
        router.column(net, x, low - 0.06)

    # gates joined by a bar under the diffusion, contacted beside it
    contact_x = x0 + length + 0.6 if gate_right else x0 - 0.6
    bar_top = bottom - 0.2
    bar_y = bar_top - 0.165
    for index in range(nf):
        x = x0 + END + index * (END + l)
        drawing.rect(POLY, x, bar_top, x + l, top + 0.13)
    first_gate, last_gate = x0 + END, x0 + END + (nf - 1) * (END + l) + l
    drawing.rect(POLY, min(contact_x - 0.165, first_gate), bar_y - 0.165, max(contact_x + 0.165, last_gate), bar_top)
    drawing.rect(LICON, contact_x - 0.085, bar_y - 0.085, contact_x + 0.085, bar_y + 0.085)
    drawing.rect(NPC, contact_x - 0.185, bar_y - 0.185, contact_x + 0.185, bar_y + 0.185)
    drawing.rect(LI, contact_x - 0.085, bar_y - 0.165, contact_x + 0.085, bar_y + 0.165)
    drawing.rect(MCON, contact_x - 0.085, bar_y - 0.085, contact_x + 0.085, bar_y + 0.085)
    drawing.rect(MET1, contact_x - COLUMN / 2, bar_y - 0.145, contact_x + COLUMN / 2, bar_y + 0.145)
    router.column(gate, contact_x, bar_y - 0.145)
    return (bottom - 0.6, x0 + length + (1.0 if gate_right else 0))


def draw_tap(drawing, router, kind, x0, top, height, net):
    """a tap strip 0.6 um wide, its contact column rising to the track"""
    drawing.rect(TAP, x0, top - height, x0 + 0.6, top)
    implant = NSDM if kind == "ntap" else PSDM
    drawing.rect(implant, x0 - 0.125, top - height - 0.125, x0 + 0.725, top + 0.125)
    x = x0 + 0.3
    low, high = drawing.cuts(LICON, x, top - height + 0.12, top - 0.12, CONTACT, PITCH)
    drawing.rect(LI, x - CONTACT / 2, low - 0.08, x + CONTACT / 2, high + 0.08)
    drawing.cuts(MCON, x, top - height + 0.12, top - 0.12, CONTACT, PITCH)
    drawing.rect(MET1, x - COLUMN / 2, low - 0.06, x + COLUMN / 2, high + 0.06)
    router.column(net, x, low - 0.06)
    return (top - height, x0 + 0.6)


def draw_mim(drawing, x0, y0, side):
    """a cap_mim_m3_1 of side um with its corner at (x0, y0); the top plate's contacts fill it"""
    drawing.rect(CAPM, x0, y0, x0 + side, y0 + side)
    drawing.rect(MET3, x0 - 0.5, y0 - 0.5, x0 + side + 0.5, y0 + side + 0.5)
    margin = 0.3
    drawing.rect(MET4, x0 + margin, y0 + margin, x0 + side - margin, y0 + side - margin)
    pitch = 1.0 if side < 20 else 2.0
    count = max(1, int((side - 1.0) / pitch) + 1)
    offset = (side - (count - 1) * pitch) / 2
    for row in range(count):
        for column in range(count):
            x, y = x0 + offset + column * pitch, y0 + offset + row * pitch
            drawing.rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# placement

def path_devices():
    """the wells of one path of a stage, left to right, each with its devices as (kind, w, l, nf, d, g, s)

    The devices on the level-shifter latch stand together where the switched well, the well at in and
    the isolated p-well meet, with the level-shifter capacitors below them. A device marked ONCE is
    drawn in path a only, and path b keeps its place empty.
    """
    wells = [
        ("nwell", "well", [("pfet", 36, 0.5, 4, "own", "gate", "in"),
                           ("pfet", 2, 0.5, 1, "own", "bypass_gate", "in"),
                           ("tap",),
                           ("pfet", 1, 0.5, 1, "well", "gate", "in"),
                           ("pfet", 2, 0.5, 1, "well", "ep", "own"),
                           ("pfet", 4, 0.5, 1, "gate", "ep", "own")]),
        ("nwell", "in", [("pfet", 0.42, 0.5, 1, "ref", "bypass_gate", "ep"),
                         ("pfet", 0.42, 0.5, 1, "epb", "bypass_gate", "in"),
                         ("tap",),
                         ("pfet", 0.42, 1, 1, "ep", "epb", "in"),
                         ("pfet", 1, 0.5, 1, "epb", "ep", "in")]),
        ("deep", "ref", [("nfet", 2, 0.5, 1, "gate", "ep", "ref"),
                         ("nfet", 0.42, 1, 1, "ep", "epb", "ref"),
                         ("nfet", 0.42, 0.5, 1, "epb", "ep", "ref")]),
        ("nwell", "bypass_well", [("pfet", 16, 0.5, 4, "out", "bypass_gate", "in"),
                                  ("pfet", 1, 0.5, 1, "bypass_well", "out", "in", ONCE),
                                  ("pfet", 1, 0.5, 1, "bypass_well", "in", "out", ONCE),
                                  ("tap",),
                                  ("pfet", 2, 0.5, 1, "clamp", "clamp", "out", ONCE),
                                  ("pfet", 2, 0.5, 1, "bypass_gate", "bypass_gate", "clamp", ONCE),
                                  ("pfet", 0.42, 2, 1, "bypass_gate", "keep", "out", ONCE)]),
        ("nwell", "transfer_well", [("pfet", 16, 0.5, 2, "own", "other", "out"),
                                    ("pfet", 1, 0.5, 1, "transfer_well", "own", "out"),
                                    ("pfet", 1, 0.5, 1, "transfer_well", "out", "own")]),
        ("substrate", "VSS", [("nfet", 0.84, 0.5, 1, "bypass_gate", "hv", "pull", ONCE),
                              ("nfet", 0.84, 1, 1, "pull", "hold", "VSS", ONCE)]),
    ]
    return wells


def stage_nets(stage, path):
    """role: net, for one path of stage 1, 2 or 3"""
    other = "b" if path == "a" else "a"
    supply = {1: ("VDD", "n1", "VSS"), 2: ("n1", "n2", "VDD"), 3: ("n2", "VOUT", "n1")}[stage]
    keep, hv = {1: ("hold1", "VDD"), 2: ("VDD", "VDD"), 3: ("n1", "n1")}[stage]
    return {
        "in": supply[0], "out": supply[1], "ref": supply[2], "VSS": "VSS", "keep": keep, "hv": hv,
        "hold": f"hold{stage}", "bypass_gate": f"bypass_gate{stage}", "bypass_well": f"bypass_well{stage}",
        "clamp": f"clamp{stage}", "pull": f"pull{stage}",
        "own": f"{path}{stage}", "other": f"{other}{stage}", "gate": f"g{path}{stage}", "well": f"w{path}{stage}",
        "ep": f"e{path}p{stage}", "epb": f"e{path}pb{stage}", "enable": f"enable_{path}{stage}",
        "mid": f"e{path}_mid{stage}", "transfer_well": f"well{path}{stage}", "plate": f"plate_{path}{stage}",
        "middle": f"middle_{path}{stage}", "shield": f"shield_{path}{stage}",
    }


def draw_row(drawing, router, x_start, top, stage, path):
    """one path's devices in their wells; returns the row's right edge and lowest point"""
    nets = stage_nets(stage, path)
    x, lowest, lefts = x_start, top, {}
    wells = path_devices()
    for position, (well_kind, well_role, devices) in enumerate(wells):
        lefts[well_role] = x
        inner = x + {"nwell": 0.5, "deep": 0.4 + 1.5 + 0.8, "substrate": 0.0}[well_kind]
        cursor, body_low = inner, top
        tap_kind = "ptap" if well_kind in ("deep", "substrate") else "ntap"
        tap_height = max([2.0] + [device[1] / device[3] for device in devices if len(device) > 1])
        if ("tap",) not in devices:
            devices = devices + [("tap",)]
        for device in devices:
            # path b keeps the place of a device drawn once, so the rows stay mirror images
            drawing.enabled = not (path == "b" and device[-1] == ONCE)
            if device == ("tap",):
                # a tap within 15 um of every diffusion of its well
                low, right = draw_tap(drawing, router, tap_kind, cursor, top, tap_height, nets[well_role])
                body_low = min(body_low, low)
                cursor = right + ROW_GAP
                continue
            kind, w, l, nf, drain, gate, source = device[:7]
            low, right = draw_mos(drawing, router, kind, cursor + 0.8, top, w, l, nf, nets[drain], nets[gate],
                                  nets[source], gate_right=path == "b" and gate == "other")
            body_low = min(body_low, low)
            cursor = right + ROW_GAP
        drawing.enabled = True
        cursor -= ROW_GAP
        following = wells[position + 1][0] if position + 1 < len(wells) else None
        gap = 4.6 if following == "deep" else 2.5
        if well_kind == "nwell":
            drawing.rect(NWELL, x, body_low - 0.5, cursor + 0.5, top + 0.5)
            x = cursor + 0.5 + gap
        elif well_kind == "deep":
            hole = (inner - 0.8, body_low - 0.8, cursor + 0.8, top + 0.8)
            deep = (hole[0] - 1.5, hole[1] - 1.5, hole[2] + 1.5, hole[3] + 1.5)
            ring = (deep[0] - 0.4, deep[1] - 0.4, deep[2] + 0.4, deep[3] + 0.4)
            drawing.rect(DNWELL, *deep)
            drawing.rect(NWELL, ring[0], ring[1], hole[0], ring[3])
            drawing.rect(NWELL, hole[2], ring[1], ring[2], ring[3])
            drawing.rect(NWELL, hole[0], ring[1], hole[2], hole[1])
            drawing.rect(NWELL, hole[0], hole[3], hole[2], ring[3])
            draw_tap(drawing, router, "ntap", hole[2] + 0.65, top, tap_height, nets["ref"])
            router.via(nets["shield"], hole[2] + 0.95)
            body_low = ring[1]
            x = ring[2] + 5.5
        else:
            x = cursor + 2.0
        lowest = min(lowest, body_low)
    drawing.enabled = True
    return x, lowest, lefts


def draw_stage(drawing, router, x_start, stage):
    """both paths of one stage, their level-shifter and balance capacitors, and their pump capacitors"""
    right, lowest = x_start, 0
    for path, flip in (("a", 1), ("b", -1)):
        drawing.flip = flip
        right, low, lefts = draw_row(drawing, router, x_start, ROW_TOP, stage, path)
        lowest = min(lowest, low)
    mim_top = lowest - 3.0
    coupling = 14.0
    cap_top = mim_top - coupling - 4.0
    plates = []
    for path, flip in (("a", 1), ("b", -1)):
        drawing.flip = flip
        nets = stage_nets(stage, path)

        # level shifter pair: ea_mid joins the upper plate of the low one to the lower plate of the high one
        # under the latch devices, so that eap stays short
        high_x = lefts["in"] - 2.0
        low_x = high_x + coupling + 5.0
        draw_mim(drawing, high_x, mim_top - coupling, coupling)
        draw_mim(drawing, low_x, mim_top - coupling, coupling)
        drawing.rect(MET3, high_x + coupling, mim_top - coupling - 0.5, high_x + coupling + 3.0, mim_top + 0.5)
        drawing.rect(MET4, high_x + coupling + 1.0, mim_top - coupling + 0.3, low_x + 0.3, mim_top - 0.3)
        for y in (mim_top - coupling + 1.0, mim_top - coupling / 2, mim_top - 1.0):
            for x in (high_x + coupling + 1.6, high_x + coupling + 2.4):
                drawing.rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        router.drop(nets["ep"], high_x + coupling / 2, mim_top - 1.0, 0.4, MET4)
        router.drop(nets["enable"], low_x + coupling / 2, mim_top, 1.2, MET3)

        # balance capacitor, eap over the switched well
        balance_x = low_x + coupling + 5.0
        draw_mim(drawing, balance_x, mim_top - 1.6, 1.6)
        router.drop(nets["well"], balance_x - 0.3, mim_top + 0.1, 0.4, MET3)
        router.drop(nets["ep"], balance_x + 0.8, mim_top - 0.8, 0.4, MET4)

        # follow capacitor, the switched well over its pump node
        follow = 8.0
        follow_x = balance_x + 1.6 + 5.0
        draw_mim(drawing, follow_x, mim_top - follow, follow)
        router.drop(nets["own"], follow_x - 0.3, mim_top + 0.1, 0.4, MET3)
        router.drop(nets["well"], follow_x + follow / 2, mim_top - follow / 2, 0.4, MET4)

        # pump capacitors
        lane = x_start + 8.0
        if stage == 3:
            side = 70.56
            upper_x, lower_x = x_start + 2.0, x_start + 2.0 + side + 5.0
            draw_mim(drawing, upper_x, cap_top - side, side)
            draw_mim(drawing, lower_x, cap_top - side, side)
            drawing.rect(MET3, upper_x + side, cap_top - side - 0.5, upper_x + side + 3.0, cap_top + 0.5)
            drawing.rect(MET4, upper_x + side + 1.0, cap_top - side + 0.3, lower_x + 0.3, cap_top - 0.3)
            y = cap_top - side + 2.0
            while y < cap_top - 1.5:
                for x in (upper_x + side + 1.6, upper_x + side + 2.4):
                    drawing.rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                y += 2.0
            plate_x, bottom = lower_x + side / 2, cap_top - side
        else:
            side = 49.85
            count = 2 if stage == 1 else 1
            for index in range(count):
                draw_mim(drawing, x_start + 2.0 + index * (side + 2.0), cap_top - side, side)
            if count == 2:
                drawing.rect(MET3, x_start + 2.0 + side, cap_top - side - 0.5, x_start + 4.0 + side, cap_top + 0.5)
                drawing.rect(MET4, x_start + 2.0 + side - 0.3, cap_top - side + 0.3, x_start + 4.3 + side, cap_top - 0.3)
            plate_x, bottom = x_start + 2.0 + side / 2, cap_top - side
        router.drop(nets["own"], lane, cap_top - 1.0, 3.0, MET4)
        plates.append((flip, nets["plate"], plate_x, bottom - 0.5))
        right = max(right, x_start + 2.0 + (2 * side + 5.0 if stage == 3 else (side + 2.0) * (2 if stage == 1 else 1)))
    drawing.flip = 1
    return right, lowest, plates


BANK = (len(GLOBAL) + len(SHARED) + 1) / 2 * TRACK_PITCH
ROW_TOP = -(BANK + TRACK_PITCH * (len(LOCAL) - 1) + 2.0)


def main(out):
    library = gdstk.Library("pump_core", unit=1e-6, precision=1e-9)
    cell = library.new_cell("pump_core")
    drawing = Drawing(cell)
    router = Router(drawing)
    for index, net in enumerate(GLOBAL):
        router.add(net, (index - (len(GLOBAL) - 1) / 2) * TRACK_PITCH, 0, 1)
    shared_y = [-(len(GLOBAL) + 1) / 2 * TRACK_PITCH, (len(GLOBAL) + 1) / 2 * TRACK_PITCH]

    x, lowest, plates = 0.0, 0.0, []
    for stage in (1, 2, 3):
        # tracks of one stage start empty and reach as far as their columns
        nets = stage_nets(stage, "a")
        for role, y in zip(SHARED, shared_y):
            router.add(nets[role], y, float("inf"), -float("inf"))
        for path, sign in (("a", -1), ("b", 1)):
            nets = stage_nets(stage, path)
            for index, role in enumerate(LOCAL):
                if role in SINGLE:
                    if path == "a":
                        router.add(nets[role], sign * (BANK + index * TRACK_PITCH), float("inf"), -float("inf"))
                    continue
                router.add(nets[role], sign * (BANK + index * TRACK_PITCH), x + 1, x + 2)
        right, low, stage_plates = draw_stage(drawing, router, x, stage)
        for path in ("a", "b"):
            nets = stage_nets(stage, path)
            spans = [router.tracks[nets[role]] for role in ("ep", "epb", "shield")]
            y = router.tracks[nets["shield"]][0]
            router.tracks[nets["shield"]] = (y, min(span[1] for span in spans), max(span[2] for span in spans))
        lowest, x = min(lowest, low), right + 8.0
        plates += stage_plates

    # plate pins on the outer edges
    edge = min(bottom for _, _, _, bottom in plates) - 3.0
    for flip, net, plate_x, bottom in plates:
        drawing.flip = flip
        drawing.rect(MET3, plate_x - 1.5, edge, plate_x + 1.5, bottom + 1.0)
        drawing.label(MET3, net, plate_x, edge + 0.75)
    drawing.flip = 1

    # thick-oxide marker over both device rows of every stage
    high = -lowest + 1.0
    drawing.rect(HVI, -1.0, -high, x - 7.0, high)

    # tracks across the core, ports labelled at their left ends
    for net in GLOBAL:
        router.add(net, router.tracks[net][0], 0.0, x - 8.0)
    router.draw()
    for net, (y, x0, x1) in router.tracks.items():
        if net in GLOBAL or net[:2] in ("a1", "a2", "a3", "b1", "b2", "b3") or net.startswith(("enable_", "hold")):
            cell.add(gdstk.Label(net, (snap(x0 + 0.3), snap(y)), layer=LABEL[MET2][0], texttype=LABEL[MET2][1]))

    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pump_core.gds"))
