# ota1 layout: kit PCells in rows, wired on straight Metal2 drops, Metal3 tracks and Metal4 spines
# Run from the project root: klayout -zz -r layout/ota1.py [-rd schematic=...] [-rd output=...]
import math
import re

import klayout.db as db

SCHEMATIC = globals().get("schematic", "cells/ota1.sp")
OUTPUT = globals().get("output", "build/ota1.gds")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0), "nwell": (31, 0), "metal3_label": (30, 25),
}


def subcircuit_ports(path):
    for line in open(path):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == "ota1":
            return words[2:]
    raise ValueError(f"{path} holds no subcircuit ota1")


PORTS = subcircuit_ports(SCHEMATIC)

# wiring pitch: 0.29 um lines enclose every 0.19 um via by 0.05 um
WIRE = 0.29
VIA = 0.19
PITCH = 0.6
SPINE_PITCH = 1.2
SLOT_GAP = 0.8
ISOLATED_GAP = 2.6
ROW_GAP = 1.2
MAX_PART_UM = 75.0
QUIET = {"CMC", "CMG", "VBC", "INP", "INN"}
INPUTS = {"INP", "INN"}

# rows from bottom to top; ("XM1", 0) is the first part of a split device, ("dummy", "XM1") a dummy sized like it
ROWS = [
    # tail, common-centroid input pair, folding sinks and cascodes
    "XPT",
    [("dummy", "XM1"), ("XM1", 0), ("XM2", 0), ("dummy", "XM1")],
    [("dummy", "XM1"), ("XM2", 1), ("XM1", 1), ("dummy", "XM1")],
    ["XQ1", ("XNF1", 0), "XNC1", "XNC2", ("XNF2", 0), "XQ2"],
    ["XNK", "XNB", ("XNF2", 1), ("XNF1", 1), "XNKR", "XNCD"],
    ["XNM1", "XNM2", "XNP", "XNCX", "XNBR"],

    # CMFB switches and capacitors, PMOS cascodes and sources with the bias diodes
    ["XSA1N", "XSB1N", "XSC1N", "XSD1N", "XSA1P", "XSB1P", "XSC1P", "XSD1P",
     "XSD2P", "XSC2P", "XSB2P", "XSA2P", "XSD2N", "XSC2N", "XSB2N", "XSA2N"],
    ["XCR1", "XCC1", "XCC2", "XCR2"],
    ["XPC1", "XPC2", "XPS1", "XPS2", "XPB", "XPM", "XPR", "XPN", "XPCD", "XPCX"],

    # slew-rate enhancer, each mirror chain in one row beside its input pair
    ["XTA1", "XEA1", "XDA1", "XNA1", "XPV1", "XPE1", "XEE1", "XPF1", "XDG1", "XHG1", "XEG1", "XOA1",
     "XTB1", "XEB1", "XDB1", "XNB1", "XPU1", "XPD1", "XEC1", "XOB1"],
    ["XCB1", "XSA", "XSAB", "XST1", "XSB", "XPK", "XNT", "XET", "XEP", "XEJ", "XEI", "XCB2", "XSC", "XSCB", "XST2"],
    ["XTA2", "XEA2", "XDA2", "XNA2", "XPV2", "XPE2", "XEE2", "XPF2", "XDG2", "XHG2", "XEG2", "XOA2",
     "XTB2", "XEB2", "XDB2", "XNB2", "XPU2", "XPD2", "XEC2", "XOB2"],
]
SPLIT = {"XM1": 2, "XM2": 2, "XNF1": 2, "XNF2": 2}


def snap(value):
    return round(value / 0.005) * 0.005


def size(text):
    scale = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip())
    if not match:
        raise ValueError(f"size {text!r} is not a number in um")
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


