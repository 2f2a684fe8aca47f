# First integrator layout, ota1 and sc1 on SG13G2, drawn with klayout.db from the schematic's sizes

import math
import os
import re
import sys

PCELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [PCELLS, os.path.join(PCELLS, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # registers the kit's PCell library SG13_dev

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "nwell": (31, 0), "mim": (36, 0),
    "m4_label": (50, 25), "m4_pin": (50, 2),
}
UP, DOWN = "up", "down"

# routing in um
TRACK = 0.3
WIDE = 1.0
TRACK_GAP = 0.4
SPINE_GAP = 0.5
DEVICE_GAP = 1.35
STUB = 0.3
VIA = 0.19


# Netlist reading

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"(?<![A-Za-z_])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[fpnumk])?", re.I)


def value(text, params):
    text = text.strip("{}'")
    scaled = NUMBER.sub(lambda m: repr(float(m[1]) * SUFFIX.get((m[2] or "").lower(), 1.0)), text)
    return float(eval(scaled, {}, dict(params)))


def read_subcircuits(path):
    lines = []
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subcircuits, current = {}, None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            defaults = dict(w.split("=", 1) for w in words[2:] if "=" in w)
            current = subcircuits[words[1]] = {"ports": ports, "defaults": defaults, "body": []}
        elif key == ".ends":
            current = None
        elif current is not None:
            current["body"].append(words)
    return subcircuits


class Device:
    def __init__(self, name, model, nets, w=0.0, l=0.0, ng=1):
        self.name, self.model, self.nets, self.w, self.l, self.ng = name, model, nets, w, l, ng


def flatten(subcircuits, top):
    """Kit devices of top by hierarchical name (xtrim.xb0.xsrc), inner nets named the same way."""
    devices, estimates = {}, []

    def walk(name, prefix, netmap, params):
        for words in subcircuits[name]["body"]:
            nets = [w for w in words[1:] if "=" not in w]
            values = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            if words[0][0].lower() == "c":
                estimates.append(prefix + words[0])
                continue
            model = nets.pop()
            mapped = [netmap.get(n, prefix + n) for n in nets]
            local = {k: value(v, params) for k, v in values.items()}
            if model in subcircuits:
                sub = subcircuits[model]
                inner = {k: value(v, params) for k, v in sub["defaults"].items()} | local
                walk(model, prefix + words[0] + ".", dict(zip(sub["ports"], mapped)), inner)
            else:
                devices[prefix + words[0]] = Device(prefix + words[0], model, mapped, local.get("w", 0) * 1e6,
                                                    local.get("l", 0) * 1e6, int(round(local.get("ng", 1))))

    ports = subcircuits[top]["ports"]
    walk(top, "", {p: p for p in ports}, {})
    return devices, estimates, ports


# Drawing primitives

def snap(x):
    return round(x / 0.005) * 0.005


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.pcells = {}
        self.order = []
        self.wide = set()
        self.rows, self.units = [], []

    def width(self, net):
        return WIDE if net in self.wide else TRACK
    def rank(self, net):
        """Tracks and spines follow the cell's order list, which keeps each differential pair's sides apart."""
        return (self.order.index(net) if net in self.order else len(self.order), net)

    def box(self, layer, x0, y0, x1, y1, cell=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        (cell or self.top).shapes(self.layers[layer]).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, size, cell=None):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)

    def vias(self, layer, x, y, net):
        """One via, or four on a wide supply net."""
        if net in self.wide:
            for dx in (-0.205, 0.205):
                for dy in (-0.205, 0.205):
                    self.square(layer, x + dx, y + dy, VIA)
        else:
            self.square(layer, x, y, VIA)

    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"the kit has no PCell {kind}")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y, into=None):
        (into or self.top).insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))

    def shapes_of(self, cell, layer):
        found, it = [], cell.begin_shapes_rec(self.layers[layer])
        while not it.at_end():
            if it.shape().is_box() or it.shape().is_polygon():
                found.append(it.shape().dbbox().transformed(it.dtrans()))
            it.next()
        return found

    def label(self, net, x, y):
        self.top.shapes(self.layers["m4_label"]).insert(db.DText(net, snap(x), snap(y)))
        self.square("m4_pin", x, y, 0.3)

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)
        self.write_placement(os.path.splitext(path)[0] + ".placement.csv")

    def write_placement(self, path):
        """Centre of every device and capacitor unit as placed, for the centroid check."""
        lines = ["kind,name,x_um,y_um"]
        for row in self.rows:
            for name, x0, x1 in row.placed:
                lines.append(f"mos,{name},{row.x + (x0 + x1) / 2:.3f},{row.y:.3f}")
        for name, x, y in self.units:
            lines.append(f"cap,{name},{x:.3f},{y:.3f}")
        with open(path, "w") as stream:
            stream.write("\n".join(lines) + "\n")


