import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

import devices  # noqa: E402
import netlist  # noqa: E402
from devices import GATE_REACH, IMPLANT, TIP_IMPLANT, WELL  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = ["efuse_column", "efuse_cell", "efuse_refcell", "sl_driver", "level_shifter", "sense_amp"]

GAP = 1300
TRACK = 320
TRACK_SPACE = 200
ROW_CLEARANCE = 500
PAIR_GAP = 2000
LINK_CLEARANCE = 2000
METAL3_SPACE = 300
METAL4_SPACE = 300
SEGMENT_PITCH = 1600
# length that Magic's extraction counts in a bend of a 1 um p+ poly resistor at that pitch
BEND = 1600
ENDCAP_SPACE = 400
BUNDLE_ZONE = 4800

# wide tracks and risers for the program current and the supplies
TRACK_WIDTH = {"VSS": 1600, "SL": 1600, "VPGM": 1600, "VDD": 600, "VCORE": 600}
RISER_WIDTH = {"VSS": 2000, "SL": 3000, "VPGM": 2000, "VDD": 600, "VCORE": 600}
HEAVY = ("xmp", "xsl.xpu")

# horizontal lines that run through the macro from column to column
THROUGH = ["RWL0", "RWL1", "RWL2", "RWL3", "RWL4", "RWL5", "RWL6", "RWL7", "WWL0", "WWL1", "WWL2", "WWL3", "WWL4",
           "WWL5", "WWL6", "WWL7", "RWLR_PVR", "RWLR_READ", "DIN", "PGM", "FORCE", "PRE", "BL_LOADB", "PVR", "PVRB",
           "SAEN", "VDD", "VCORE", "VPGM", "VSS"]
# per-column ports, brought to the edge of the column on metal 4
TOP_EDGE = ["CA0", "CA1", "CA2", "CA3"]
BOTTOM_EDGE = ["DOUT"]


def cell_row(row):
    dummy = [f"xdummy{row}"] if row < 6 else []
    return [f"xcell{row}.xmp", f"xcell{row}.xlink", f"xcell{row}.xmr", *dummy]