# schematic
def read_schematic(path):
    lines, devices, joined = [], {}, {}
    with open(path) as file:
        for raw in file:
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.startswith("*"):
                lines.append(line.strip())
    inside = False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "ota1"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        kind = words[0][0].upper()
        if kind == "X":
            values = dict(word.split("=", 1) for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes.pop()
            devices[words[0]] = {"name": words[0], "model": model, "nets": nodes, "values": values}
        elif kind == "V":
            # A 0 V source is a probe wire, so both its nodes are one net in the layout.
            if len(words) < 4 or words[-1] not in ("0", "0.0"):
                raise ValueError(f"{words[0]} is a source other than a 0 V probe")
            kept, gone = (words[1], words[2]) if words[1] in PORTS else (words[2], words[1])
            joined[gone] = kept
        elif kind != "C":
            raise ValueError(f"{words[0]} is neither a device, a probe wire nor a wire load")
    if not devices:
        raise ValueError(f"{path} holds no subcircuit ota1")

    def net(name):
        for _ in range(len(joined) + 1):
            name = joined.get(name, name)
        return name

    for device in devices.values():
        device["nets"] = [net(node) for node in device["nets"]]
    return devices


def parts(device, count):
    fingers = int(device["values"].get("ng", "1"))
    count = min(count, fingers)
    width = size(device["values"]["w"])
    shares = [fingers // count + (index < fingers % count) for index in range(count)]
    return [dict(device, part=index, values=dict(device["values"], ng=str(share), w=f"{snap(width * share / fingers):g}u"))
            for index, share in enumerate(shares)]


def dummy_of(device):
    fingers = int(device["values"].get("ng", "1"))
    finger = snap(size(device["values"]["w"]) / fingers)
    supply = "VDD" if device["model"].endswith("pmos") else "VSS"
    return {"name": "dummy_" + device["name"], "model": device["model"], "nets": [supply] * 4,
            "values": {"w": f"{finger:g}u", "l": device["values"]["l"], "ng": "1"}}


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ota1")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.variants = {}
        self.wires = {}
        self.plan = []

    def wire(self, layer, net, x0, y0, x1, y1):
        self.box(layer, x0, y0, x1, y1)
        self.wires[net] = self.wires.get(net, 0.0) + max(abs(x1 - x0), abs(y1 - y0))

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {name}")
            self.variants[key] = cell
        return self.variants[key]

    def shapes_of(self, cell, layer):
        boxes = set()
        found = cell.begin_shapes_rec(self.index[layer])
        while not found.at_end():
            box = found.shape().dbbox().transformed(found.dtrans())
            boxes.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
            found.next()
        return sorted(boxes)


# one transistor with its own tie, gate strap and source and drain bars
class Transistor:
    def __init__(self, drawing, device):
        self.device = device
        self.pmos = device["model"].endswith("pmos")
        values = device["values"]
        self.cell = drawing.pcell("pmos" if self.pmos else "nmos", {
            "model": device["model"], "w": values["w"], "l": values["l"], "ng": values.get("ng", "1")})
        active = max(drawing.shapes_of(self.cell, "activ"), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        self.active = active
        self.strips = [box for box in drawing.shapes_of(self.cell, "metal1") if box[1] <= active[1] + 1e-6]
        self.gates = drawing.shapes_of(self.cell, "poly")
        self.height = active[3] - active[1]
        span = active[2] - active[0]
        self.width = snap(max(span, 4 * PITCH) + 0.6)
        self.own_well = self.pmos and device["nets"][3] != "VDD"
        self.top = 1.86 + self.height + 0.56

    def pins(self, x0):
        """(layer, net, x, height above the slot) of each wire that leaves the slot"""
        drain, gate, source, bulk = self.device["nets"]
        heights = [(bulk, 0.2), (gate, 0.9), (source, 1.43), (drain, self.top - 0.13)]
        return [("metal2", net, snap(x0 + 0.45 + number * PITCH), height) for number, (net, height) in enumerate(heights)]

    def draw(self, drawing, x0, y0):
        ax = x0 + 0.3 - self.active[0]
        ay = y0 + 1.86 - self.active[1]
        drawing.top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(snap(ax), snap(ay))))
        x1 = x0 + self.width
        top = ay + self.active[3]

        # tie
        drawing.box("activ", x0, y0, x1, y0 + 0.4)
        if not self.pmos:
            drawing.box("psd", x0 - 0.03, y0 - 0.03, x1 + 0.03, y0 + 0.43)
        count = int((self.width - 0.3) / 0.36)
        for index in range(count):
            drawing.box("cont", x0 + 0.15 + index * 0.36, y0 + 0.12, x0 + 0.31 + index * 0.36, y0 + 0.28)
        drawing.box("metal1", x0 + 0.1, y0 + 0.06, x1 - 0.1, y0 + 0.34)

        # gate strap
        left = min(box[0] for box in self.gates) + ax
        right = max(box[2] for box in self.gates) + ax
        if right - left < 0.5:
            middle = (left + right) / 2
            left, right = middle - 0.25, middle + 0.25
        for box in self.gates:
            drawing.box("poly", box[0] + ax, y0 + 0.9, box[2] + ax, box[1] + ay + 0.01)
        drawing.box("poly", left, y0 + 0.75, right, y0 + 1.05)
        count = int((right - left - 0.14 + 0.18) / 0.36)
        start = (left + right) / 2 - (count * 0.36 - 0.2) / 2
        for index in range(count):
            drawing.box("cont", start + index * 0.36, y0 + 0.82, start + index * 0.36 + 0.16, y0 + 0.98)
        drawing.box("metal1", min(left, x0 + 0.1), y0 + 0.77, max(right, x0 + 1.6), y0 + 1.03)

        # source and drain bars
        # Even strips run down to the source bar and odd ones up to the drain bar, so neither
        # bar crosses the other's strips and both stay on Metal1.
        drawing.box("metal1", x0 + 0.1, y0 + 1.30, max(ax + self.strips[-1][2], x0 + 2.2), y0 + 1.56)
        drawing.box("metal1", x0 + 0.1, top + 0.30, max(ax + self.strips[-1][2], x0 + 2.8), top + 0.56)
        for number, strip in enumerate(self.strips):
            if number % 2 == 0:
                drawing.box("metal1", strip[0] + ax, y0 + 1.30, strip[2] + ax, strip[1] + ay + 0.01)
            else:
                drawing.box("metal1", strip[0] + ax, strip[3] + ay - 0.01, strip[2] + ax, top + 0.56)

        # wells
        if self.pmos:
            drawing.box("nwell", x0 - 0.31, y0 - 0.31, x1 + 0.31, top + 0.31)

        for _, _, x, height in self.pins(x0):
            drawing.square("via1", x, y0 + height, VIA)


# one cap_cmim with tabs to both plates on its upper side
class Capacitor:
    def __init__(self, drawing, device):
        self.device = device
        values = device["values"]
        self.cell = drawing.pcell("cmim", {"model": "cap_cmim", "w": values["w"], "l": values["l"]})
        self.plate = drawing.shapes_of(self.cell, "metal5")[0]
        self.mim = drawing.shapes_of(self.cell, "topmetal1")[0]
        self.width = snap(self.plate[2] - self.plate[0])
        self.own_well = False
        self.pmos = False
        self.top = snap(self.plate[3] - self.plate[1] + 3.1)

    def pins(self, x0):
        top_net, bottom_net = self.device["nets"]
        return [("metal4", bottom_net, snap(x0 + 1.0), self.top - 2.65), ("metal4", top_net, snap(x0 + self.width - 2.0), self.top - 1.5)]

    def draw(self, drawing, x0, y0):
        ax, ay = x0 - self.plate[0], y0 - self.plate[1]
        drawing.top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(snap(ax), snap(ay))))
        plate_top = y0 + self.plate[3] - self.plate[1]

        # bottom plate
        x = x0 + 1.0
        drawing.box("metal5", x - 0.3, plate_top - 0.1, x + 0.3, plate_top + 0.8)
        drawing.square("via4", x, plate_top + 0.45, VIA)

        # top plate through TopMetal1 and a Metal5 island beyond the bottom plate
        x = x0 + self.width - 2.0
        drawing.box("topmetal1", x - 0.82, ay + self.mim[3] - 1.0, x + 0.82, plate_top + 3.1)
        drawing.box("metal5", x - 0.4, plate_top + 1.3, x + 0.4, plate_top + 2.9)
        drawing.square("topvia1", x, plate_top + 2.4, 0.42)
        drawing.square("via4", x, plate_top + 1.6, VIA)


