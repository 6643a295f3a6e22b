import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "hvi": (75, 20), "rpm": (86, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "hvntm": (125, 20), "boundary": (235, 4),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# sizes in nm, from the kit's periphery rules for the 5 v devices
CONTACT = 170
CONTACT_SPACE = 170
GATE_TO_CONTACT = 60
DIFF_AROUND_CONTACT = 60
ENDCAP = 130
BAR_GAP = 170
BAR = 330
GATE_REACH = 850
GATE_PIN = 600
MCON_PITCH = 360
COLUMN = 260
STRAP = 320
VIA1 = 150
VIA2 = 200
VIA3 = 200
PAD2 = 370
PAD3 = 330
IMPLANT = 125
TIP_IMPLANT = 185
WELL = 330
# link heads: 35 poly contacts each, about 4 ohm, so that the body and not a head takes the blow
HEAD_GENERIC = 2720
HEAD_WIDTH = 2000
HEAD_HIGH = 2080
SLOT = (190, 2000)


class Sheet:
    """Shapes of one cell, drawn in nm."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}
        self.mirror = None

    def y(self, y):
        """A row drawn upside down is mirrored about the sum of its bottom and top."""
        return y if self.mirror is None else self.mirror - y

    def box(self, layer, x1, y1, x2, y2):
        y1, y2 = self.y(y1), self.y(y2)
        left, right, bottom, top = sorted((x1, x2)) + sorted((y1, y2))
        self.cell.shapes(self.index[layer]).insert(db.Box(round(left), round(bottom), round(right), round(top)))

    def square(self, layer, x, y, size, height=None):
        height = size if height is None else height
        self.box(layer, x - size / 2, y - height / 2, x + size / 2, y + height / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.Text(text, round(x), round(self.y(y))))


def spread(start, stop, size, pitch):
    """Centres of as many cuts of size at pitch as fit between start and stop, centred."""
    count = max(1, int((stop - start - size) // pitch) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + n * pitch for n in range(count)]


def stack(sheet, x, y):
    """Vias from metal 1 up to metal 3 at (x, y), with their landing pads."""
    sheet.square("met1", x, y, 320, 260)
    sheet.square("via1", x, y, VIA1)
    sheet.square("met2", x, y, PAD2)
    sheet.square("via2", x, y, VIA2)
    sheet.square("met3", x, y, PAD3)


class Device:
    """A placed device: its bounding box and its pins, {terminal: [(x, y), ...]} on metal 3."""

    def __init__(self, name, box, pins):
        self.name, self.box, self.pins = name, box, pins


def mos(sheet, name, x0, y0, finger, length, fingers, pins_everywhere=False):
    """A transistor with vertical gates; odd contact columns are drains. Returns its pins."""
    pitch = length + CONTACT + 2 * GATE_TO_CONTACT
    columns = [x0 + DIFF_AROUND_CONTACT + CONTACT / 2 + n * pitch for n in range(fingers + 1)]
    right = columns[-1] + CONTACT / 2 + DIFF_AROUND_CONTACT
    top = y0 + finger
    sheet.box("diff", x0, y0, right, top)

    # gates and their bar
    bar_bottom = top + BAR_GAP
    bar_y = bar_bottom + BAR / 2
    gates = []
    for n in range(fingers):
        left = columns[n] + CONTACT / 2 + GATE_TO_CONTACT
        sheet.box("poly", left, y0 - ENDCAP, left + length, bar_bottom)
        gates.append(left + length / 2)
    sheet.box("poly", x0 - GATE_REACH, bar_bottom, right, bar_bottom + BAR)
    cuts = [x0 - GATE_PIN] + [x for x in gates if x - (x0 - GATE_PIN) > 340]
    kept = []
    for x in cuts:
        if not kept or x - kept[-1] >= 340:
            kept.append(x)
    for x in kept:
        sheet.square("licon", x, bar_y, CONTACT)
    sheet.box("li", kept[0] - 165, bar_y - CONTACT / 2, kept[-1] + 165, bar_y + CONTACT / 2)
    sheet.box("npc", kept[0] - 185, bar_y - 185, kept[-1] + 185, bar_y + 185)
    sheet.square("mcon", x0 - GATE_PIN, bar_y, CONTACT)
    stack(sheet, x0 - GATE_PIN, bar_y)

    # source and drain columns
    cut_rows = spread(y0 + DIFF_AROUND_CONTACT, top - DIFF_AROUND_CONTACT, CONTACT, CONTACT + CONTACT_SPACE)
    metal_rows = spread(cut_rows[0] - 165, cut_rows[-1] + 165, CONTACT, MCON_PITCH)
    for x in columns:
        for y in cut_rows:
            sheet.square("licon", x, y, CONTACT)
        sheet.box("li", x - CONTACT / 2, cut_rows[0] - 165, x + CONTACT / 2, cut_rows[-1] + 165)
        for y in metal_rows:
            sheet.square("mcon", x, y, CONTACT)
        sheet.box("met1", x - COLUMN / 2, min(y0, metal_rows[0] - 145), x + COLUMN / 2, max(top, metal_rows[-1] + 145))

    pins = {"g": [(x0 - GATE_PIN, bar_y)], "s": [], "d": []}
    if fingers == 1:
        for terminal, x in zip("sd", columns):
            sheet.square("met1", x, (y0 + top) / 2, COLUMN, 320)
            stack(sheet, x, (y0 + top) / 2)
            pins[terminal].append((x, (y0 + top) / 2))
    else:
        levels = {"s": y0 + STRAP / 2, "d": top - STRAP / 2}
        for terminal, level in levels.items():
            own = columns[0::2] if terminal == "s" else columns[1::2]
            sheet.box("met2", own[0] - 185, level - STRAP / 2, own[-1] + 185, level + STRAP / 2)
            for x in own:
                sheet.square("via1", x, level, VIA1)
            chosen = own if pins_everywhere else own[:1]
            for x in chosen:
                sheet.square("via2", x, level, VIA2)
                sheet.square("met3", x, level, PAD3)
                pins[terminal].append((x, level))
    return Device(name, (x0 - GATE_REACH, y0 - ENDCAP, right, bar_bottom + BAR), pins)


def tap(sheet, name, x0, y0, height):
    """A substrate or well tap, 0.5 um wide, with one pin on its metal."""
    width = 500
    sheet.box("tap", x0, y0, x0 + width, y0 + height)
    rows = spread(y0 + 120, y0 + height - 120, CONTACT, CONTACT + CONTACT_SPACE)
    for y in rows:
        sheet.square("licon", x0 + width / 2, y, CONTACT)
    sheet.box("li", x0 + width / 2 - 85, rows[0] - 165, x0 + width / 2 + 85, rows[-1] + 165)
    metal_rows = spread(rows[0] - 165, rows[-1] + 165, CONTACT, MCON_PITCH)
    for y in metal_rows:
        sheet.square("mcon", x0 + width / 2, y, CONTACT)
    sheet.box("met1", x0 + width / 2 - 130, min(y0, metal_rows[0] - 145), x0 + width / 2 + 130,
              max(y0 + height, metal_rows[-1] + 145))
    y = y0 + height / 2
    sheet.square("met1", x0 + width / 2, y, COLUMN, 320)
    stack(sheet, x0 + width / 2, y)
    return Device(name, (x0, y0, x0 + width, y0 + height), {"t": [(x0 + width / 2, y)]})


def link(sheet, name, x0, y0, width, length):
    """An n+ poly link along x, its body from x0, between two wide heads that each carry a pin."""
    right = x0 + length
    centre = y0 + width / 2
    sheet.box("poly", x0, y0, right, y0 + width)
    sheet.box("polyres", x0, y0, right, y0 + width)
    pins = {}
    for terminal, inner, outer in (("a", x0, x0 - HEAD_GENERIC), ("b", right, right + HEAD_GENERIC)):
        left, far = sorted((inner, outer))
        sheet.box("poly", left, centre - HEAD_WIDTH / 2, far, centre + HEAD_WIDTH / 2)
        # cuts keep 0.2 um off the body so that the body alone is the resistor
        xs = spread(left + (80 if outer < inner else 200), far - (200 if outer < inner else 80), CONTACT,
                    CONTACT + CONTACT_SPACE)
        ys = spread(centre - HEAD_WIDTH / 2 + 80, centre + HEAD_WIDTH / 2 - 80, CONTACT, CONTACT + CONTACT_SPACE)
        for x in xs:
            for y in ys:
                sheet.square("licon", x, y, CONTACT)
        sheet.box("npc", min(xs) - 185, min(ys) - 185, max(xs) + 185, max(ys) + 185)
        x1, y1, x2, y2 = min(xs) - 165, min(ys) - 85, max(xs) + 165, max(ys) + 85
        sheet.box("li", x1, y1, x2, y2)
        for x in spread(x1, x2, CONTACT, MCON_PITCH):
            for y in spread(y1 + 60, y2 - 60, CONTACT, MCON_PITCH):
                sheet.square("mcon", x, y, CONTACT)
        sheet.box("met1", x1 - 30, y1, x2 + 30, y2)
        sheet.box("met2", x1 - 30, y1, x2 + 30, y2)
        for x in spread(x1 + 55, x2 - 55, VIA1, 320):
            for y in spread(y1 + 85, y2 - 85, VIA1, 320):
                sheet.square("via1", x, y, VIA1)
        for x in spread(x1 + 85, x2 - 85, VIA2, 400):
            for y in spread(y1 + 85, y2 - 85, VIA2, 400):
                sheet.square("via2", x, y, VIA2)
        sheet.box("met3", x1 + 20, y1 + 20, x2 - 20, y2 - 20)
        pins[terminal] = [((x1 + x2) / 2, centre)]
    box = (x0 - HEAD_GENERIC, centre - HEAD_WIDTH / 2, right + HEAD_GENERIC, centre + HEAD_WIDTH / 2)
    return Device(name, box, pins)


def high_po(sheet, name, x0, y0, width, length, count, pitch):
    """A p+ poly resistor of count vertical segments joined by poly bends at alternate ends, so
    that it is one device with a contact head only at each of its two ends."""
    bottom, top = y0 + HEAD_HIGH, y0 + HEAD_HIGH + length
    half = 300
    ends = []
    for n in range(count):
        left = x0 + n * pitch
        top_joint = (n % 2 == 0 and n + 1 < count) or n % 2 == 1
        bottom_joint = (n % 2 == 1 and n + 1 < count) or (n % 2 == 0 and n > 0)
        low = bottom - width if bottom_joint else y0
        high = top + width if top_joint else top + HEAD_HIGH
        sheet.box("poly", left, low, left + width, high)
        sheet.box("polyres", left, bottom - width if bottom_joint else bottom, left + width, top + width if top_joint else top)
        if n + 1 < count:
            edge = top if n % 2 == 0 else bottom - width
            for layer in ("poly", "polyres"):
                sheet.box(layer, left, edge, left + pitch + width, edge + width)
        centre = left + width / 2
        for free, start in ((not bottom_joint, bottom - SLOT[1]), (not top_joint, top)):
            if not free:
                continue
            y = start + SLOT[1] / 2
            sheet.box("licon", centre - SLOT[0] / 2, start, centre + SLOT[0] / 2, start + SLOT[1])
            sheet.box("li", centre - half, y - SLOT[1] / 2 - 80, centre + half, y + SLOT[1] / 2 + 80)
            for my in spread(y - SLOT[1] / 2 + 60, y + SLOT[1] / 2 - 60, CONTACT, MCON_PITCH):
                sheet.square("mcon", centre, my, CONTACT)
            sheet.box("met1", centre - half, y - SLOT[1] / 2 - 30, centre + half, y + SLOT[1] / 2 + 30)
            stack(sheet, centre, y)
            ends.append((centre, y))
    if len(ends) != 2:
        raise SystemExit(f"{name}: a resistor of {count} segments has {len(ends)} ends")
    right = x0 + (count - 1) * pitch + width
    return Device(name, (x0, y0, right, top + HEAD_HIGH), {"a": [ends[0]], "b": [ends[1]]})