# rows from the bottom: (kind, orientation, entries, widest finger in nm). An "up" row reaches the
# channel above it, a "down" row is mirrored and reaches the channel below it.
FLOORPLAN = [
    # latch presets below the latch, so that q and qb stay clear of the comparator
    ("n", "up", ["tap", "xsa.xp0pvrb", "xsa.xp0saen", "xsa.xp0pre", "tap", "xsa.xp1pre", "xsa.xp1saen", "xsa.xp1pvr",
                 "tap"], 5000),
    ("n", "up", ["tap", "xsa.xqn1", "xsa.xqn2", "xsa.xqbn1", "xsa.xqbn2", "xsa.xo1n", "xsa.xo2n", "tap"], 5000),
    ("p", "down", ["tap", "xsa.xqp1", "xsa.xqp2", "xsa.xqbp1", "xsa.xqbp2", "tap", "gap:1500", "tap", "xsa.xo1p",
                   "xsa.xo2p", "tap"], 5000),
    ("n", "up", ["tap", "xsa.xtail", "xsa.xinp:1/2", "xsa.xinn:1/2", "xsa.xinn:2/2", "xsa.xinp:2/2", "tap"], 5000),
    ("p", "down", ["tap", "xsa.xlatp1", "xsa.xlatp2", "xsa.xrst1", "xsa.xrst2", "xsa.xrst3", "xsa.xrst4", "tap"], 5000),
    ("n", "up", ["tap", "xsa.xlatn1", "xsa.xlatn2", "xsa.xsetn", "xsa.xrstn", "xsa.xnorn1", "xsa.xnorn2",
                 "xsa.xstrn", "tap"], 5000),
    ("p", "down", ["tap", "xsa.xsetp", "xsa.xrstp", "xsa.xnorp", "xsa.xnorp2", "xsa.xstrp", "tap"], 5000),
    ("n", "up", ["tap", "xsa.xprebl", "xsa.xpreref", "tap"], 5000),
    ("p", "down", ["tap", "xsa.xblwp", "xsa.xrfwp", "xsa.xrfsp", "xsa.xblsp", "tap"], 5000),
    ("r", "up", ["xsa.xblwr:1/2", "xsa.xrfwr:1/2", "xsa.xrfwr:2/2", "xsa.xblwr:2/2", "xsa.xblsr:1/2",
                 "xsa.xrfsr:1/2", "xsa.xrfsr:2/2", "xsa.xblsr:2/2"], 0),
    ("r", "down", ["xrefp.xref", "xrefr.xref"], 0),
    ("n", "up", ["tap", "xrefp.xmr", "xrefp.xmp", "xrefp.xsel", "tap"], 7000),
    ("n", "down", ["tap", "xrefr.xmr", "xrefr.xmp", "xrefr.xsel", "tap"], 7000),
    *[("n", "up" if row % 2 == 0 else "down", ["tap", *cell_row(row), "tap"], 7000) for row in range(8)],
    ("n", "up", ["tap", "xsl.xcoln0", "xsl.xcoln1", "xsl.xcoln2", "xsl.xdatn0", "xsl.xdatn1", "xsl.xdatn2",
                 "xsl.xseln0", "xsl.xseln1", "tap"], 5000),
    ("p", "down", ["tap", "xsl.xcolp0", "xsl.xcolp1", "xsl.xcolp2", "xsl.xdatp0", "tap", "xsl.xdatp1", "xsl.xdatp2",
                   "xsl.xselp0", "xsl.xselp1", "xsl.xshift.xinp", "tap"], 5000),
    ("n", "up", ["tap", "xsl.xshift.xinn", "xsl.xshift.xfbn", "xsl.xshift.xpdb", "xsl.xshift.xgate",
                 "xsl.xshift.xpda", "xsl.xshift.xclr", "tap"], 5000),
    ("p", "down", ["tap", "xsl.xshift.xfbp", "xsl.xshift.xpub", "xsl.xshift.xpua", "xsl.xshift.xcut", "tap",
                   "xsl.xshift.xoutp", "xsl.xshift.xbufp", "xsl.xshift.xoutbp", "xsl.xoffp", "tap"], 5000),
    ("n", "up", ["tap", "xsl.xshift.xkeepa", "xsl.xshift.xkeepb", "xsl.xshift.xoutn", "tap", "xsl.xshift.xbufn",
                 "xsl.xshift.xoutbn", "xsl.xgnn", "xsl.xgpn", "tap"], 5000),
    ("p", "down", ["tap", "xsl.xgnp", "tap", "xsl.xgpp", "tap"], 5000),
    ("n", "up", ["tap", "xsl.xoffn", "xsl.xpd", "tap"], 7000),
    ("p", "down", ["tap", "xsl.xgnr", "tap", "xsl.xgnq", "tap"], 5000),
    ("p", "up", ["tap", "xsl.xpu", "tap"], 10000),
]


def grid(value):
    return 5 * round(value / 5)


def schematic():
    circuits = netlist.read([ROOT / "circuits" / f"{name}.spice" for name in SCHEMATICS])
    elements, ports = netlist.flatten(circuits, "efuse_column")
    return {element.path: element for element in elements}, ports


def parse(entry, elements):
    """(element, part, parts) of a floorplan entry; part and parts are 1 for a whole device."""
    name, _, split = entry.partition(":")
    if name not in elements:
        raise SystemExit(f"the floorplan places {name}, which the schematic does not have")
    part, parts = map(int, split.split("/")) if split else (1, 1)
    return elements[name], part, parts


def fingers(element, parts, widest):
    width = element.width / parts
    count = element.fingers if element.fingers > 1 and parts == 1 else max(1, math.ceil(width * 1000 / widest - 1e-9))
    finger = width * 1000 / count
    if abs(finger - grid(finger)) > 0.5:
        raise SystemExit(f"{element.path} cannot be cut into {count} fingers on the 5 nm grid")
    return count, grid(finger)