class Pin:
    def __init__(self, net, x, y, on_m1, side):
        self.net, self.x, self.y, self.on_m1, self.side = net, x, y, on_m1, side


# Devices

def mos_geometry(canvas, cell):
    activ = canvas.shapes_of(cell, "activ")
    finger = max(b.height() for b in activ)
    width = max(b.width() for b in activ)
    stripes = sorted({round(b.center().x, 3) for b in canvas.shapes_of(cell, "m1") if b.height() >= finger - 1e-6})
    gates = sorted({(round(b.left, 3), round(b.right, 3)) for b in canvas.shapes_of(cell, "poly") if b.height() > finger})
    return finger, width, stripes, gates


def draw_mos(canvas, row, x, device, nets, a_side=DOWN):
    """One kit MOS at x with its active's bottom on the row's base line.

    Even contact stripes join on a Metal2 bar across the middle (nets['a']), odd stripes on a
    Metal1 bar above the device (nets['b']), gates on a poly bar below it with a Metal1 strap.
    Returns the pins, the right end and the top of the drawing."""
    kind = "pmos" if "pmos" in device.model else "nmos"
    cell = canvas.pcell(kind, model=device.model, w=f"{device.w:.3f}u", l=f"{device.l:.3f}u", ng=device.ng)
    canvas.place(cell, x, 0, row)
    finger, width, stripes, gates = mos_geometry(canvas, cell)
    mid = snap(finger / 2)
    a_stripes, b_stripes = stripes[0::2], stripes[1::2]

    # source stripes on Metal2
    xa = x - 0.6
    for s in a_stripes:
        canvas.box("m1", x + s - 0.145, mid - 0.165, x + s + 0.145, mid + 0.165, row)
        canvas.square("via1", x + s, mid, VIA, row)
    canvas.box("m2", xa - 0.15, mid - 0.145, x + a_stripes[-1] + 0.145, mid + 0.145, row)

    # drain stripes on a Metal1 bar above
    bar = finger + 0.43
    for s in b_stripes:
        canvas.box("m1", x + s - 0.08, finger - 0.01, x + s + 0.08, finger + 0.56, row)
    canvas.box("m1", x + b_stripes[0] - 0.17, finger + 0.30, x + b_stripes[-1] + 0.17, finger + 0.56, row)
    xb = x + b_stripes[len(b_stripes) // 2]

    # gates on a poly bar below
    canvas.box("poly", x + gates[0][0] - 0.1, -0.48, x + gates[-1][1] + 0.1, -0.18, row)
    for g0, g1 in gates:
        canvas.square("cont", x + (g0 + g1) / 2, -0.33, 0.16, row)
    xg = x + width + 0.6
    canvas.box("m1", x + (gates[0][0] + gates[0][1]) / 2 - 0.13, -0.46, xg + 0.15, -0.20, row)

    pins = [Pin(nets["a"], xa, mid, False, a_side), Pin(nets["b"], xb, bar, True, UP), Pin(nets["g"], xg, -0.33, True, DOWN)]
    return pins, xg + 0.15, finger + 0.56


def draw_rppd(canvas, row, x, device, nets):
    cell = canvas.pcell("rppd", w=f"{device.w:.3f}u", l=f"{device.l:.3f}u", b=0)
    canvas.place(cell, x, 0, row)
    middle = x + device.w / 2
    pins = [Pin(nets["a"], middle, -0.28, True, DOWN), Pin(nets["b"], middle, device.l + 0.28, True, UP)]
    return pins, x + device.w + 0.2, device.l + 0.43


# Rows and channels

def spine_order(canvas, rows, joined, ports):
    """Nets that leave their channel, because they reach another channel, a port or a capacitor."""
    count = {}
    for row in rows:
        for side in (UP, DOWN):
            for net in row.nets[side]:
                count[net] = count.get(net, 0) + 1
    return sorted({n for n in count if count[n] > 1} | set(ports) | set(joined), key=canvas.rank)


def half(device, parts=2):
    """Equal parts of a device for a common-centroid row."""
    if device.ng % parts:
        raise SystemExit(f"{device.name} has {device.ng} fingers, which don't split into {parts} equal parts")
    return [Device(device.name, device.model, device.nets, device.w / parts, device.l, device.ng // parts) for _ in range(parts)]


def dummy(device, net):
    return Device("dummy", device.model, [net] * 4, 2 * device.w / device.ng, device.l, 2)


class Row:
    """Devices side by side on one base line, a tap strip below them, their own channels above and below."""

    def __init__(self, canvas, name, well, tap_net):
        self.canvas, self.well, self.tap_net = canvas, well, tap_net
        self.cell = canvas.layout.create_cell(name)
        self.pins, self.cursor, self.height = [], 0.75, 0.0
        self.x = self.y = 0.0
        self.placed = []

    def mos(self, device, a, b, g, a_side=DOWN):
        pins, right, top = draw_mos(self.canvas, self.cell, self.cursor, device, {"a": a, "b": b, "g": g}, a_side)
        self.placed.append((device.name, self.cursor, right))
        self.pins += pins
        self.cursor, self.height = right + DEVICE_GAP, max(self.height, top)

    def folded(self, device, a, b):
        """A long resistor as equal segments in series, joined end to end on Metal1.

        Segments stay under 12 um so that the row keeps its height, and their length on the 5 nm grid."""
        start = math.ceil(device.l / 12)
        parts = next(n for n in range(start, start + 40) if abs(device.l / n * 200 - round(device.l / n * 200)) < 1e-6)
        w, l = device.w, device.l / parts
        cell = self.canvas.pcell("rppd", w=f"{w:.3f}u", l=f"{l:.3f}u", b=0)
        pitch = w + 1.0
        for k in range(parts):
            self.canvas.place(cell, self.cursor + k * pitch, 0, self.cell)
        for k in range(parts - 1):
            y0, y1 = (l + 0.13, l + 0.43) if k % 2 == 0 else (-0.43, -0.13)
            self.canvas.box("m1", self.cursor + k * pitch + 0.02, y0, self.cursor + (k + 1) * pitch + w - 0.02, y1, self.cell)
        last = self.cursor + (parts - 1) * pitch + w / 2
        end = Pin(b, last, l + 0.28, True, UP) if parts % 2 else Pin(b, last, -0.28, True, DOWN)
        self.pins += [Pin(a, self.cursor + w / 2, -0.28, True, DOWN), end]
        self.cursor, self.height = last + w / 2 + 0.2 + DEVICE_GAP, max(self.height, l + 0.43)

    def resistor(self, device, a, b):
        pins, right, top = draw_rppd(self.canvas, self.cell, self.cursor, device, {"a": a, "b": b})
        self.pins += pins
        self.cursor, self.height = right + DEVICE_GAP, max(self.height, top)

    def close(self):
        """Tap strip, well, and the channel nets on each side."""
        c = self.canvas
        self.right = self.cursor - DEVICE_GAP
        length = self.right + 2.0
        tap = c.pcell("ntap1" if self.well else "ptap1", w=f"{length:.3f}u", l="1u")
        c.place(tap, -2.0, -2.2, self.cell)
        self.pins.append(Pin(self.tap_net, -1.4, -1.7, True, DOWN))
        if self.well:
            c.box("nwell", -2.5, -2.6, self.right + 1.0, self.height - 0.2, self.cell)
        self.nets = {side: sorted({p.net for p in self.pins if p.side == side}, key=c.rank) for side in (UP, DOWN)}
        self.offsets = {}
        for side in (UP, DOWN):
            edge = 0.0
            for net in self.nets[side]:
                self.offsets[side, net] = snap(edge + c.width(net) / 2)
                edge += c.width(net) + TRACK_GAP
            self.offsets[side] = edge - TRACK_GAP
        self.below = 2.75 + self.offsets[DOWN]
        self.above = self.height + 0.45 + self.offsets[UP]

    def track(self, side, net):
        if side == DOWN:
            return self.y - 2.75 - self.offsets[side, net]
        return self.y + self.height + 0.45 + self.offsets[side, net]


def stack_rows(canvas, rows, y=0.0):
    """Rows bottom to top, each channel its own, with room for wells of other nets between them."""
    for row in rows:
        row.close()
    previous = None
    for row in rows:
        if previous is not None:
            y = previous.y + previous.above + 0.6 + row.below
        row.y = snap(y)
        previous = row
    return previous.y + previous.above + 0.5


def put_rows(canvas, rows, x=0.0, right_end=None):
    """Rows from x, or with their right ends at right_end."""
    canvas.rows += rows
    for row in rows:
        row.x = snap(x if right_end is None else right_end - row.right)
        row.right += row.x
        canvas.top.insert(db.DCellInstArray(row.cell.cell_index(), db.DTrans(row.x, row.y)))


class Router:
    """Metal2 stubs from pins to Metal3 tracks in each row's channels, Metal4 spines joining channels and capacitors."""

    def __init__(self, canvas, rows, spine_nets, x0, local=()):
        self.canvas, self.rows = canvas, rows
        self.spines, edge = {}, x0
        for net in spine_nets:
            if net not in local:
                self.spines[net] = snap(edge + canvas.width(net) / 2)
                edge += canvas.width(net) + SPINE_GAP
        self.end = edge - SPINE_GAP
        self.spines.update(self.local_spines(local))
        self.reach = {net: [] for net in self.spines}

    def local_spines(self, nets):
        """Spines over the rows, each near the middle of its pins, for nodes whose wire sets a pole."""
        c, placed, edge = self.canvas, {}, -math.inf
        centres = {}
        for net in nets:
            xs = [row.x + pin.x for row in self.rows for pin in row.pins if pin.net == net]
            if xs:
                centres[net] = sum(xs) / len(xs)
        for net in sorted(centres, key=centres.get):
            x = max(centres[net], edge + c.width(net) / 2)
            placed[net] = snap(x)
            edge = placed[net] + c.width(net) / 2 + SPINE_GAP
        return placed

    def route(self):
        c = self.canvas
        for row in self.rows:
            spans = {}
            for pin in row.pins:
                ty = row.track(pin.side, pin.net)
                px, py = row.x + pin.x, row.y + pin.y
                if pin.on_m1:
                    c.square("via1", px, py, VIA)
                c.box("m2", px - STUB / 2, min(py, ty) - 0.15, px + STUB / 2, max(py, ty) + 0.15)
                c.square("via2", px, ty, VIA)
                spans.setdefault((pin.side, pin.net), []).append(px)
            for (side, net), xs in spans.items():
                ty, half_width = row.track(side, net), c.width(net) / 2
                if net in self.spines:
                    xs.append(self.spines[net])
                    c.vias("via3", self.spines[net], ty, net)
                    self.reach[net].append(ty)
                c.box("m3", min(xs) - 0.2 - half_width, ty - half_width, max(xs) + 0.2 + half_width, ty + half_width)

    def connect_m5(self, net, x_end, y):
        """A Metal5 wire from the net's spine to x_end at height y, on either side."""
        c, xs = self.canvas, self.spines[net]
        reach = c.width(net) / 2 + 0.15
        c.box("m5", min(x_end, xs - reach), y - 0.4, max(x_end, xs + reach), y + 0.4)
        c.square("via4", xs, y, VIA)
        self.reach[net].append(y)

    def spines_done(self, ports):
        c = self.canvas
        for net, x in self.spines.items():
            if not self.reach[net]:
                # a port that no device uses still gets its piece of metal and label
                top = max(y for ys in self.reach.values() for y in ys)
                self.reach[net] = [top - 1.0, top]
            lo, hi = min(self.reach[net]), max(self.reach[net])
            half_width = c.width(net) / 2
            c.box("m4", x - half_width, lo - 0.2 - half_width, x + half_width, hi + 0.2 + half_width)
            if net in ports:
                c.label(net, x, hi + 0.2)


def draw_mim(canvas, router, x, y, device, top_net, bottom_net):
    """A kit MIM capacitor at (x, y), its plates taken left to their spines on Metal5.

    The top plate leaves on TopMetal1 and drops through TopVia1 beside the bottom plate's Metal5,
    to the left for a large capacitor and above it for one too small to hold two wires."""
    cell = canvas.pcell("cmim", w=f"{device.w:.3f}u", l=f"{device.l:.3f}u")
    canvas.place(cell, x, y)
    side = device.l
    if side > 6:
        y_bottom, y_top = snap(y + 0.25 * side), snap(y + 0.75 * side)
        via_x, via_y, bottom_end = x - 1.21, y_top, x
        canvas.box("tm1", via_x - 0.63, y_top - 0.9, x + 1.6, y_top + 0.9)
        end = y + side + 0.6
    else:
        # plates leave above and below, so that the two wires run well apart
        via_x, via_y = snap(x + device.w / 2), snap(y + side + 1.3)
        y_bottom, y_top, bottom_end = snap(y - 1.3), via_y, via_x + 0.4
        canvas.box("m5", via_x - 0.4, y_bottom, via_x + 0.4, y)
        canvas.box("tm1", via_x - 0.82, y + 0.5, via_x + 0.82, via_y + 0.63)
        end = via_y + 0.63
    router.connect_m5(bottom_net, bottom_end, y_bottom)
    canvas.square("topvia1", via_x, via_y, 0.42)
    canvas.square("m5", via_x, via_y, 0.62)
    router.connect_m5(top_net, via_x, y_top)
    return end


def draw_array(canvas, router, x0, y0, plan, units, nets, labels):
    """Unit MIM capacitors in rows, each row with a channel of Metal3 tracks below it.

    Each unit's bottom plate reaches down on Metal5; its top plate leaves on TopMetal1 over the
    bottom plate's edge and drops through TopVia1 to a Metal5 stub. Stubs meet the tracks
    through stacked Via4 and Via3, and the tracks run right to the spines."""
    unit = units[0]
    if any((u.w, u.l) != (unit.w, unit.l) for u in units):
        raise SystemExit("the array's capacitors are not all one unit size")
    cell = canvas.pcell("cmim", w=f"{unit.w:.3f}u", l=f"{unit.l:.3f}u")
    pitch_x = unit.w + 1.2 + 1.0
    lines = list(reversed(plan))
    used = [sorted({net for key in line for net in nets[key]}, key=canvas.rank) for line in lines]
    # every channel as tall as the fullest one, so that the rows keep one pitch and the array's centroids hold
    channel = 2.8 + 0.8 * (max(len(names) for names in used) - 1) + 0.25
    y = y0
    for line, names in zip(lines, used):
        y = snap(y + channel)
        tracks = {net: snap(y - 2.8 - 0.8 * k) for k, net in enumerate(names)}
        spans = {net: [] for net in names}
        for i, key in enumerate(line):
            x = snap(x0 + i * pitch_x)
            canvas.place(cell, x, y)
            canvas.units.append((labels[key], x + unit.w / 2, y + unit.l / 2))
            top_net, bottom_net = nets[key]
            bottom_x, top_x = snap(x + 0.25 * unit.w), snap(x + 0.75 * unit.w)
            # bottom plate
            canvas.box("m5", bottom_x - 0.25, tracks[bottom_net] - 0.25, bottom_x + 0.25, y - 0.3)
            # top plate
            canvas.box("tm1", top_x - 0.9, y - 2.15, top_x + 0.9, y + 1.0)
            canvas.square("topvia1", top_x, y - 1.5, 0.42)
            canvas.box("m5", top_x - 0.31, tracks[top_net] - 0.25, top_x + 0.31, y - 1.19)
            for net, stub_x in ((bottom_net, bottom_x), (top_net, top_x)):
                ty = tracks[net]
                canvas.square("via4", stub_x, ty, VIA)
                canvas.square("m4", stub_x, ty, 0.4)
                canvas.square("via3", stub_x, ty, VIA)
                spans[net].append(stub_x)
        for net, xs in spans.items():
            ty = tracks[net]
            xs.append(router.spines[net])
            canvas.square("via3", router.spines[net], ty, VIA)
            router.reach[net].append(ty)
            canvas.box("m3", min(xs) - 0.35, ty - 0.15, max(xs) + 0.35, ty + 0.15)
        y = snap(y + unit.l + 0.6 + 0.6)
    return y


def array_width(plan, unit):
    return len(plan[0]) * (unit.w + 1.2 + 1.0)


# ota1

def draw_ota1(path, netlist):
    subcircuits = read_subcircuits(netlist)
    dev, estimates, ports = flatten(subcircuits, "ota1")
    canvas = Canvas("ota1")
    canvas.order = ["outp", "czp", "xp", "vss", "inp", "tail", "inn", "vdd", "xn", "czn", "outn"]
    canvas.wide = {"vdd", "vss", "tail"}

    placed = set()

    def put(row, names):
        for name in names:
            if name in dev and name not in placed:
                d = dev[name]
                if d.model == "rppd":
                    row.resistor(d, d.nets[0], d.nets[1])
                else:
                    row.mos(d, d.nets[2], d.nets[0], d.nets[1])
                placed.add(name)

    def left(model):
        return [name for name, d in dev.items() if d.model == model and name not in placed]

    # input pair, ABBA between dummies, in its own well on the tail
    pair = Row(canvas, "ota1_pair", True, "tail")
    one, two = half(dev["xm1"]), half(dev["xm2"])
    edge = dummy(dev["xm1"], "tail")
    pair.mos(edge, "tail", "tail", "tail")
    for d in [one[0], two[0], two[1], one[1]]:
        pair.mos(d, d.nets[2], d.nets[0], d.nets[1])
    pair.mos(edge, "tail", "tail", "tail")
    placed |= {"xm1", "xm2"}

    # cross-coupled loads, ABCDDCBA between dummies
    loads = Row(canvas, "ota1_loads", False, "vss")
    order = ["xm3ap", "xm3bp", "xm3an", "xm3bn"]
    parts = {name: half(dev[name]) for name in order}
    edge = dummy(dev["xm3ap"], "vss")
    loads.mos(edge, "vss", "vss", "vss")
    for name in order + order[::-1]:
        if parts[name]:
            d = parts[name].pop()
            loads.mos(d, d.nets[2], d.nets[0], d.nets[1])
    loads.mos(edge, "vss", "vss", "vss")
    placed |= set(order)

    # tail
    sources = Row(canvas, "ota1_sources", True, "vdd")
    put(sources, ["xmtail"])

    # trim sources, their steering pairs and inverters
    trim = Row(canvas, "ota1_trim", True, "vdd")
    put(trim, [f"xtrim.xb{bit}.{name}" for bit in range(5) for name in ("xsrc", "xon", "xoff", "xinvp")])

    # class AB pull-downs and bias NMOS, mirrored about the middle
    pulls = Row(canvas, "ota1_pulls", False, "vss")
    put(pulls, ["xm5p", "xm7p", "xmcp", "xmcb", "xmr9", "xmcn", "xm7n", "xm5n"])

    # cascodes, nulling resistors, CMFB and trim NMOS
    cascodes = Row(canvas, "ota1_cascodes", False, "vss")
    put(cascodes, ["xm9p", "xm10p", "xrzp", "xrcm", "xrzn", "xm10n", "xm9n"])
    put(cascodes, ["xs1p", "xs2p", "xs3p", "xs4p", "xs4n", "xs3n", "xs2n", "xs1n"])
    put(cascodes, [f"xtrim.xb{bit}.xinvn" for bit in range(5)] + left("sg13_lv_nmos"))
    put(cascodes, [name for name in left("rppd") if dev[name].l <= 20])
    for name in left("rppd"):
        cascodes.folded(dev[name], dev[name].nets[0], dev[name].nets[1])
        placed.add(name)

    # PMOS mirrors, bias, CMFB and trim switches
    mirrors = Row(canvas, "ota1_mirrors", True, "vdd")
    put(mirrors, ["xm6p", "xm8p", "xmbias", "xmrs", "xmcbp", "xm8n", "xm6n", "xs1pb", "xs3pb", "xs3nb", "xs1nb"])
    put(mirrors, left("sg13_lv_pmos"))

    rows = [row for row in (loads, pulls, cascodes, mirrors, trim, sources, pair) if row.pins]
    stack_rows(canvas, rows)
    put_rows(canvas, rows)

    cap_nets = {n for d in dev.values() if d.model == "cap_cmim" for n in d.nets}
    spine_nets = spine_order(canvas, rows, cap_nets, ports)
    x0 = max(row.right for row in rows) + 3.0
    # The class AB mirror and cascode nodes and the first-stage outputs take their spines over the
    # rows. Through the spines at the right edge they carried 100 to 230 fF each, and the mirror
    # poles cost the first integrator 17 degrees of margin in p1.
    local = [net for net in ("gp", "gn", "mp", "mn", "sp", "sn", "xp", "xn") if net in spine_nets]
    router = Router(canvas, rows, spine_nets, x0, local)
    router.route()

    # capacitor column right of the spines
    x_caps = router.end + 3.0
    y = 0.0
    for name in [name for name, d in dev.items() if d.model == "cap_cmim"]:
        y = draw_mim(canvas, router, x_caps, y, dev[name], dev[name].nets[0], dev[name].nets[1]) + 3.0
    router.spines_done(ports)
    canvas.write(path)
    return canvas, estimates


# sc1

# Unit capacitors, top row first. A is Cin1, B Cdac1 and C Ci1 of side p, lower case the same of
# side n, and D a dummy.
# The core is point-symmetric. Each group's units pair up through the centre, so every group of
# more than one unit has its centroid there, and Cdac1 p and n sit either side of it.
ARRAY = [
    "DDDDDDDDDDDD",
    "DcCcCcCcCcCD",
    "DcCcAaCAcCcD",
    "DCcaCBbCacCD",
    "DcCcACaAcCcD",
    "DCcCcCcCcCcD",
    "DDDDDDDDDDDD",
]


def draw_sc1(path, netlist):
    subcircuits = read_subcircuits(netlist)
    dev, estimates, ports = flatten(subcircuits, "sc1")
    canvas = Canvas("sc1")
    canvas.order = ["y1p", "s1m", "top_p", "dinp", "da1p", "vss", "da1n", "dinn", "top_n", "s1p", "y1n"]
    canvas.wide = {"vdd", "vss"}
    named = []

    def mos(row, name):
        if name in dev:
            d = dev[name]
            row.mos(d, d.nets[2], d.nets[0], d.nets[1])
            named.append(name)

    # gating logic and resonator switches
    logic_n = Row(canvas, "sc1_logic_n", False, "vss")
    for name in ["xnin_n1", "xnin_n2", "xiin_n", "xiin2_n", "xncm_n1", "xncm_n2", "xicm_n", "xicm2_n",
                 "xtg1_pn", "xtg2_pn", "xtg2_nn", "xtg1_nn"]:
        mos(logic_n, name)
    logic_p = Row(canvas, "sc1_logic_p", True, "vdd")
    for name in ["xnin_p1", "xnin_p2", "xiin_p", "xiin2_p", "xncm_p1", "xncm_p2", "xicm_p", "xicm2_p",
                 "xtg1_pp", "xtg2_pp", "xtg2_np", "xtg1_np"]:
        mos(logic_p, name)

    # input and bottom-plate switches, mirrored about the middle
    switches_n = Row(canvas, "sc1_switches_n", False, "vss")
    for name in ["xtin_pn", "xtcm_pn", "xsb1_p", "xsb2_p", "xsb2_n", "xsb1_n", "xtcm_nn", "xtin_nn"]:
        mos(switches_n, name)
    switches_p = Row(canvas, "sc1_switches_p", True, "vdd")
    for name in ["xtin_pp", "xtcm_pp", "xtcm_np", "xtin_np"]:
        mos(switches_p, name)

    # devices the lists above don't name yet
    for name, d in list(dev.items()):
        if "mos" in d.model and name not in named:
            mos(switches_p if "pmos" in d.model else switches_n, name)

    rows = [logic_n, switches_n, switches_p, logic_p]
    top = stack_rows(canvas, rows)

    # capacitor groups by their plates
    groups = {"A": "xcin_p", "B": "xcdac_p", "C": "xci_p", "a": "xcin_n", "b": "xcdac_n", "c": "xci_n"}
    units, nets = [], {"D": ("vss", "vss")}
    for key, stem in groups.items():
        members = [d for name, d in dev.items() if re.fullmatch(rf"{stem}(_\d+)?", name)]
        placed = sum(line.count(key) for line in ARRAY)
        if len(members) != placed:
            raise SystemExit(f"{stem} has {len(members)} units in the schematic and {placed} in the array")
        units += members
        nets[key] = tuple(members[0].nets)
    small = [name for name, d in dev.items() if d.model == "cap_cmim" and d not in units]

    # array above the switches, spines right of both, resonator capacitors right of the spines
    cap_nets = {n for d in dev.values() if d.model == "cap_cmim" for n in d.nets} | {"vss"}
    spine_nets = spine_order(canvas, rows, cap_nets, ports)
    x0 = array_width(ARRAY, units[0]) + 3.0
    put_rows(canvas, rows, right_end=x0 - 3.0)
    router = Router(canvas, rows, spine_nets, x0)
    router.route()
    draw_array(canvas, router, 0.0, top + 1.0, ARRAY, units, nets, dict(groups, D="dummy"))
    y = top + 3.0
    for name in small:
        y = draw_mim(canvas, router, router.end + 3.0, y, dev[name], dev[name].nets[0], dev[name].nets[1]) + 6.0
    router.spines_done(ports)
    canvas.write(path)
    return canvas, estimates


def main():
    cell, path = sys.argv[1], sys.argv[2]
    netlist = sys.argv[3] if len(sys.argv) > 3 else f"cells/{cell}.sp"
    canvas, estimates = {"ota1": draw_ota1, "sc1": draw_sc1}[cell](path, netlist)
    box = canvas.top.dbbox()
    print(f"{cell}: {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2, written to {path}")
    if estimates:
        print(f"{cell}: schematic estimates that extraction replaces: {' '.join(estimates)}")


if __name__ == "__main__":
    main()