def well(item):
    return "own" if item.own_well else "vdd" if item.pmos else None


def free_column(wanted, span, taken, clearance=SPINE_PITCH):
    """The x nearest `wanted` on the pitch grid where a vertical Metal4 wire over the channel
    indices `span` meets no other such wire."""
    for step in range(400):
        x = snap(wanted + (step + 1) // 2 * PITCH * (1 if step % 2 else -1))
        if all(abs(x - other) >= max(clearance, apart) - 1e-6 or span[1] < low or high < span[0]
               for other, (low, high), apart in taken):
            return x
    raise RuntimeError("no free column for a spine")


def pack(intervals):
    """Left-edge packing of (net, left, right) into track numbers."""
    ends, tracks = [], {}
    for net, left, right in sorted(intervals, key=lambda item: (item[1], item[0])):
        number = next((number for number, end in enumerate(ends) if end + PITCH + WIRE <= left), len(ends))
        if number == len(ends):
            ends.append(right)
        ends[number] = right
        tracks[net] = number
    return tracks


def build(path):
    drawing = Drawing()
    devices = read_schematic(path)
    placed = set()

    def slot(entry):
        if isinstance(entry, str):
            name, part = entry, None
        elif entry[0] == "dummy":
            name, part = entry[1], "dummy"
        else:
            name, part = entry
        if name not in devices:
            raise RuntimeError(f"{name} of the floorplan is not in {path}")
        if part == "dummy":
            return dummy_of(devices[name])
        placed.add(entry)
        return devices[name] if part is None else parts(devices[name], SPLIT[name])[part]

    rows = []
    for row in ROWS:
        if isinstance(row, str):
            # A long device is split into parts of one row each.
            device = slot(row)
            span = int(device["values"].get("ng", "1")) * (size(device["values"]["l"]) + 0.38)
            for part in parts(device, max(1, math.ceil(span / MAX_PART_UM))):
                rows.append([part])
        else:
            rows.append([slot(entry) for entry in row])
    for name, device in devices.items():
        split = SPLIT.get(name)
        expected = {(name, index) for index in range(min(split, int(device["values"].get("ng", "1"))))} if split else {name}
        if not expected <= placed:
            raise RuntimeError(f"{name} has no place in the floorplan")

    # slots, each row centred on the axis
    floor = []
    for row in rows:
        items = [Capacitor(drawing, device) if device["model"] == "cap_cmim" else Transistor(drawing, device) for device in row]
        gaps = [0] + [SLOT_GAP if well(item) == well(items[index - 1]) != "own" else ISOLATED_GAP
                      for index, item in enumerate(items) if index]
        total = sum(item.width for item in items) + sum(gaps)
        x, places = -total / 2, []
        for item, gap in zip(items, gaps):
            x += gap
            places.append(snap(x))
            x += item.width
        pins = [pin for item, x0 in zip(items, places) for pin in item.pins(x0)]
        floor.append({"items": items, "places": places, "pins": pins, "width": total})

    # spines for nets in more than one channel, near the middle of their pins
    channels_of = {}
    for number, row in enumerate(floor):
        for pin in row["pins"]:
            channels_of.setdefault(pin[1], set()).add(number)
    taken = [(pin[2], (number, number), SPINE_PITCH) for number, row in enumerate(floor) for pin in row["pins"] if pin[0] == "metal4"]
    spines = {}
    for net in sorted(channels_of, key=lambda net: (-len(channels_of[net]), net)):
        if len(channels_of[net]) > 1:
            xs = sorted(pin[2] for row in floor for pin in row["pins"] if pin[1] == net)
            span = (min(channels_of[net]), max(channels_of[net]))
            # The input spines run the height of the cell over and beside supply-following
            # nets (VDD, EN, IBS), and a few fF more on one input than the other set the
            # PSRR. They run side by side, so they cross the same shapes, and keep three
            # pitches to every other spine.
            wanted = xs[len(xs) // 2]
            clearance = SPINE_PITCH
            if net in INPUTS:
                clearance = 3 * SPINE_PITCH
                wanted = next((spines[other] for other in sorted(INPUTS) if other in spines), wanted)
            spines[net] = free_column(wanted, span, taken, clearance)
            taken.append((spines[net], span, clearance))

    # rows and channels from the bottom up
    y = 0.0
    for row in floor:
        top = y
        for item, x0 in zip(row["items"], row["places"]):
            item.draw(drawing, x0, snap(y))
            top = max(top, y + item.top)
        # Neighbouring PMOS on VDD share one well.
        for left, right, x0 in zip(row["items"], row["items"][1:], row["places"][1:]):
            if well(left) == well(right) == "vdd":
                drawing.box("nwell", x0 - SLOT_GAP - 0.31, y - 0.31, x0 + 0.31, y + min(left.top, right.top) - 0.25)
        spans = {}
        for pin in row["pins"]:
            spans.setdefault(pin[1], []).append(pin[2])
        for net, xs in spans.items():
            if net in spines:
                xs.append(spines[net])
            if max(xs) - min(xs) < 0.3:
                # Metal3 needs 0.144 um2 of area.
                xs.append(min(xs) + 0.3)
        # A VSS track runs under the input tracks as a shield. Without it the lower input track
        # took 2 to 3 fF more from the supply-following tracks below than the upper one, which
        # held the extracted PSRR near 50 dB on every sample.
        quiet = sorted(QUIET & spans.keys())
        if INPUTS & spans.keys() and "VSS" in spans:
            spans["VSS"] += [x for net in INPUTS & spans.keys() for x in spans[net]]
            quiet.insert(0, "VSS")
        numbers = pack([(net, min(xs), max(xs)) for net, xs in spans.items() if net not in quiet])
        # The CMFB sense and gate nodes and the inputs get tracks of their own at the top of
        # the channel with an empty track below, because a clock track beside the sense node
        # moved int1's output common mode by 40 mV in every p2.
        for net in quiet:
            numbers[net] = max(numbers.values(), default=-1) + 2
        base = top + ROW_GAP
        row["tracks"] = {net: snap(base + number * PITCH) for net, number in numbers.items()}
        names = " ".join(item.device["name"] + (f".{item.device['part']}" if "part" in item.device else "") for item in row["items"])
        drawing.plan.append(f"{y:7.1f} to {top:7.1f} um, {row['width']:5.1f} um wide: {names}")
        row["spans"] = spans
        row["y"] = y
        y = snap(base + (max(numbers.values()) + 1) * PITCH + ROW_GAP)

    # drops, tracks and spines
    for row in floor:
        for layer, net, x, height in row["pins"]:
            track = row["tracks"][net]
            drawing.wire(layer, net, x - WIRE / 2, row["y"] + height - WIRE / 2, x + WIRE / 2, track + WIRE / 2)
            drawing.square("via2" if layer == "metal2" else "via3", x, track, VIA)
        for net, track in row["tracks"].items():
            xs = row["spans"][net]
            drawing.wire("metal3", net, min(xs) - WIRE / 2, track - WIRE / 2, max(xs) + WIRE / 2, track + WIRE / 2)
            if net in spines:
                drawing.square("via3", spines[net], track, VIA)
    for net, x in spines.items():
        ys = [row["tracks"][net] for row in floor if net in row["tracks"]]
        drawing.wire("metal4", net, x - WIRE / 2, min(ys) - WIRE / 2, x + WIRE / 2, max(ys) + WIRE / 2)

    # port labels
    for port in PORTS:
        row = next((row for row in floor if port in row["tracks"]), None)
        if row is None:
            raise RuntimeError(f"the port {port} has no wire")
        x = min(pin[2] for pin in row["pins"] if pin[1] == port)
        drawing.top.shapes(drawing.index["metal3_label"]).insert(db.DText(port, db.DTrans(db.DVector(x, row["tracks"][port]))))
    return drawing


drawing = build(SCHEMATIC)
drawing.layout.write(OUTPUT)
box = drawing.top.dbbox()
print(f"ota1: {box.width():.1f} um x {box.height():.1f} um, written to {OUTPUT}")

# rows and wire lengths beside the GDS, for the wire-load estimates
with open(re.sub(r"\.gds$", "", OUTPUT) + ".floorplan.txt", "w") as file:
    file.write(f"ota1 from {SCHEMATIC}: {box.width():.1f} um x {box.height():.1f} um\n\nrows, bottom up\n")
    file.write("\n".join(drawing.plan) + "\n\nwire length by net (Metal2 to Metal4, um)\n")
    file.write("\n".join(f"{net:6s} {length:7.1f}" for net, length in sorted(drawing.wires.items())) + "\n")