def segments(element, parts):
    """(count, length in nm) of the vertical segments of one part of a p+ poly resistor: at most 10 um
    each, and at least two, so that the two ends never share a segment and its pin column. Magic
    counts BEND of length in each poly bend, so the segments are that much shorter."""
    length = element.length * 1000 / parts
    count = max(2, math.ceil(length / 10000 - 1e-9))
    each = grid((length - (count - 1) * BEND) / count)
    if abs(each * count + (count - 1) * BEND - length) > 0.005 * length:
        raise SystemExit(f"{element.path} cannot be cut into {count} equal segments")
    return count, each


def entry_width(entry, elements, widest):
    if entry == "tap":
        return 500 + GAP
    if entry.startswith("gap:"):
        return int(entry[4:])
    element, _, parts = parse(entry, elements)
    if element.kind == "link":
        return 2 * LINK_CLEARANCE + round(element.length * 1000) + 2 * devices.HEAD_GENERIC
    if element.kind == "high":
        return segments(element, parts)[0] * SEGMENT_PITCH
    count, _ = fingers(element, parts, widest)
    pitch = element.length * 1000 + devices.CONTACT + 2 * devices.GATE_TO_CONTACT
    return GATE_REACH + 2 * (devices.DIFF_AROUND_CONTACT + devices.CONTACT / 2) + count * pitch + GAP


def entry_height(entry, elements, widest):
    """Height of an entry from its diffusion bottom (or resistor bottom) to its top, in nm."""
    if entry == "tap":
        return 1000
    if entry.startswith("gap:"):
        return 0
    element, _, parts = parse(entry, elements)
    if element.kind == "link":
        return 3000 + round(element.width * 1000)
    if element.kind == "high":
        return segments(element, parts)[1] + 2 * devices.HEAD_HIGH
    _, finger = fingers(element, parts, widest)
    return finger + devices.BAR_GAP + devices.BAR


def reach(y, track):
    """Bottom and top of the metal 3 from a pin at y to its track, (centre, width)."""
    track_y, track_width = track
    vias = devices.spread(track_y - track_width / 2 + 60, track_y + track_width / 2 - 60, 200, 400)
    low, high = min(y, vias[0]) - 165, max(y, vias[-1]) + 165
    if high - low < 800:
        low, high = (low + high) / 2 - 400, (low + high) / 2 + 400
    return low, high


class Item:
    """One placed entry of a row."""

    def __init__(self, entry, element=None, part=1, parts=1):
        self.entry, self.element, self.part, self.parts = entry, element, part, parts
        self.device = None

    def nets(self):
        element = self.element
        if element.kind in ("n", "p"):
            return {key: element.nets[key] for key in "dgs"}
        first = element.nets["a"] if self.part == 1 else f"{element.path}#{self.part - 1}"
        last = element.nets["b"] if self.part == self.parts else f"{element.path}#{self.part}"
        return {"a": first, "b": last}


class Column:
    def __init__(self):
        self.elements, self.ports = schematic()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("efuse_column")
        self.sheet = devices.Sheet(self.layout, self.top)
        self.rows = []
        self.channels = []
        self.metal3 = []
        self.risers = []
        self.forbidden = []

    def items(self, kind, entries):
        found = [Item(entry) if entry == "tap" or entry.startswith("gap:") else Item(entry, *parse(entry, self.elements))
                 for entry in entries]
        for index, item in enumerate(found):
            if item.entry != "tap":
                continue
            if kind != "p":
                item.net = "VSS"
                continue
            after = [other for other in found[index + 1:] if other.element or other.entry.startswith("gap:")]
            before = [other for other in found[:index] if other.element or other.entry.startswith("gap:")][::-1]
            near = after[0] if after and after[0].element else before[0]
            item.net = near.element.nets["b"]
        return found

    def check_coverage(self):
        placed = {}
        for _, _, entries, _ in FLOORPLAN:
            for entry in entries:
                if entry != "tap" and not entry.startswith("gap:"):
                    name, _, split = entry.partition(":")
                    placed.setdefault(name, []).append(split or "1/1")
        missing = sorted(set(self.elements) - set(placed))
        if missing:
            raise SystemExit(f"the floorplan leaves out {', '.join(missing)}")
        for name, splits in placed.items():
            parts = {int(split.split("/")[1]) for split in splits}
            if len(parts) != 1 or sorted(int(split.split("/")[0]) for split in splits) != list(range(1, parts.pop() + 1)):
                raise SystemExit(f"{name} is placed as {', '.join(splits)}")

    # rows, bottom up

    def plan(self):
        self.check_coverage()
        rows = []
        for kind, orientation, entries, widest in FLOORPLAN:
            items = self.items(kind, entries)
            height = max(entry_height(item.entry, self.elements, widest) for item in items)
            width = sum(entry_width(item.entry, self.elements, widest) for item in items)
            rows.append({"kind": kind, "orientation": orientation, "items": items, "widest": widest,
                         "height": height, "width": width})
        self.width = grid(max(row["width"] for row in rows) + GAP + BUNDLE_ZONE)
        for index, row in enumerate(rows):
            if row["orientation"] == "down" and (index == 0 or rows[index - 1]["orientation"] != "up"):
                raise SystemExit(f"row {index} is upside down with no row below to share its channel")
        self.rows = rows

        y = 1000
        for index, row in enumerate(rows):
            if row["orientation"] == "up":
                row["base"] = y + ENDCAP_SPACE
                y = row["base"] + row["height"] + ROW_CLEARANCE
                served = [index] + ([index + 1] if index + 1 < len(rows) and rows[index + 1]["orientation"] == "down" else [])
                channel = {"tracks": {}}
                self.channels.append(channel)
                row["channel"] = channel
                nets = self.channel_nets(served)
                for net in nets:
                    width = TRACK_WIDTH.get(net, 800 if net.endswith("/FN") else TRACK)
                    channel["tracks"][net] = [y + width / 2, width]
                    y += width + TRACK_SPACE
                y += ROW_CLEARANCE - TRACK_SPACE
                if index + 1 < len(rows) and rows[index + 1]["orientation"] == "down":
                    continue
                y += PAIR_GAP
            else:
                row["channel"] = rows[index - 1]["channel"]
                row["base"] = y + ENDCAP_SPACE
                y = row["base"] + row["height"] + ENDCAP_SPACE + PAIR_GAP
        self.height = grid(y + 1000)

    def row_nets(self, row):
        """The net of every pin of a row, before it is drawn."""
        found = []
        for item in row["items"]:
            if item.element:
                found += list(item.nets().values())
            elif item.entry == "tap":
                found.append(item.net)
        return found

    def channel_nets(self, served):
        below = self.row_nets(self.rows[served[0]])
        above = self.row_nets(self.rows[served[1]]) if len(served) > 1 else []
        both = sorted((net for net in dict.fromkeys(below) if net in above),
                      key=lambda net: above.count(net) - below.count(net))
        lower = [net for net in dict.fromkeys(below) if net not in both]
        upper = [net for net in dict.fromkeys(above) if net not in both]
        # the supply that every tap reaches sits nearest the rows, so that risers land freely elsewhere
        return sorted(lower, key=lambda net: net != "VSS") + both + sorted(upper, key=lambda net: net == "VSS")

    # devices

    def draw_rows(self):
        for index, row in enumerate(self.rows):
            self.draw_row(row, self.rows[index - 1] if row["orientation"] == "down" else None)
            self.implants(row)
        self.sheet.mirror = None

    def draw_row(self, row, below):
        """Items from left to right. In an upside-down row each item moves right until none of its
        pins drops onto a pin that rises from the row below."""
        tracks = row["channel"]["tracks"]
        rising = [(net, x, reach(y, tracks[net])) for net, x, y in below["pins"]] if below else []
        mirror = None if row["orientation"] == "up" else 2 * row["base"] + row["height"]
        row["pins"] = []
        x = GAP
        for item in row["items"]:
            if item.entry.startswith("gap:"):
                x += int(item.entry[4:])
                continue
            width = entry_width(item.entry, self.elements, row["widest"])
            start = x
            while rising:
                scratch = db.Layout()
                sheet = devices.Sheet(scratch, scratch.create_cell("scratch"))
                sheet.mirror = mirror
                falling = [(net, px, reach(py, tracks[net])) for net, px, py in self.draw_item(row, item, sheet, start)[1]]
                # pins of one net closer than a vertical's width merge and share a via
                if not any(abs(up_x - down_x) < 665 and up[1] + METAL3_SPACE > down[0]
                           and (up_net != down_net or abs(up_x - down_x) > 300)
                           for up_net, up_x, up in rising for down_net, down_x, down in falling):
                    break
                start += 50
                if start + width > self.width - BUNDLE_ZONE:
                    raise SystemExit(f"no place for {item.entry} keeps its pins apart from the row below")
            self.sheet.mirror = mirror
            item.device, pins = self.draw_item(row, item, self.sheet, start)
            row["pins"] += pins
            x = start + width

    def draw_item(self, row, item, sheet, x):
        """The device of one entry with its left edge at x, and its pins as (net, x, y)."""
        base = row["base"]
        if item.entry == "tap":
            device = devices.tap(sheet, "tap", x, base, 1000)
            return device, [(item.net, px, sheet.y(py)) for px, py in device.pins["t"]]
        element = item.element
        nets = item.nets()
        width = entry_width(item.entry, self.elements, row["widest"])
        if element.kind == "link":
            body = x + LINK_CLEARANCE + devices.HEAD_GENERIC
            device = devices.link(sheet, element.path, body, base + 2500, round(element.width * 1000),
                                  round(element.length * 1000))
            if sheet is self.sheet:
                self.forbidden.append((x + devices.HEAD_GENERIC, x + width - devices.HEAD_GENERIC))
        elif element.kind == "high":
            count, length = segments(element, item.parts)
            device = devices.high_po(sheet, element.path, x + (SEGMENT_PITCH - 1000) / 2, base, 1000, length,
                                     count, SEGMENT_PITCH)
        else:
            count, finger = fingers(element, item.parts, row["widest"])
            everywhere = any(mark in element.path for mark in HEAVY)
            device = devices.mos(sheet, element.path, x + GATE_REACH, base, finger,
                                 round(element.length * 1000), count, everywhere)
            item.body = element.nets["b"]
        return device, [(nets[terminal], px, sheet.y(py)) for terminal, points in device.pins.items() for px, py in points]

    def implants(self, row):
        sheet = self.sheet
        runs, run = [], []
        for item in row["items"]:
            if item.device and item.element and item.element.kind in ("n", "p"):
                run.append(item)
            elif run:
                runs.append(run)
                run = []
        if run:
            runs.append(run)
        for run in runs:
            left = min(item.device.box[0] for item in run) + GATE_REACH
            right = max(item.device.box[2] for item in run)
            top = max(item.device.box[3] for item in run) - devices.BAR_GAP - devices.BAR
            bottom = row["base"]
            implant = "nsdm" if row["kind"] == "n" else "psdm"
            sheet.box(implant, left - IMPLANT, bottom - IMPLANT, right + IMPLANT, top + IMPLANT)
            if row["kind"] == "n":
                sheet.box("hvntm", left - TIP_IMPLANT, bottom - TIP_IMPLANT, right + TIP_IMPLANT, top + TIP_IMPLANT)
        for item in row["items"]:
            if item.entry == "tap":
                x1, y1, x2, y2 = item.device.box
                sheet.box("psdm" if row["kind"] == "n" else "nsdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
        if row["kind"] == "r":
            boxes = [item.device.box for item in row["items"] if item.device]
            x1, y1 = min(box[0] for box in boxes), min(box[1] for box in boxes)
            x2, y2 = max(box[2] for box in boxes), max(box[3] for box in boxes)
            sheet.box("rpm", x1 - 200, y1 - 200, x2 + 200, y2 + 200)
            sheet.box("npc", x1 - 95, y1 - 95, x2 + 95, y2 + 95)
            sheet.box("psdm", x1 - 200, y1 - 200, x2 + 200, y2 + 200)
        if row["kind"] == "p":
            groups = []
            for item in row["items"]:
                net = getattr(item, "body", None) or getattr(item, "net", None)
                if item.device is None or net is None:
                    continue
                if groups and groups[-1][0] == net:
                    groups[-1][1].append(item)
                else:
                    groups.append((net, [item]))
            for net, group in groups:
                left = min(item.device.box[0] + (GATE_REACH if item.element else 0) for item in group)
                right = max(item.device.box[2] for item in group)
                top = max(item.device.box[3] - (devices.BAR_GAP + devices.BAR if item.element else 0) for item in group)
                sheet.box("nwell", left - WELL, row["base"] - WELL, right + WELL, top + WELL)

    # wiring

    def connect_pins(self):
        for row in self.rows:
            channel = row["channel"]
            for net, x, y in row["pins"]:
                track_y, track_width = channel["tracks"][net]
                vias = devices.spread(track_y - track_width / 2 + 60, track_y + track_width / 2 - 60, 200, 400)
                low, high = reach(y, channel["tracks"][net])
                self.sheet.box("met3", x - 165, low, x + 165, high)
                self.metal3.append((net, db.Box(round(x - 165), round(low), round(x + 165), round(high))))
                taken = channel.setdefault("vias", {}).setdefault(net, [])
                if not any(abs(x - other) < 400 for other in taken):
                    taken.append(x)
                    for via_y in vias:
                        self.sheet.square("via2", x, via_y, 200)
                channel.setdefault("reach", {}).setdefault(net, []).extend([x - 165, x + 165])

    def place_risers(self):
        spans = {}
        for number, channel in enumerate(self.channels):
            for net in channel["tracks"]:
                spans.setdefault(net, []).append(number)
        wanted = [net for net, numbers in spans.items() if len(numbers) > 1 or net in TOP_EDGE + BOTTOM_EDGE]
        bundle = ["VSS", "BL", "VSS", "REF", "VSS"]
        self.place_bundle(bundle, spans)
        order = sorted((net for net in wanted if net not in ("BL", "REF")),
                       key=lambda net: (net not in RISER_WIDTH, -len(spans[net])))
        for net in order:
            self.place_riser(net, spans[net])

    def landing_box(self, net, x, number, width):
        track_y, track_width = self.channels[number]["tracks"][net]
        height = max(track_width, 600)
        return db.Box(round(x - width / 2), round(track_y - height / 2), round(x + width / 2), round(track_y + height / 2))

    def fits(self, net, x, numbers, width, low, high):
        for other, other_x, other_width, other_low, other_high in self.risers:
            if other_low < high + METAL4_SPACE and low < other_high + METAL4_SPACE:
                if abs(other_x - x) < (width + other_width) / 2 + METAL4_SPACE:
                    return False
        if x - width / 2 < 500 or x + width / 2 > self.width - 500:
            return False
        for left, right in self.forbidden:
            if x + width / 2 > left and x - width / 2 < right:
                return False
        for number in numbers:
            pad = self.landing_box(net, x, number, width).enlarged(METAL3_SPACE - 1)
            for other, shape in self.metal3:
                if shape.overlaps(pad) and other != net:
                    return False
                if shape.overlaps(pad) and other == net and shape.width() < 1000:
                    return False
        return True

    def span(self, numbers, net):
        reach = [max(self.channels[number]["tracks"][net][1], 600) / 2 + 100 for number in numbers]
        low = min(self.channels[number]["tracks"][net][0] - extra for number, extra in zip(numbers, reach))
        high = max(self.channels[number]["tracks"][net][0] + extra for number, extra in zip(numbers, reach))
        if net in TOP_EDGE:
            high = self.height
        if net in BOTTOM_EDGE:
            low = 0
        return low, high

    def place_riser(self, net, numbers):
        width = max(RISER_WIDTH.get(net, 400), 400)
        low, high = self.span(numbers, net)
        pins = [x for number in numbers for x in self.channels[number].get("reach", {}).get(net, [])]
        target = sum(pins) / len(pins) if pins else self.width / 2
        candidates = sorted(range(500, self.width - 500, 50), key=lambda x: abs(x - target))
        for x in candidates:
            if self.fits(net, x, numbers, width, low, high):
                self.add_riser(net, x, numbers, width, low, high)
                return x
        raise SystemExit(f"no room for a riser of {net}")

    def place_bundle(self, bundle, spans):
        """BL and REF side by side, each between two ground risers, over the same length."""
        numbers = {net: spans[net] for net in ("BL", "REF")}
        low = min(self.span(numbers[net], net)[0] for net in numbers)
        high = max(self.span(numbers[net], net)[1] for net in numbers)
        pitch = 400 + METAL4_SPACE + 100
        for x in range(self.width - BUNDLE_ZONE + 500, self.width - 500, 50):
            places = [x + n * pitch for n in range(len(bundle))]
            shields = [number for number, channel in enumerate(self.channels) if "VSS" in channel["tracks"]
                       and low <= channel["tracks"]["VSS"][0] <= high]
            ok = all(self.fits(net, place, numbers.get(net, shields), 400, low, high)
                     for net, place in zip(bundle, places))
            if ok:
                for net, place in zip(bundle, places):
                    self.add_riser(net, place, numbers.get(net, shields), 400, low, high)
                return
        raise SystemExit("no room for the bitline and reference risers")

    def add_riser(self, net, x, numbers, width, low, high):
        sheet = self.sheet
        sheet.box("met4", x - width / 2, low, x + width / 2, high)
        self.risers.append((net, x, width, low, high))
        for number in numbers:
            box = self.landing_box(net, x, number, width)
            sheet.box("met3", box.left, box.bottom, box.right, box.top)
            track_y, track_width = self.channels[number]["tracks"][net]
            for via_x in devices.spread(box.left + 100, box.right - 100, 200, 400):
                for via_y in devices.spread(max(box.bottom, track_y - track_width / 2) + 60,
                                            min(box.top, track_y + track_width / 2) - 60, 200, 400):
                    sheet.square("via2", via_x, via_y, 200)
                for via_y in devices.spread(box.bottom + 100, box.top - 100, 200, 400):
                    sheet.square("via3", via_x, via_y, 200)
            self.metal3.append((net, box))
            self.channels[number].setdefault("reach", {}).setdefault(net, []).extend([x - width / 2, x + width / 2])

    def draw_tracks(self):
        buses = set()
        for channel in self.channels:
            for net, (track_y, track_width) in channel["tracks"].items():
                reach = channel.get("reach", {}).get(net, [])
                full = net in THROUGH and (net not in buses or net == "VSS")
                if full:
                    buses.add(net)
                    left, right = 0, self.width
                else:
                    left, right = min(reach) - 400, max(reach) + 400
                self.sheet.box("met2", left, track_y - track_width / 2, right, track_y + track_width / 2)
                channel.setdefault("labels", {})[net] = (300 if full else (left + right) / 2, track_y)

    def labels(self):
        done = set()
        for channel in self.channels:
            for net, (x, y) in channel["labels"].items():
                if net in self.ports and net not in done and net not in TOP_EDGE + BOTTOM_EDGE:
                    self.sheet.label("met2", net, x, y)
                    done.add(net)
                cell = net.split("/")[0]
                if net.endswith("/FN") and cell.startswith("xcell"):
                    self.sheet.label("met2", f"FN{cell[5:]}", x, y)
        for net, x, width, low, high in self.risers:
            if net in TOP_EDGE:
                self.sheet.label("met4", net, x, high - 200)
            elif net in BOTTOM_EDGE:
                self.sheet.label("met4", net, x, low + 200)
            elif net in ("SL", "BL", "REF"):
                self.sheet.label("met4", net, x, (low + high) / 2)
        for net in ("SL", "BL", "REF"):
            if not any(riser[0] == net for riser in self.risers):
                raise SystemExit(f"{net} has no riser to carry its label")

    def finish(self):
        self.sheet.box("hvi", 0, 0, self.width, self.height)
        self.sheet.box("boundary", 0, 0, self.width, self.height)


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/efuse_column.gds"
    column = Column()
    column.plan()
    column.draw_rows()
    column.connect_pins()
    column.place_risers()
    column.draw_tracks()
    column.labels()
    column.finish()
    target.parent.mkdir(parents=True, exist_ok=True)
    column.top.write(str(target))
    print(f"{target}: {column.width / 1000:.2f} um by {column.height / 1000:.2f} um")


if __name__ == "__main__":
    main()
