# ---------------------------------------------------------------------------
# colrd_layout.py : draws colrd from the kit's PCells
# ---------------------------------------------------------------------------
# klayout -zz -r spice/colrd_layout.py [-rd out=GDS] [-rd png=PNG]
import math
import os
import re
import struct
import sys
import zlib
from pathlib import Path

try:
    import pya
except ImportError:
    sys.exit("colrd_layout: run this script in klayout -zz -r, which holds the kit's PCells")

HERE = Path(os.path.abspath(globals().get("__file__", "spice/colrd_layout.py"))).parent
ROOT = HERE.parent
OUT = Path(globals().get("out") or ROOT / "build" / "gds" / "colrd.gds")
PNG = globals().get("png")

# ---------------------------------------------------------------------------
# Rules (nm)
# ---------------------------------------------------------------------------
DBU              = 0.001
PITCH            = 420      # Metal2..Metal5 track pitch
WIRE             = 200      # Metal2..Metal5 width
M1_WIRE          = 160
CUT              = 190      # Via1..Via4
CONTACT          = 160
CAP              = 145      # wire end past a via centre
GATE_CONTACT     = 300      # contact centre past the gate-side active edge
FIRST_GATE_TRACK = 700
FIRST_SD_TRACK   = 400
OVER_TRACK       = 250      # first track over a device, from its source-drain side edge

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = ["via1", "via2", "via3", "via4"]
TEXT = {metal: (LAYERS[metal][0], 25) for metal in METALS}


def fail(message):
    print(f"colrd_layout: {message}", file=sys.stderr)
    sys.exit(1)


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------
PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def nanometres(value):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", value.strip())
    if not match:
        fail(f"cannot read the size {value!r}")
    number = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    return round(number * 1e9)


class Instance:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params

    @property
    def pcell(self):
        if self.model not in PCELLS:
            fail(f"{self.name}: no PCell is known for the model {self.model}")
        return PCELLS[self.model]

    def pin(self, which):
        return self.nodes["dgsb".index(which)]

    @property
    def w(self):
        return nanometres(self.params["w"])

    @property
    def l(self):
        return nanometres(self.params["l"])

    @property
    def ng(self):
        return int(self.params.get("ng", "1"))


class Instances(dict):
    """Instances by name. A name that the file lacks stops the script."""

    def __init__(self, source, items=()):
        super().__init__(items)
        self.source = source

    def __missing__(self, name):
        fail(f"the placement places {name}, which {self.source} lacks")


def read_subcircuits(path):
    if not path.exists():
        fail(f"{path} is missing")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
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
            current = {"ports": words[2:], "instances": Instances(f"spice/{path.name}")}
            subcircuits[words[1]] = current
        elif key == ".ends":
            current = None
        elif key.startswith("x") and current is not None:
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            current["instances"][words[0]] = Instance(words[0], nodes[:-1], nodes[-1], params)
    return subcircuits


SA = read_subcircuits(HERE / "sa.spice").get("sa") or fail("spice/sa.spice holds no subcircuit sa")
COLUMN = read_subcircuits(HERE / "colrd.spice").get("colrd") or fail("spice/colrd.spice holds no subcircuit colrd")

# ---------------------------------------------------------------------------
# Mirror about the centre line
# ---------------------------------------------------------------------------
PAIRS = [("Xpa1", "Xpa2"), ("Xpb1", "Xpb2"), ("Xm1", "Xm2"), ("Xneut1", "Xneut2"),
         ("Xsw1", "Xsw2"), ("Xr1", "Xr2"), ("Xrst1", "Xrst2"), ("Xc1", "Xc2"), ("Xhp", "Xhn"),
         ("Xfix", "Xdum"), ("Xhalf", "Xhalfd"), ("Xlp1", "Xlp2"), ("Xln1", "Xln2"),
         ("Xmr1", "Xmr2"), ("Xtmbn", "Xtmdn"), ("Xtmbp", "Xtmdp"), ("Xop1n", "Xon1n"), ("Xop1p", "Xon1p"),
         ("Xop2n", "Xon2n"), ("Xop2p", "Xon2p")]
SELF = {"Xtail1", "Xtail2", "Xsaebn", "Xsaebp", "Xpa3", "Xpb3"}
MIRROR = {a: b for a, b in PAIRS} | {b: a for a, b in PAIRS} | {name: name for name in SELF}
UNIT = re.compile(r"X([pn])([ab]\d+_\d+|x)")


def mirrored(name):
    if name is None or name.startswith("dummy"):
        return name
    if name in MIRROR:
        return MIRROR[name]
    match = UNIT.fullmatch(name)
    if match:
        return f"X{'n' if match.group(1) == 'p' else 'p'}{match.group(2)}"
    match = re.fullmatch(r"X([bd])(\d)([np])", name)
    if match:
        return f"X{'d' if match.group(1) == 'b' else 'b'}{match.group(2)}{match.group(3)}"
    fail(f"no mirror partner is known for {name}")


# ---------------------------------------------------------------------------
# Layout and PCells
# ---------------------------------------------------------------------------
if "SG13_dev" not in pya.Library.library_names():
    fail("the kit's PCell library SG13_dev is not loaded; set KLAYOUT_PATH to "
         "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
LIBRARY = pya.Library.library_by_name("SG13_dev")
for needed in list(PCELLS.values()) + ["ptap1", "ntap1"]:
    if LIBRARY.layout().pcell_declaration(needed) is None:
        fail(f"the kit's library SG13_dev has no PCell {needed}")

LAYOUT = pya.Layout()
LAYOUT.dbu = DBU
LAYOUT.technology_name = "sg13g2"
LAYER = {name: LAYOUT.layer(*numbers) for name, numbers in LAYERS.items()}
VARIANTS = {}


def um(nm):
    return f"{nm / 1000:.3f}u"


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in VARIANTS:
        cell = LAYOUT.create_cell(name, "SG13_dev", params)
        if cell is None or cell.bbox().empty():
            fail(f"the kit's PCell {name} with {params} could not be made")
        VARIANTS[key] = cell
    return VARIANTS[key]


def shapes_of(cell, layer):
    return sorted({(box.left, box.bottom, box.right, box.top) for box in
                   (shape.box for shape in cell.each_shape(LAYER[layer]) if shape.is_box())})


# ---------------------------------------------------------------------------
# Drawing sheet
# ---------------------------------------------------------------------------
class Sheet:
    """One cell and the nets of the wires drawn in it."""

    def __init__(self, name):
        self.cell = LAYOUT.create_cell(name)
        self.wires = []

    def box(self, layer, x1, y1, x2, y2, net=None):
        box = pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(LAYER[layer]).insert(box)
        if net is not None and layer in METALS:
            self.wires.append((layer, box, net))

    def hwire(self, metal, y, x1, x2, net, width=WIRE):
        self.box(metal, min(x1, x2), y - width // 2, max(x1, x2), y + width // 2, net)

    def vwire(self, metal, x, y1, y2, net, width=WIRE):
        self.box(metal, x - width // 2, min(y1, y2), x + width // 2, max(y1, y2), net)

    def via(self, lower, x, y, net, upright=False, flat=False):
        """A cut from metal `lower` (1..4) to the one above, with landing pads along each layer's direction.
        With flat, the Metal1 pad lies along the track too."""
        half = CUT // 2
        self.box(VIAS[lower - 1], x - half, y - half, x + half, y + half)
        for metal in (lower, lower + 1):
            side = 10 if metal == 1 else 5
            if (metal % 2 or upright) and not (flat and metal == 1):   # vertical layers: Metal1, Metal3, Metal5
                self.box(METALS[metal - 1], x - half - side, y - half - 50, x + half + side, y + half + 50, net)
            else:
                self.box(METALS[metal - 1], x - half - 50, y - half - side, x + half + 50, y + half + side, net)

    def stack(self, lower, upper, x, y, net):
        for metal in range(lower, upper):
            self.via(metal, x, y, net)
        for metal in range(lower + 1, upper):
            self.box(METALS[metal - 1], x - 200, y - 200, x + 200, y + 200, net)

    def close_notches(self, layer="metal1", space=180):
        """Fills each gap narrower than the layer's spacing between two shapes of one net that face
        each other, such as two via pads on one wire, which the DRC deck reads as a notch."""
        by_net = {}
        for metal, box, net in self.wires:
            if metal == layer:
                by_net.setdefault(net, []).append(box)
        for net, boxes in by_net.items():
            boxes = sorted(set((b.left, b.bottom, b.right, b.top) for b in boxes))
            for i, a in enumerate(boxes):
                for b in boxes[i + 1:]:
                    if b[0] - a[2] >= space:
                        break
                    low, high = max(a[1], b[1]), min(a[3], b[3])
                    gap = b[0] - a[2]
                    if 0 < gap < space and high > low:
                        self.box(layer, a[2], low, b[0], high, net)

    def place(self, cell, x, y, rotation=0):
        self.cell.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rotation, False, x, y)))

    def label(self, metal, x, y, text):
        self.cell.shapes(LAYOUT.layer(*TEXT[metal])).insert(pya.Text(text, x, y))


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
class Finger:
    def __init__(self, name, flip=False, net=None):
        self.name, self.flip, self.net = name, flip, net   # net: a dummy's rail

    def nets(self, instances):
        if self.name.startswith("dummy"):
            return self.net, self.net, self.net
        instance = instances[self.name]
        source, drain = instance.pin("s"), instance.pin("d")
        left, right = (drain, source) if self.flip else (source, drain)
        return left, instance.pin("g"), right

    def mirror(self):
        return Finger(mirrored(self.name), not self.flip, self.net)


class Device:
    """One PCell of one or more fingers, each finger keyed by a schematic instance."""

    def __init__(self, fingers, width, length, kind):
        self.fingers = fingers
        self.cell = pcell(kind, w=um(width * len(fingers)), l=um(length),
                          ng=str(len(fingers)))
        active = self.cell.bbox_per_layer(LAYER["activ"])
        self.size = (active.width(), active.height())
        self.x = self.y = 0

    def put(self, sheet, x, y, instances):
        self.x, self.y = x, y
        sheet.place(self.cell, x, y)
        strips = [box for box in shapes_of(self.cell, "metal1") if box[1] >= -1 and box[3] <= self.size[1] + 1]
        xs = sorted({(box[0] + box[2]) // 2 for box in strips})
        gates = sorted({(box[0], box[2]) for box in shapes_of(self.cell, "poly")})
        if len(xs) != len(self.fingers) + 1 or len(gates) != len(self.fingers):
            fail(f"unexpected PCell geometry for {[finger.name for finger in self.fingers]}")
        nets = [finger.nets(instances) for finger in self.fingers]
        self.strips = []
        for index, x_strip in enumerate(xs):
            options = {nets[index - 1][2]} if index else set()
            options |= {nets[index][0]} if index < len(nets) else set()
            if len(options) != 1:
                fail(f"fingers {[finger.name for finger in self.fingers]} disagree on a shared diffusion: {options}")
            low = min(box[1] for box in strips if (box[0] + box[2]) // 2 == x_strip)
            high = max(box[3] for box in strips if (box[0] + box[2]) // 2 == x_strip)
            self.strips.append((x + x_strip, y + low, y + high, options.pop()))
        self.gates = [(x + left, x + right, nets[index][1]) for index, (left, right) in enumerate(gates)]

    @property
    def left(self):
        return self.x

    @property
    def right(self):
        return self.x + self.size[0]

    @property
    def bottom(self):
        return self.y

    @property
    def top(self):
        return self.y + self.size[1]


# ---------------------------------------------------------------------------
# Rows of devices with their tracks
# ---------------------------------------------------------------------------
MIN_LENGTH = 720              # a 0.2 um wire of 0.144 um2
MIN_STRIP = 600               # a Metal1 strip of 0.09 um2
DRIVER_FINGER = 1200


def lengthened(a, b):
    short = MIN_LENGTH - (b - a)
    return (a - (short + 1) // 2 // 5 * 5 - 5, b + (short + 1) // 2 // 5 * 5 + 5) if short > 0 else (a, b)


class Track:
    """One Metal2 track. Its spec lists the nets it may carry; a net marked * runs through the
    centre as one segment, any other net gets one segment on each side that it reaches."""

    def __init__(self, y, spec):
        self.y = y
        words = spec.split()
        self.nets = {word.rstrip("*") for word in words}
        self.through = {word.rstrip("*") for word in words if word.endswith("*")}
        self.points = {}

    def add(self, net, x):
        side = 0 if net in self.through or x == 0 else (1 if x > 0 else -1)
        self.points.setdefault((net, side), []).append(x)

    def near(self, net, x):
        return any(abs(x - other) < 300 for (name, _), xs in self.points.items() if name == net for other in xs)

    def segments(self):
        return {key: (min(xs) - CAP, max(xs) + CAP) for key, xs in self.points.items()}


class Row:
    """Devices in one row, gates contacted on one side and sources and drains taken to tracks.

    gate_specs and sd_specs give, from the devices outward, the nets of each track. With over,
    the source-drain tracks run across the devices themselves.
    """

    def __init__(self, name, blocks, gate_up, gate_specs, sd_specs, over=False, shared=None, space=420,
                 shared_gate=None, internal=()):
        self.name, self.blocks, self.gate_up = name, blocks, gate_up
        self.gate_specs, self.sd_specs, self.over, self.shared, self.space = gate_specs, sd_specs, over, shared, space
        self.shared_gate = shared_gate
        self.internal = set(internal)   # series nodes left on their own strip
        self.rail = None                # a tie or track that takes the supply strips
        self.flat = False               # flat via pads, for tracks one pitch from another row's
        self.devices = []

    def names(self):
        for fingers, _, _, centre in self.blocks:
            for finger in fingers:
                yield finger.name
                if centre != "single":
                    yield mirrored(finger.name)

    def build(self, counts, instances, mirror=True):
        """Makes the devices and sets their x, from the centre outward, the left half mirrored.

        Without mirror, the blocks run from left to right about the centre."""
        if not mirror:
            for fingers, like, gap, _ in self.blocks:
                width, length, kind = device_size(fingers, like, counts, instances)
                device = Device(fingers, width, length, kind)
                device.x = (self.devices[-1].right + gap) if self.devices else 0
                self.devices.append(device)
            shift = -(self.devices[-1].right // 2)
            for device in self.devices:
                device.x += shift
            return
        x_right = 0
        for index, block in enumerate(self.blocks):
            fingers, like, gap, centre = block
            full = mirror_fingers(fingers) + fingers if centre is True else fingers
            width, length, kind = device_size(full, like, counts, instances)
            device = Device(full, width, length, kind)
            if centre:
                device.x = -device.size[0] // 2
                x_right = device.right
                self.devices.append(device)
                continue
            start = x_right + gap if (index or self.blocks[0][3]) else gap // 2
            device.x = start
            x_right = device.right
            twin = Device(mirror_fingers(fingers), width, length, kind)
            twin.x = -device.right
            self.devices += [twin, device]

    def extents(self):
        tallest = max(device.size[1] for device in self.devices)
        if self.shared_gate is not None:
            return 0, tallest, FIRST_SD_TRACK + PITCH * (len(self.sd_specs) - 1) + CAP
        gate = FIRST_GATE_TRACK + PITCH * (len(self.gate_specs) - 1) + CAP if self.gate_specs else GATE_CONTACT + 200
        drain = 0 if (self.over or self.shared or not self.sd_specs) else FIRST_SD_TRACK + PITCH * (len(self.sd_specs) - 1) + CAP
        return gate, tallest, drain

    def put(self, sheet, top, instances):
        gate, tallest, drain = self.extents()
        if self.shared_gate is not None:
            edge = self.shared_gate.gate_tracks[-1].y - FIRST_GATE_TRACK
        elif self.shared is not None:
            edge = self.shared.sd_tracks[-1].y - FIRST_SD_TRACK - tallest
        elif self.gate_up:
            edge = top - gate
        else:
            edge = top - drain - tallest
        self.edge = edge
        sign = 1 if self.gate_up else -1
        for device in self.devices:
            device.put(sheet, device.x, edge - device.size[1] if self.gate_up else edge, instances)
        if self.shared_gate is not None:
            self.gate_tracks = self.shared_gate.gate_tracks
        else:
            self.gate_tracks = [Track(edge + sign * (FIRST_GATE_TRACK + PITCH * k), spec)
                                for k, spec in enumerate(self.gate_specs)]
        far = min(d.bottom for d in self.devices) if self.gate_up else max(d.top for d in self.devices)
        if self.over:
            self.sd_tracks = [Track(far + sign * (OVER_TRACK + PITCH * k), spec) for k, spec in enumerate(self.sd_specs)]
        elif self.shared is not None:
            self.sd_tracks = self.shared.sd_tracks
        else:
            self.sd_tracks = [Track(far - sign * (FIRST_SD_TRACK + PITCH * k), spec) for k, spec in enumerate(self.sd_specs)]
        self.top = edge + gate if self.gate_up else far + drain
        self.bottom = far - drain if self.gate_up else edge - gate

    def track(self, tracks, net, x):
        for track in tracks:
            if net in track.nets:
                return track
        fail(f"row {self.name}: no track carries {net} (x = {x / 1000:.3f} um)")

    def wire(self, sheet):
        sign = 1 if self.gate_up else -1
        for device in self.devices:
            gate_edge = device.top if self.gate_up else device.bottom
            for left, right, net in device.gates:
                centre = (left + right) // 2
                cy = gate_edge + sign * GATE_CONTACT
                track = self.track(self.gate_tracks, net, centre)
                half_pad = max(CONTACT // 2 + 70, (right - left) // 2)
                sheet.box("poly", left, gate_edge, right, gate_edge + sign * 150)
                sheet.box("poly", centre - half_pad, gate_edge + sign * 150, centre + half_pad, gate_edge + sign * 450)
                sheet.box("cont", centre - CONTACT // 2, cy - CONTACT // 2, centre + CONTACT // 2, cy + CONTACT // 2)
                sheet.box("metal1", centre - M1_WIRE // 2, cy - sign * 130, centre + M1_WIRE // 2, track.y, net)
                self.land(sheet, track, net, centre)
            tracks = self.sd_tracks + ([self.rail.track] if self.rail else [])
            for x, low, high, net in device.strips:
                if net in self.internal and not any(net in track.nets for track in tracks):
                    end = low if self.gate_up else high
                    short = MIN_STRIP - (high - low)
                    if short > 0:
                        sheet.box("metal1", x - M1_WIRE // 2, end, x + M1_WIRE // 2, end - sign * short, net)
                    continue
                track = self.track(tracks, net, x)
                if not self.over:
                    end = low if self.gate_up else high
                    sheet.box("metal1", x - M1_WIRE // 2, end, x + M1_WIRE // 2, track.y, net)
                if self.rail and track is self.rail.track and isinstance(self.rail, Taps):
                    continue   # the strip meets the tie's own Metal1
                self.land(sheet, track, net, x)

    def land(self, sheet, track, net, x):
        """A via from a Metal1 strip to its track, or a Metal1 bar to a via of the net less than a
        pitch away, which a cut of its own would stand too near."""
        near = [other for (name, _), xs in track.points.items() if name == net for other in xs if abs(other - x) < PITCH]
        if not near:
            sheet.via(1, x, track.y, net, flat=self.flat)
            track.add(net, x)
            return
        other = min(near, key=lambda other: abs(other - x))
        half = CUT // 2 + (10 if self.flat else 50)    # as high as the via's pad, which leaves no notch
        sheet.box("metal1", min(x, other) - M1_WIRE // 2, track.y - half, max(x, other) + M1_WIRE // 2, track.y + half,
                  net)

    @property
    def tracks(self):
        own_gate = [] if self.shared_gate is not None else self.gate_tracks
        return own_gate + ([] if self.shared is not None else self.sd_tracks)


def device_size(fingers, like, counts, instances):
    real = [finger.name for finger in fingers if not finger.name.startswith("dummy")] or [like]
    sizes = {(finger_width(name, counts, instances), instances[name].l, instances[name].pcell) for name in real}
    if len(sizes) != 1:
        fail(f"one PCell cannot hold fingers of different sizes: {sorted(set(real))}")
    return sizes.pop()


def finger_width(name, counts, instances):
    width = instances[name].w / counts[name]
    if abs(width - round(width / 10) * 10) > 0.01:
        fail(f"{name}: {counts[name]} fingers of {instances[name].w} nm in all leave a finger off the 10 nm grid")
    return round(width / 10) * 10


def mirror_fingers(fingers):
    return [finger.mirror() for finger in reversed(fingers)]


# ---------------------------------------------------------------------------
# Trunks between the rows' tracks
# ---------------------------------------------------------------------------
SPACE2 = 210
SAE_TRUNK   = 2520
FIRST_NODE  = SAE_TRUNK - 630
SECOND_NODE = SAE_TRUNK + 630


class Trunk:
    """A vertical wire of one net on Metal3, or on Metal5 over a via stack, joined to the tracks that it hooks."""

    def __init__(self, net, hooks, prefer, ends=(), fixed=False, metal=3, driver=False, static=False, lands=()):
        self.net, self.hooks, self.prefer, self.ends, self.fixed = net, hooks, prefer, list(ends), fixed
        self.metal, self.driver, self.static, self.lands = metal, driver, static or driver, list(lands)
        self.x = prefer if fixed else None

    def span(self):
        ys = [track.y for track in self.hooks] + self.ends + self.lands
        return min(ys) - CAP, max(ys) + CAP

    def footprint(self):
        """Heights where the trunk has Metal3: all its span, or on Metal5 its via stacks alone."""
        if self.metal == 3:
            return [self.span()]
        return [(y - MIN_LENGTH // 2, y + MIN_LENGTH // 2) for y in [track.y for track in self.hooks] + self.lands]


def fits_track(track, net, x):
    side = 0 if net in track.through or x == 0 else (1 if x > 0 else -1)
    if side == 0 and net not in track.through and any(name == net and where for name, where in track.points):
        return False
    segments = track.segments()
    own = track.points.get((net, side), [])
    low, high = min(own + [x]) - CAP, max(own + [x]) + CAP
    for (other, _), (a, b) in segments.items():
        if other != net and a < high + SPACE2 and b > low - SPACE2:
            return False
    return True


def clash(trunk, other):
    """Whether two trunks in one column meet. Two trunks of nets that hold still while the
    amplifier decides may cross on Metal3 and Metal5, away from the Metal5 trunk's via stacks."""
    if trunk.static and other.static and trunk.metal != other.metal:
        pairs = [(p, q) for p in trunk.footprint() for q in other.footprint()]
    else:
        pairs = [(trunk.span(), other.span())]
    return any(a < d + SPACE2 and b > c - SPACE2 for (a, b), (c, d) in pairs)


def fits_column(trunk, x, placed):
    for other in placed:
        if other.x is None or other is trunk or abs(other.x - x) >= PITCH:
            continue
        if (other.net != trunk.net or other.x != x) and clash(trunk, other):
            return False
    return True


def why(trunk, x, placed):
    blocked = [f"track at y = {track.y / 1000:.2f}" for track in trunk.hooks if not fits_track(track, trunk.net, x)]
    blocked += [f"the {other.net} trunk at x = {other.x / 1000:.2f}" for other in placed
                if other.x is not None and other is not trunk and abs(other.x - x) < PITCH and clash(trunk, other)]
    return "; ".join(blocked) or "its partner is blocked"


def assign(trunks, groups, limit=120, grain=70):
    """Puts each group of trunks (one, or a mirrored pair) on the nearest free column."""
    placed = [trunk for trunk in trunks if trunk.fixed]
    for group in groups:
        first = group[0]
        for step in range(limit):
            offset = (step + 1) // 2 * grain * (1 if step % 2 else -1)
            x = first.prefer + offset
            xs = [x] + ([-x] if len(group) == 2 else [])
            if (x > 0) != (first.prefer > 0) and (len(group) == 2 or x * first.prefer < 0):
                continue
            if abs(x) > STRAP_VDD - PITCH:
                continue
            if all(fits_column(trunk, where, placed) and all(fits_track(track, trunk.net, where) for track in trunk.hooks)
                   for trunk, where in zip(group, xs)):
                for trunk, where in zip(group, xs):
                    trunk.x = where
                    placed.append(trunk)
                    for track in trunk.hooks:
                        track.add(trunk.net, where)
                break
        else:
            fail(f"no column is free for the trunk of {first.net} near x = {first.prefer / 1000:.2f} um "
                 f"({why(first, first.prefer, placed)})")


def draw_trunks(sheet, trunks):
    for trunk in trunks:
        low, high = lengthened(*trunk.span())
        sheet.vwire(METALS[trunk.metal - 1], trunk.x, low, high, trunk.net)
        for track in trunk.hooks:
            sheet.via(2, trunk.x, track.y, trunk.net)
        for y in [track.y for track in trunk.hooks] + trunk.lands:
            for metal in range(3, trunk.metal):
                sheet.via(metal, trunk.x, y, trunk.net, upright=True)
                sheet.vwire(METALS[metal - 1], trunk.x, y - MIN_LENGTH // 2, y + MIN_LENGTH // 2, trunk.net)


def draw_tracks(sheet, tracks, where):
    for track in tracks:
        spans = track.segments()
        for key, (a, b) in list(spans.items()):
            if b - a >= MIN_LENGTH:
                continue
            others = [span for other, span in spans.items() if other[0] != key[0]]
            short = MIN_LENGTH - (b - a)
            for left in sorted(range(0, short + 10, 10), key=lambda left: abs(left - short // 2)):
                trial = (a - left // 5 * 5 - 5, b + (short - left) // 5 * 5 + 5)
                if all(c >= trial[1] + SPACE2 or d <= trial[0] - SPACE2 for c, d in others):
                    spans[key] = trial
                    break
            else:
                fail(f"{where}: no room to lengthen the {key[0]} track at y = {track.y / 1000:.2f} um to Metal2's "
                     f"least area")
        segments = sorted(spans.items(), key=lambda item: item[1])
        for index, ((net, _), (a, b)) in enumerate(segments):
            for (other, _), (c, d) in segments[index + 1:]:
                if other != net and c < b + SPACE2:
                    fail(f"{where}: tracks of {net} and {other} meet at y = {track.y / 1000:.2f} um")
            sheet.hwire("metal2", track.y, a, b, net)


def link(sheet, net, y, x1, x2, metal=4):
    """A horizontal wire on Metal4 between two trunks, or from a trunk to a column line."""
    sheet.hwire(METALS[metal - 1], y, min(x1, x2) - CAP, max(x1, x2) + CAP, net)


# ---------------------------------------------------------------------------
# Sense amplifier plan
# ---------------------------------------------------------------------------
def quad_count(instance):
    """Fingers of a device in a quad: an even number in each of its two quarters."""
    for count in range(4 * math.ceil(instance.ng / 4), 4 * instance.ng + 1, 4):
        width = instance.w / count
        if width >= 300 and abs(width - round(width / 10) * 10) < 0.01:
            return count
    fail(f"{instance.name}: no quad split of w = {instance.w} nm leaves fingers on the 10 nm grid")


def unit_rows(instances, rows, columns):
    """Right half (side n) of the tail-half rows, from the centre outward.

    The units sit between the fingers of Xhn, each near the column of its gate's trunk, and each
    gate's units are spread over the rows in pairs about the middle row, so that every group and
    every bit shares the centroid of the tail half.
    """
    half = instances["Xhn"]
    units = sorted(name for name in instances if UNIT.fullmatch(name) and name.startswith("Xn")) + ["Xdum", "Xhalfd"]
    for name in units:
        unit = instances[name]
        if (unit.pin("d"), unit.pin("s"), unit.w * half.ng) != (half.pin("d"), half.pin("s"), half.w):
            fail(f"{name} is no unit beside Xhn: it must share its drain, source and finger")
    total = half.ng + len(units)
    # Spare fingers go to rows in pairs about the middle row, so that the half keeps its centroid there.
    base, spare = divmod(total, rows)
    sizes = [base] * rows
    if spare % 2:
        sizes[rows // 2] += 1
    for k in range(spare // 2):
        sizes[rows // 2 - 1 - k] += 1
        sizes[rows - rows // 2 + k] += 1
    slots = [round(size * len(units) / total) for size in sizes]
    slots[rows // 2] += len(units) - sum(slots)
    groups = {}
    for name in units:
        groups.setdefault(instances[name].pin("g"), []).append(name)
    placed = [[] for _ in range(rows)]
    for _, members in sorted(groups.items(), key=lambda item: (-len(item[1]), item[0])):
        held = [0] * (rows // 2)
        while len(members) >= 2:
            room = [(min(slots[a] - len(placed[a]), slots[rows - 1 - a] - len(placed[rows - 1 - a])), a)
                    for a in range(rows // 2)]
            room = [(-held[a], free, a) for free, a in room if free > 0]
            if not room:
                break
            first = max(room)[2]
            held[first] += 1
            placed[first].append(members.pop(0))
            placed[rows - 1 - first].append(members.pop(0))
        for name in members:
            order = sorted(range(rows), key=lambda k: (abs(k - (rows - 1) / 2), -(slots[k] - len(placed[k])), k))
            target = next((k for k in order if len(placed[k]) < slots[k]), None)
            if target is None:
                fail("the tail-half rows have no room left for the units")
            placed[target].append(name)

    # The units keep their columns' order along the row, each with a finger of Xhn on either side,
    # as near their columns as that allows.
    pitch = tail_pitch(instances)
    result = []
    for size, names in zip(sizes, placed):
        names = sorted(names, key=lambda name: (columns[instances[name].pin("g")], name))
        wants = [columns[instances[name].pin("g")] / pitch - 0.5 for name in names]
        best = {}   # (unit, slot): least total distance of the units up to it, with it at slot
        for index, want in enumerate(wants):
            for slot in range(2 * index, size - 2 * (len(names) - 1 - index)):
                before = min((best[index - 1, earlier] for earlier in range(slot - 1)
                              if (index - 1, earlier) in best), default=None) if index else 0
                if before is not None:
                    best[index, slot] = before + abs(slot - want)
        if names and not any((len(names) - 1, slot) in best for slot in range(size)):
            fail(f"the tail-half row of {size} fingers has no room for {len(names)} units")
        taken, last = {}, size + 1
        for index in reversed(range(len(names))):
            slot = min((slot for slot in range(last - 1) if (index, slot) in best), key=lambda slot: best[index, slot])
            taken[slot], last = names[index], slot
        result.append([Finger(taken.get(slot, "Xhn"), bool(slot % 2)) for slot in range(size)])
    held = sum(1 for row in result for finger in row if finger.name == "Xhn")
    if held != half.ng:
        fail(f"the tail-half rows hold {held} fingers of Xhn, the schematic {half.ng}")
    return result


def chain(instances, start, names):
    """Fingers in a row of shared diffusion, each turned so that it meets the strip before it."""
    fingers, net = [], start
    for name in names:
        if name.startswith("dummy"):
            rail = name.split(":")[1]
            if rail != net:
                fail(f"a dummy on {rail} cannot share the strip of {net}")
            fingers.append(Finger("dummy", net=rail))
            continue
        instance = instances[name]
        if instance.pin("s") == net:
            fingers.append(Finger(name, False))
            net = instance.pin("d")
        elif instance.pin("d") == net:
            fingers.append(Finger(name, True))
            net = instance.pin("s")
        else:
            fail(f"{name} does not reach the strip of {net}")
    return fingers


def ratio(instances, big, small):
    count = instances[big].w / instances[small].w
    if count != int(count):
        fail(f"{big} is no whole number of fingers of {small}")
    return int(count)


class Taps:
    """A row of substrate or well ties, its Metal1 strapped by a Metal2 track."""

    def __init__(self, kind, net, x1, x2, through=True):
        self.kind, self.net, self.x1, self.x2 = kind, net, x1, x2
        self.height = 1000 if kind == "ntap1" else 780
        self.space = 420
        self.through = through

    def put(self, sheet, top):
        length = self.x2 - self.x1
        cell = pcell(self.kind, w=um(self.height), l=um(length))
        sheet.place(cell, self.x2, top - self.height, 1)
        self.top, self.bottom = top, top - self.height
        self.y = top - self.height // 2
        self.track = Track(self.y, self.net + ("*" if self.through else ""))
        for x in range(self.x1 + 600, self.x2 - 400, 1000):
            sheet.via(1, x, self.y, self.net)
            self.track.add(self.net, x)

    @property
    def tracks(self):
        return [self.track]


def sa_rows(instances):
    quarter = quad_count(instances["Xc2"]) // 2
    pair = instances["Xm2"].ng // 2 if instances["Xm2"].ng % 2 == 0 else instances["Xm2"].ng
    tail2 = instances["Xtail2"].ng // 2
    tail1 = instances["Xtail1"].ng // 2
    rows = []

    # Pair-source resets, in the PMOS block so that sp and sn stay clear of the unit gates. build_sa
    # moves them out to the first stage's edge, their drains outward beside the source trunks.
    sources = " ".join((instances["Xrst1"].pin("d"), instances["Xrst2"].pin("d")))
    rows.append(Row("source_reset", [
        (chain(instances, "vdd", ["Xrst2"]), "Xrst2", 0, False),
    ], True, [instances["Xrst2"].pin("g")], [sources, "vdd"], over=True))

    # output stage and reset
    rows.append(Row("reset", [
        (chain(instances, "vdd", ["Xtail2"] * tail2 + ["Xlp2"] * instances["Xlp2"].ng), "Xlp2", 0, True),
        (chain(instances, "fp", ["Xr2", "Xsaebp"]), "Xr2", 300, False),
        (chain(instances, "vdd", ["Xon1p"]), "Xon1p", 300, False),
        (chain(instances, "vdd", ["Xon2p"] * 2), "Xon2p", 300, False),
    ], True, ["sae latchn latchp midn midp", "saeb*"],
        ["saeb fn latchp latchn fp midn midp outn outp", "vdd*", "lt*"]))

    # control pair, cross-coupled quad
    rows.append(Row("control_upper", [
        (chain(instances, "vdd", ["Xc2"] * quarter + ["dummy:vdd"]), "Xc2", 0, True),
    ], True, ["vdd fn fp"], ["fp fn", "vdd*"], over=True))
    rows.append(Row("control_lower", [
        (chain(instances, "vdd", ["Xc1"] * quarter + ["dummy:vdd"]), "Xc1", 0, True),
    ], False, ["vdd fp fn"], ["fn fp", "vdd*"], over=True, space=600))

    # second-stage pull-downs, the sae inverter and the buffers' NMOS
    rows.append(Row("latch", [
        (chain(instances, "saeb", ["Xsaebn"]), "Xsaebn", 0, True),
        (chain(instances, "vss", ["Xln2"] + ["Xmr2"] * ratio(instances, "Xmr2", "Xln2")), "Xln2", 300, False),
        (chain(instances, "vss", ["Xon1n"]), "Xon1n", 300, False),
        (chain(instances, "vss", ["Xon2n"] * 2), "Xon2n", 300, False),
    ], True, ["fn latchn latchp fp midn midp", "sae*"], ["latchp saeb latchn midn midp outn outp", "vss*"],
        space=1000))

    # Input pair, cross-coupled quad with dummies; the quarters' sources and drains meet their
    # tracks between the two rows. Each neutraliser has one finger in either row, beside the
    # quarter of the pair device on its own input, so both inputs see the same pattern.
    neutral = instances["Xneut2"].pin("d")
    rows.append(Row("input_upper", [
        (chain(instances, "fp", ["Xm2"] * pair), "Xm2", 600, False),
        (chain(instances, neutral, ["Xneut2"]), "Xneut2", 300, False),
        ([Finger("dummy", net="vss")], "Xm2", 300, False),
    ], True, ["vss inp inn"], ["fn fp", "sp sn", f"{neutral} vss"]))
    rows.append(Row("input_lower", [
        (chain(instances, "fn", ["Xm1"] * pair), "Xm1", 600, False),
        (chain(instances, neutral, ["Xneut1"]), "Xneut1", 300, False),
        ([Finger("dummy", net="vss")], "Xm1", 300, False),
    ], False, ["vss inn inp", "vss*", "inp*", "inn*", "vss*"], ["fp fn", "sn sp", f"{neutral} vss"], space=600))

    # switches and tail
    rows.append(Row("switch", [
        (chain(instances, "vss", ["Xtail1"] * tail1), "Xtail1", 0, True),
        (chain(instances, "tl", ["Xsw2"] * instances["Xsw2"].ng), "Xsw2", 300, False),
    ], True, ["fp fn", "sae*"], ["sp vss* sn", "tl*"]))
    return rows


def tail_rows(instances, columns):
    """The tail-half rows, their units' gate nets sharing tracks wherever their spans stay apart."""
    rows = []
    units = sum(1 for name in instances if UNIT.fullmatch(name) and name.startswith("Xn")) + 2
    count = math.ceil((instances["Xhn"].ng + units) / widest_tail(instances))
    pitch = tail_pitch(instances)
    for index, fingers in enumerate(unit_rows(instances, count, columns)):
        spans, partners = {}, {}
        for slot, finger in enumerate(fingers):
            if finger.name == "Xhn":
                continue
            gate = instances[finger.name].pin("g")
            partner = instances[mirrored(finger.name)].pin("g")
            x = pitch * (2 * slot + 1) // 2
            low, high = spans.get(gate, (columns[gate], columns[gate]))
            spans[gate] = (min(low, x), max(high, x))
            partners.setdefault(gate, set()).add(partner)
        tracks = []
        for gate in sorted(spans, key=lambda gate: spans[gate]):
            low = spans[gate][0] - CAP - SPACE2
            track = next((track for track in tracks if spans[track[-1]][1] + CAP < low), None)
            if track is None:
                track = []
                tracks.append(track)
            track.append(gate)
        specs = ["vdd*"] + [" ".join(net for gate in track for net in sorted(partners[gate]) + [gate])
                            for track in tracks]
        upper = index % 2 == 0
        if index == 0:
            specs = specs[1:] + specs[:1]    # vdd nearest the unit gates above, whose PMOS take it too
        rows.append(Row(f"tail{index}", [(fingers, "Xhn", 0, True)], upper, specs,
                        ["sp sn", "tl*"], shared=None if upper else rows[-1]))
    rows[0].space = PITCH - 2 * CAP
    return rows


class GateTrack:
    """A row's gate track, as the rail of another row whose supply strips run to it."""

    def __init__(self, row, index):
        self.row, self.index = row, index

    @property
    def track(self):
        return self.row.gate_tracks[self.index]


def tail_pitch(instances):
    half = instances["Xhn"]
    finger = half.w // half.ng
    width = {count: pcell("nmos", w=um(finger * count), l=um(half.l), ng=str(count)).bbox_per_layer(
        LAYER["activ"]).width() for count in (2, 4)}
    return (width[4] - width[2]) // 2


def widest_tail(instances):
    """Fingers on each side of a tail-half row that fit between the supply straps."""
    half = instances["Xhn"]
    finger = half.w // half.ng
    width = pcell("nmos", w=um(finger * 2), l=um(half.l), ng="2").bbox_per_layer(LAYER["activ"]).width()
    pitch = tail_pitch(instances)
    ends = width - 2 * pitch
    return (2 * (STRAP_VDD - 600) - ends) // (2 * pitch)


# ---------------------------------------------------------------------------
# Unit gates
# ---------------------------------------------------------------------------
# Three pairs of rows between the first stage's tie and the tail halves. Slots run from the centre
# outward, each with side n's inverter and its decode gate on the right and side p's of the same
# group and bit in the mirrored slot on the left, and the units sit under their inverter's output
# trunk. The two slots of a bit stay side by side, because their decode input shares a track with
# the other bits'. Finger limits in nm.
GATE_PAIRS = [
    # slots                              PMOS  NMOS
    ([("b", 1), ("b", 2), ("a", 0)],      600,  300),
    ([("a", 2), ("a", 3), ("b", 3)],     1200,  600),
    ([("x", 0), ("a", 1), ("b", 0)],      600,  300),
]
SLOT_GAP = 300
SPREAD = 1600        # between the outputs of groups of four units or more, which share tail-row tracks
TRIM_DRIVER = re.compile(r"X[bd]\d[np]")


class Gate:
    """The NMOS and PMOS that drive one net, series devices included."""

    def __init__(self, instances, output):
        rails = {instance.pin("b") for instance in instances.values()}
        names, nodes = set(), {output}
        while True:
            found = {name for name, instance in instances.items() if {instance.pin("d"), instance.pin("s")} & nodes}
            if found <= names:
                break
            names |= found
            nodes = {instances[name].pin(pin) for name in names for pin in "ds"} - rails
        self.devices = {kind: sorted(name for name in names if instances[name].pcell[0] == kind) for kind in "np"}
        if not all(self.devices.values()):
            fail(f"spice/sa.spice holds no complete gate driving {output}")
        self.output = output
        self.inputs = {instances[name].pin("g") for name in self.devices["n"]}

    def series(self, instances, kind):
        names = self.devices[kind]
        return len(names) == 2 and len({instances[name].pin(pin) for name in names for pin in "ds"}) == 3

    def fingers(self, instances, limits):
        """Each kind's fingers and the series node between its two devices, if any. Every device
        takes the same number of fingers, and both kinds take their inputs in one order, so that
        the NMOS and PMOS fingers of one input stand at one x."""
        count = max(math.ceil(instances[name].w / limits[kind]) for kind, names in self.devices.items() for name in names)
        result, order = {}, None
        for kind in sorted(self.devices, key=lambda kind: not self.series(instances, kind)):
            names = self.devices[kind]
            rail = instances[names[0]].pin("b")
            if len(names) == 1:
                result[kind] = chain(instances, rail, names * count), None
                continue
            if len(names) != 2 or len({instances[name].w for name in names}) != 1:
                fail(f"{names} are no two devices of one width that can share a PCell")
            first, second = names
            if self.series(instances, kind):
                if rail not in (instances[first].pin("d"), instances[first].pin("s")):
                    first, second = second, first
                middle = ({instances[first].pin("d"), instances[first].pin("s")} - {rail}).pop()
                start = rail
            else:
                if order and instances[first].pin("g") != order[0]:
                    first, second = second, first
                start, middle = self.output, None
            order = order or [instances[first].pin("g"), instances[second].pin("g")]
            result[kind] = chain(instances, start, ([first, second, second, first] * count)[:2 * count]), middle
        return result


def slot_gates(instances, side, group, bit):
    """A side's inverter in one slot and the decode gate before it, or None where a trim driver
    drives the inverter."""
    unit = f"X{side}x" if group == "x" else f"X{side}{group}{bit}_0"
    inverter = Gate(instances, instances[unit].pin("g"))
    if len(inverter.inputs) != 1:
        fail(f"{inverter.output} is driven by no inverter")
    decode = Gate(instances, next(iter(inverter.inputs)))
    if any(TRIM_DRIVER.fullmatch(name) for names in decode.devices.values() for name in names):
        decode = None
    return decode, inverter


class GateRow(Row):
    """A row of unit gates whose devices are placed by the slots of their pair."""

    def __init__(self, name, devices, gate_up, gate_specs, sd_specs, shared_gate=None, internal=()):
        super().__init__(name, [], gate_up, gate_specs, sd_specs, shared_gate=shared_gate, internal=internal)
        self.devices = devices

    def names(self):
        for device in self.devices:
            for finger in device.fingers:
                yield finger.name


def gate_device(instances, fingers):
    name = fingers[0].name
    count = sum(1 for finger in fingers if finger.name == name)
    width = instances[name].w / count
    if abs(width - round(width / 10) * 10) > 0.01:
        fail(f"{name}: {count} fingers of {instances[name].w} nm in all leave a finger off the 10 nm grid")
    return Device(fingers, round(width / 10) * 10, instances[name].l, instances[name].pcell)


def output_column(low, high, previous, blocked):
    """A trunk's x over a device: nearest the device's middle, clear of blocked columns and of
    the column before."""
    centre = (low + high) // 2 // 10 * 10
    for step in range(0, high - low, 10):
        for x in (centre - step, centre + step):
            if low + 150 <= x <= high - 150 and x >= previous + 500 and not any(a < x < b for a, b in blocked):
                return x
    return None


def place_slot(x, widths, previous, blocked, loose):
    """The parts' spans in a slot that starts at x, the inverter's output column and the decode
    output's column, or None where either has no free column. Of the two orders, the one whose
    inverter output stands nearer the centre."""
    orders = [("decode", "inverter"), ("inverter", "decode")] if "decode" in widths else [("inverter",)]
    found = []
    for order in orders:
        spans, at = {}, x
        for part in order:
            spans[part] = (at, at + widths[part])
            at += widths[part] + SLOT_GAP
        column = output_column(*spans["inverter"], previous, blocked)
        if column is None:
            continue
        if "decode" not in spans:
            found.append((spans, column, None))
            continue
        local = output_column(*spans["decode"], -10 ** 6, loose + [(column - PITCH, column + PITCH)])
        if local is not None:
            found.append((spans, column, local))
    return min(found, key=lambda place: place[1], default=None)


def gate_rows(instances, blocked, loose, passing, ties=()):
    """The unit gates' pairs of rows, top first, with the output column of each of the right
    side's inverters and the output of its partner on the left, the same for the decode gates,
    and the span of the gates that take each of the right side's inputs. The outputs keep clear of
    blocked columns and the decode outputs of loose ones. passing gives the drivers' trunks that
    pass the rows, each with the pairs that it hooks: an output keeps clear of one that hooks its
    own pair or one below, where it passes the trunk's via stacks, and a decode output of one that
    hooks its own pair. A row named in ties, as (pair, place), takes its supply from the tie that
    it faces."""
    items, columns, partners, decoded, spans = [], {}, {}, {}, {}
    taken, large = [], []
    sizes = {}
    for name, instance in instances.items():
        if UNIT.fullmatch(name):
            sizes[instance.pin("g")] = sizes.get(instance.pin("g"), 0) + 1
    for index, (slots, p_limit, n_limit) in enumerate(GATE_PAIRS):
        stacks = [(x - PITCH, x + PITCH) for x, hooked in passing.items() if max(hooked) >= index]
        own_stacks = [(x - PITCH, x + PITCH) for x, hooked in passing.items() if index in hooked]
        limits = {"p": p_limit, "n": n_limit}
        devices = {"n": [], "p": []}
        middles = {"n": set(), "p": set()}
        tracked = {"n": set(), "p": set()}
        outputs, locals_, own = [], [], []
        inputs, reach = {-1: [], 1: []}, {}
        x, previous = SLOT_GAP // 2, -1000
        for group, bit in slots:
            parts = {side: slot_gates(instances, name, group, bit) for side, name in ((-1, "p"), (1, "n"))}
            if (parts[-1][0] is None) != (parts[1][0] is None):
                fail(f"the two sides of slot {group}{bit} differ in their decode gates")
            made = {}
            for side, gates in parts.items():
                for part, gate in zip(("decode", "inverter"), gates):
                    if gate is None:
                        continue
                    for kind, (fingers, middle) in gate.fingers(instances, limits).items():
                        if side < 0:
                            fingers = [Finger(finger.name, not finger.flip, finger.net) for finger in reversed(fingers)]
                        made[part, kind, side] = gate_device(instances, fingers)
                        if middle:
                            middles[kind].add(middle)
                            strips = [net for finger in fingers for net in finger.nets(instances)[::2]]
                            if strips.count(middle) > 2:
                                tracked[kind].add(middle)
            widths = {}
            for (part, _, _), device in made.items():
                widths[part] = max(widths.get(part, 0), device.size[0])

            # A slot with no free column for either output moves outward.
            big = sizes[parts[1][1].output] >= 4
            found = None
            while found is None:
                found = place_slot(x, widths, previous, blocked + stacks + taken + own + (large if big else []),
                                   loose + own_stacks + taken + own)
                if found is None:
                    x += 10
                    if x + sum(widths.values()) + SLOT_GAP * (len(widths) - 1) > STRAP_VDD - 600:
                        fail(f"no columns for the outputs of slot {group}{bit} beside the unit gates before it")
            places, column, local = found
            for (part, kind, side), device in made.items():
                low, high = places[part]
                inset = low + (high - low - device.size[0]) // 2
                device.x = inset if side > 0 else -inset - device.size[0]
                devices[kind].append(device)
            inverters = {side: gates[1] for side, gates in parts.items()}
            previous = columns[inverters[1].output] = column
            taken.append((column - PITCH, column + PITCH))
            if big:
                large.append((column - SPREAD, column + SPREAD))
            partners[inverters[1].output] = inverters[-1].output
            outputs += [inverters[-1].output, inverters[1].output]
            if local is not None:
                decodes = {side: gates[0] for side, gates in parts.items()}
                decoded[decodes[1].output] = (local, decodes[-1].output)
                own.append((local - PITCH, local + PITCH))
                outputs += [decodes[-1].output, decodes[1].output]
                locals_ += [decodes[-1].output, decodes[1].output]
            first = {side: gates[0] or gates[1] for side, gates in parts.items()}
            for side, gate in first.items():
                inputs[side].append(gate.inputs)
            low, high = min(low for low, _ in places.values()), max(high for _, high in places.values())
            for net in first[1].inputs:
                a, b = reach.get(net, (low, high))
                reach[net] = (min(a, low), max(b, high))
            x = high + SLOT_GAP

        # Gate tracks: the decode outputs, one track for the inputs of single bits, whose gates sit
        # side by side, one for the input that every gate of a side takes, and one of its own for an
        # input that gates on both sides take.
        every = {side: set.union(*sets) for side, sets in inputs.items()}
        crossing = every[-1] & every[1]
        common = (set.intersection(*inputs[-1]) | set.intersection(*inputs[1])) - crossing
        rest = (every[-1] | every[1]) - common - crossing
        gate_specs = [" ".join(sorted(nets)) for nets in (locals_, rest, common) if nets]
        gate_specs += [f"{net}*" for net in sorted(crossing)]
        kinds = ("n", "p") if index % 2 == 0 else ("p", "n")
        rows = []
        for place, kind in enumerate(kinds):
            rail = [] if (index, place) in ties else ["vss*" if kind == "n" else "vdd*"]
            sd_specs = [" ".join(outputs)] + ([" ".join(sorted(tracked[kind]))] if tracked[kind] else []) + rail
            rows.append(GateRow(f"gates{index}_{kind}", devices[kind], place == 1, gate_specs, sd_specs,
                                shared_gate=rows[0] if place else None, internal=middles[kind]))
        items.append(rows)
        for net, (low, high) in reach.items():
            spans[net] = (min(low, spans.get(net, (low, high))[0]), max(high, spans.get(net, (low, high))[1]))
    return items, columns, partners, decoded, spans


def driver_rows(instances, zone):
    """Trim and half-step inverters beside the first stage, in pairs of rows: PMOS above, NMOS
    below, one gate channel between them. Each pair fills the zone between the first stage's
    straps and the amplifier's edge."""
    right = ["Xd0", "Xd1", "Xd2", "Xd3", "Xb4", "Xtmb"]    # those whose outputs side n's decode gates take
    for name in right:
        if f"{name}n" not in instances or f"{name}p" not in instances:
            fail(f"the trim drivers of the plan ({name}n, {name}p) are not in the schematic")
    fingers = {name: math.ceil(instances[f"{name}p"].w / DRIVER_FINGER) for name in right}
    width = {}
    for name in right:
        sizes = []
        for kind in "np":
            device = instances[f"{name}{kind}"]
            cell = pcell(device.pcell, w=um(device.w), l=um(device.l), ng=str(fingers[name]))
            sizes.append(cell.bbox_per_layer(LAYER["activ"]).width())
        width[name] = max(sizes) + 300

    # first fit, widest first
    room = zone[1] - zone[0] + 300
    groups = []
    for name in sorted(right, key=lambda name: -width[name]):
        group = next((group for group in groups if sum(width[other] for other in group) + width[name] <= room), None)
        if group is None:
            if width[name] > room:
                fail(f"{name} is wider than the zone beside the first stage")
            group = []
            groups.append(group)
        group.append(name)

    pairs = []
    for index, group in enumerate(groups):
        group = [name for name in right if name in group]
        outputs = [instances[f"{name}n"].pin("d") for name in group]
        outputs += [instances[mirrored(f"{name}n")].pin("d") for name in group]
        inputs = [instances[f"{name}n"].pin("g") for name in group]
        inputs += [instances[mirrored(f"{name}n")].pin("g") for name in group]
        n_blocks, p_blocks = [], []
        for name in group:
            n_blocks.append((chain(instances, "vss", [f"{name}n"] * fingers[name]), f"{name}n", 300, False))
            p_blocks.append((chain(instances, "vdd", [f"{name}p"] * fingers[name]), f"{name}p", 300, False))
        p_row = Row(f"drivers_p{index}", p_blocks, False, [" ".join(inputs)], [" ".join(outputs), "vdd"])
        n_row = Row(f"drivers_n{index}", n_blocks, True, [], [" ".join(outputs), "vss"], shared_gate=p_row)
        pairs.append((p_row, n_row))
    return pairs


def align_drivers(n_row, p_row, start):
    """Puts each inverter's NMOS and PMOS at one x, from the zone's inner edge outward."""
    x = start
    n_right = [device for device in n_row.devices if device.x > 0]
    p_right = [device for device in p_row.devices if device.x > 0]
    n_left = [device for device in n_row.devices if device.x <= 0]
    p_left = [device for device in p_row.devices if device.x <= 0]
    for n, p, n_twin, p_twin in zip(sorted(n_right, key=lambda d: d.x), sorted(p_right, key=lambda d: d.x),
                                    sorted(n_left, key=lambda d: -d.x), sorted(p_left, key=lambda d: -d.x)):
        n.x = p.x = x
        n_twin.x, p_twin.x = -x - n.size[0], -x - p.size[0]
        x += max(n.size[0], p.size[0]) + 300


class Draft:
    """A sheet that draws nothing, for trial placements."""

    def __getattr__(self, name):
        return lambda *args, **kwargs: None


def core_levels(rows):
    """Heights of the first stage's links on Metal4."""
    y_outp = rows["control_upper"].gate_tracks[0].y
    y_sp = rows["switch"].edge - 600
    return {
        "outp": y_outp, "outn": y_outp - PITCH, "sae": rows["latch"].gate_tracks[1].y,
        "fn": rows["control_lower"].sd_tracks[0].y, "fp": rows["control_lower"].sd_tracks[1].y,
        "sp": y_sp, "sn": y_sp - PITCH,
    }


STUB_CLEAR = 360 + WIRE // 2 + SPACE2 + 10     # a Metal4 wire's centre from a trunk's landing stub
LATCH_UP_REACH = 19500                          # N+ active from a substrate tie (LU.b, 20 um)


def crossings(pairs):
    """Each pair's inputs that come from an output on the other side."""
    nets = []
    for p_row, _ in pairs:
        outputs = set(p_row.sd_specs[0].split())
        nets.append(sorted(net for net in p_row.gate_specs[0].split() if net in outputs))
    return nets


def crossing_heights(count, top):
    """Heights of the crossing inputs, over the well tie at the amplifier's head and below it,
    where they pass nothing that switches. The first clears the input trunks' landing pads."""
    first = top - 200 - 200 - SPACE2 - WIRE // 2
    return [first - PITCH * index for index in range(count)]


def place_drivers(sheet, pairs, zone, taps, levels, instances, heights):
    """Finds heights for the driver pairs beside the first stage and places them.

    The first pair's PMOS joins the first stage's well, and every further pair has a well of its
    own with a tie on each side. Every NMOS stays within the latch-up reach of the tie below the
    first stage, and the pairs' output tracks clear the Metal4 that runs to the amplifier's edge."""
    edge_links = [levels["outp"], levels["outn"], levels["sae"]]
    reach = taps[1].top + LATCH_UP_REACH
    floor = taps[1].top - 420
    start = taps[0].bottom - 420
    heights = list(heights)
    placed = []
    for index, ((p_row, n_row), crossing) in enumerate(zip(pairs, crossings(pairs))):
        for step in range(400):
            top = start - 70 * step
            trial = Draft()
            island = None
            row_top = top
            if index:
                island = [Taps("ntap1", "vdd", -zone[1], -zone[0], through=False),
                          Taps("ntap1", "vdd", zone[0], zone[1], through=False)]
                for tap in island:
                    tap.put(trial, top)
                row_top = island[0].bottom - 420
            p_row.put(trial, row_top, instances)
            n_row.put(trial, row_top, instances)
            if n_row.bottom < floor:
                fail("the trim drivers do not fit beside the first stage")
            if max(device.top for device in n_row.devices) > reach:
                continue
            hooks = [p_row.sd_tracks[0].y, n_row.sd_tracks[0].y, p_row.gate_tracks[0].y]
            if any(abs(hook - level) < STUB_CLEAR for hook in hooks for level in edge_links):
                continue
            break
        else:
            fail(f"no height beside the first stage suits the trim drivers {p_row.name}")

        # the real placement
        if island:
            for tap in island:
                tap.put(sheet, top)
        p_row.put(sheet, row_top, instances)
        n_row.put(sheet, row_top, instances)
        start = n_row.bottom - 600
        placed.append((p_row, n_row, island, {net: heights.pop(0) for net in crossing}))
    return placed


def zone_wells(sheet, placed, core_half, top):
    """The first pair's PMOS in the first stage's well, every further pair in a well of its own,
    and pSD over each side's PMOS alone."""
    for index, (p_row, _, island, _) in enumerate(placed):
        for side in (-1, 1):
            devices = [device for device in p_row.devices if (device.x > 0) == (side > 0)]
            left = min(device.left for device in devices)
            right = max(device.right for device in devices)
            low = min(device.bottom for device in devices)
            high = max(device.top for device in devices)
            if index == 0:
                inner = side * (core_half + 400)
                outer = right + 400 if side > 0 else left - 400
                sheet.box("nwell", inner, low - 400, outer, top)
            else:
                tap = island[0 if side < 0 else 1]
                sheet.box("nwell", left - 400, low - 400, right + 400, tap.top + 400)
            sheet.box("psd", left - 180, low - 300, right + 180, high + 300)


# ---------------------------------------------------------------------------
# Sense amplifier
# ---------------------------------------------------------------------------
def stack(sheet, items, instances, top=0):
    for item in items:
        top -= item.space
        if isinstance(item, Taps):
            item.put(sheet, top)
        else:
            item.put(sheet, top, instances)
        top = item.bottom
    return top


# Column edge: the supply straps, then three lines on Metal3 0.43 um apart to keep their load
# down. The upper amplifier's trim lines run on Metal5 over the outer strap and the two inner lines.
HALF_WIDTH  = 15000
EDGE_PITCH  = 630
STRAP_VSS   = HALF_WIDTH - 420 - 3 * EDGE_PITCH
STRAP_VDD   = STRAP_VSS - 420
EDGE        = STRAP_VSS + 420


def build_sa(instances, avoid=None, probe=False):
    """The amplifier. With probe, only the columns where the drivers' trunks pass the unit gates
    and the tails, each with the pairs of unit gate rows that it hooks, found with the unit gates'
    own trunks left out; avoid keeps the outputs clear of them."""
    sheet = Sheet("sa")
    upper = sa_rows(instances)

    def count(rows, counts):
        for row in rows:
            for name in row.names():
                counts[name] = counts.get(name, 0) + 1
        return counts

    # first stage, then the unit gates and tail halves below it and the drivers in the zone beside it
    counts = count(upper, {})
    for row in upper:
        row.build(counts, instances)
    twin, reset = next(row for row in upper if row.name == "source_reset").devices
    reset.x = max(device.right for row in upper if row.name != "source_reset" for device in row.devices)
    reset.x -= reset.size[0]
    twin.x = -reset.right
    core_half = max(device.right for row in upper for device in row.devices)
    core_vdd = -(-(core_half + 420) // 10) * 10
    core_vss = core_vdd + 420
    zone = (core_vss + 630, STRAP_VDD - 600)     # clear of the first stage's tracks
    pairs = driver_rows(instances, zone)
    drivers = [row for pair in pairs for row in pair]
    count(drivers, counts)
    for row in drivers:
        row.build(counts, instances)
    for p_row, n_row in pairs:
        align_drivers(n_row, p_row, zone[0])

    # The unit gates' outputs keep 1.26 um from the tail node's and the pair sources' trunks, and
    # clear of the first stage's straps and of the drivers' trunks that pass them. At 0.42 um from
    # the sn trunk, group b's bit 2 took 1.1 fF from it and its steps at tt were 1.7 mV (extracted
    # trimdac).
    # The decode gates' outputs only keep clear of those trunks.
    source_trunk = core_vdd - 630
    passing = {}
    for x, hooked in (avoid or {}).items():
        passing[abs(x)] = passing.get(abs(x), set()) | hooked
    blocked = [(-3 * PITCH, 3 * PITCH), (source_trunk - 3 * PITCH, core_vss + PITCH), (STRAP_VDD - PITCH, 10 ** 6)]
    loose = [(-PITCH, PITCH), (source_trunk - PITCH, core_vss + PITCH), (STRAP_VDD - PITCH, 10 ** 6)]
    # The first pair's NMOS faces the tie under the first stage, the first two pairs' PMOS the tie
    # between them, and the second and third pairs' NMOS the tie between those, so their supply
    # strips run to those ties' tracks. The third pair's PMOS takes vdd from the tail halves' gate
    # track below it and has well ties of its own at its ends.
    faced = {(0, 0): 1, (0, 1): 3, (1, 0): 3, (1, 1): 2, (2, 0): 2}
    gate_pairs, columns, partners, decoded, spans = gate_rows(instances, blocked, loose, passing,
                                                            ties=set(faced) | {(2, 1)})
    gates = [row for rows in gate_pairs for row in rows]
    columns["vss"] = STRAP_VDD     # the dummies at the rows' ends, their gates tied at the strap
    tails = tail_rows(instances, columns)
    gate_pairs[2][1].rail = GateTrack(tails[0], -1)
    gate_pairs[2][1].flat = tails[0].flat = True
    count(gates + tails, counts)
    for row in tails:
        row.build(counts, instances)
    rows = upper + gates + tails + drivers
    placed = {name for name in counts if not name.startswith("dummy")}
    missing = sorted(set(instances) - placed)
    unknown = sorted(placed - set(instances))
    if missing:
        fail(f"the placement leaves out instances of spice/sa.spice: {', '.join(missing)}")
    if unknown:
        fail(f"the placement names instances that spice/sa.spice lacks: {', '.join(unknown)}")

    # rows and ties, from the input side down
    half = max(device.right for row in rows for device in row.devices)
    if half + 600 > STRAP_VDD:
        fail(f"the amplifier is {2 * half / 1000:.2f} um wide, more than its supply straps allow")
    # The crossing inputs pass over the head tie and below it, so the first stage starts below them.
    taps = [Taps("ntap1", "vdd", -half, half), Taps("ptap1", "vss", -half, half),
            Taps("ptap1", "vss", -half, half), Taps("ntap1", "vdd", -half, half)]
    for (pair, place), tie in faced.items():
        gate_pairs[pair][place].rail = taps[tie]
    order = [taps[0]] + upper + [taps[1]] + gate_pairs[0] + [taps[3]] + gate_pairs[1] + [taps[2]] + gate_pairs[2]
    order += tails
    top = 0
    heights = crossing_heights(sum(len(nets) for nets in crossings(pairs)), top)

    # A driver's output runs straight down to the unit gates that stand beside the first stage.
    # One whose gates stand under the first stage reaches them on Metal4 over the first stage's
    # tie, one height for each such input of a side, the outermost gates' lowest, and the gates
    # start below the last of them. An input that gates on both sides take has a track of its own
    # across the rows, which the driver's output reaches where it comes down.
    crossing = {word.rstrip("*") for rows in gate_pairs for spec in rows[0].gate_specs for word in spec.split()
                if word.endswith("*")}
    inner = sorted((net for net in spans if spans[net][1] < zone[0] and net not in crossing),
                   key=lambda net: sum(spans[net]))
    first = gate_pairs[0][0]
    reach = PITCH * (len(inner) - 1) + STUB_CLEAR + FIRST_SD_TRACK - first.extents()[2] - taps[1].height // 2
    first.space = max(first.space, reach)
    stack(Draft(), order, instances)
    head = upper[0]
    head.space = max(head.space, taps[0].bottom - min(heights) + PITCH - CAP)
    stack(Draft(), order, instances)
    if taps[2].bottom - min(device.bottom for row in tails for device in row.devices) > LATCH_UP_REACH:
        fail("the tail halves reach further from the tie over them than LU.b allows")
    bottom = stack(sheet, order, instances) - 420
    joins = {net: taps[1].y - PITCH * index for index, net in enumerate(inner)}
    named = {row.name: row for row in rows}
    levels = core_levels(named)
    zoned = place_drivers(sheet, pairs, zone, taps, levels, instances, heights)
    islands = [tap for _, _, island, _ in zoned if island for tap in island]
    well_row = gate_pairs[2][1]
    well_ties = end_ties(sheet, well_row)
    islands += well_ties
    for row in rows:
        row.wire(sheet)

    # trunks
    trunks, groups, links = sa_trunks(named, instances, taps, top, bottom, levels, zoned, islands,
                                      (core_vdd, core_vss), {} if probe else partners, {} if probe else decoded,
                                      columns, spans, joins)
    assign(trunks, groups)
    if probe:
        LAYOUT.delete_cell(sheet.cell.cell_index())
        floor = min([taps[1].bottom] + list(joins.values())) - CAP
        below = {track for row in tails for track in row.tracks}
        hooked = {}
        for trunk in trunks:
            if trunk.driver and (any(track.y < floor for track in trunk.hooks) or trunk.metal == 3 and trunk.span()[0] < floor):
                pairs_hooked = {index for index, rows in enumerate(gate_pairs) for track in rows[0].gate_tracks
                                if track in trunk.hooks}
                if trunk.metal == 3 or below & set(trunk.hooks):
                    pairs_hooked.add(len(gate_pairs))
                hooked[trunk.x] = hooked.get(trunk.x, set()) | pairs_hooked
        return hooked
    draw_trunks(sheet, trunks)
    for trunk in trunks:
        if trunk.metal == 5 and trunk.net in ("inp", "inn"):
            sheet.vwire("metal3", trunk.x, top - 345, top + CAP, trunk.net)
            sheet.stack(3, 5, trunk.x, top - 200, trunk.net)
    for index, (net, y, xs) in enumerate(links):
        ends = [x for x in xs if isinstance(x, Trunk)]
        xs = [x.x if isinstance(x, Trunk) else x for x in xs]
        links[index] = (net, y, xs)
        link(sheet, net, y, min(xs), max(xs))
        for trunk in ends:
            sheet.via(3 if trunk.metal == 3 else 4, trunk.x, y, net)
    tracks = [track for item in order + drivers + islands for track in item.tracks]
    draw_tracks(sheet, tracks, "amplifier")

    # wells and implants
    wells(sheet, [taps[0]] + upper[:4], core_half)
    wells(sheet, [gate_pairs[0][1], taps[3], gate_pairs[1][0]], half)
    wells(sheet, [well_row] + well_ties, well_ties[1].x2)
    sheet.box("nwell", -half - 400, taps[0].bottom - 400, half + 400, taps[0].top + 400)
    zone_wells(sheet, zoned, core_half, taps[0].top + 400)
    sheet.close_notches()
    return sheet, order, top, bottom, trunks, links


def end_ties(sheet, row):
    """Well ties at both ends of a PMOS row, level with its devices."""
    low = min(device.bottom for device in row.devices)
    high = max(device.top for device in row.devices)
    inner = max(device.right for device in row.devices) + 600
    outer = STRAP_VDD - 600
    if outer - inner < 1200:
        fail(f"no room for the well ties at the ends of {row.name}")
    ties = [Taps("ntap1", "vdd", -outer, -inner, through=False), Taps("ntap1", "vdd", inner, outer, through=False)]
    for tie in ties:
        tie.put(sheet, (low + high) // 2 + tie.height // 2)
    return ties


def wells(sheet, items, half):
    """One NWell over a block of PMOS rows and its well ties, and pSD over each PMOS row."""
    top = max(item.top if isinstance(item, Taps) else max(d.top for d in item.devices) for item in items)
    bottom = min(item.bottom if isinstance(item, Taps) else min(d.bottom for d in item.devices) for item in items)
    sheet.box("nwell", -half - 400, bottom - 400, half + 400, top + 400)
    for item in items:
        if isinstance(item, Row):
            left = min(d.left for d in item.devices)
            right = max(d.right for d in item.devices)
            low = min(d.bottom for d in item.devices)
            high = max(d.top for d in item.devices)
            sheet.box("psd", left - 180, low - 300, right + 180, high + 300)


def sa_trunks(rows, instances, taps, top, bottom, levels, zoned, islands, core_straps, partners, decoded, columns,
              spans, joins):
    trunks, groups, links = [], [], []

    def g(row, index):
        return rows[row].gate_tracks[index]

    def s(row, index):
        return rows[row].sd_tracks[index]

    def carrying(net, names, which="g"):
        found = []
        for name in names:
            tracks = rows[name].gate_tracks if which == "g" else rows[name].sd_tracks
            found += [track for track in tracks if net in track.nets and track not in found]
        return found

    def add(*group):
        trunks.extend(group)
        groups.append(list(group))

    # Supply straps: the first stage's own at its edge, the outer ones for the unit gates, the tails,
    # the drivers and the ties. The first stage's tracks stop at its straps, clear of the drivers
    # beside it. Its straps run on past the tails, where they screen the pair sources from the trim
    # inputs.
    tails = [r for r in rows if r.startswith("tail")]
    drivers = [r for r in rows if r.startswith("drivers")]
    unit_gates = [r for r in rows if r.startswith("gates")]
    core = [r for r in rows if r not in tails + drivers + unit_gates]
    core_tracks = [track for name in core for track in rows[name].tracks] + [taps[0].track, taps[1].track]
    outer_tracks = [track for name in unit_gates + tails + drivers for track in rows[name].tracks]
    outer_tracks += [tap.track for tap in taps + islands]
    straps = [(core_tracks, "vdd", core_straps[0]), (core_tracks, "vss", core_straps[1]),
              (outer_tracks, "vdd", STRAP_VDD), (outer_tracks, "vss", STRAP_VSS)]
    for every, net, x in straps:
        for side in (-1, 1):
            hooks = [track for track in every if any(name == net and where in (0, side) for name, where in track.points)
                     or (net in track.through and not track.points)]
            hooks = [track for track in hooks if fits_track(track, net, side * x)]
            for track in hooks:
                track.add(net, side * x)
            trunks.append(Trunk(net, hooks, side * x, ends=[top, bottom], fixed=True))

    # Unit gates' outputs, each in its gate's column down to its units. Beside the first stage
    # they run on Metal3, screened by its straps, and under it on Metal5.
    for net, partner in partners.items():
        for side, name in ((1, net), (-1, partner)):
            x = columns[net]
            hooks = carrying(name, unit_gates, "s") + carrying(name, tails)
            for track in hooks:
                track.add(name, side * x)
            trunks.append(Trunk(name, hooks, side * x, fixed=True, metal=3 if x > core_straps[1] else 5, static=True))

    # decode outputs, from the decode gate's two rows to its inverter's input between them
    for net, (x, partner) in decoded.items():
        for side, name in ((1, net), (-1, partner)):
            hooks = carrying(name, unit_gates, "s") + carrying(name, unit_gates)
            for track in hooks:
                track.add(name, side * x)
            trunks.append(Trunk(name, hooks, side * x, fixed=True, static=True))

    # centre trunks
    trunks.append(Trunk("tl", carrying("tl", ["switch"] + [r for r in rows if r.startswith("tail")], "s"), 0, fixed=True))
    trunks.append(Trunk("saeb", [g("reset", 1), s("latch", 0)], 0, fixed=True))
    for trunk in trunks[-2:]:
        for track in trunk.hooks:
            track.add(trunk.net, 0)

    # Inputs, with their crossing under the lower input row. The inputs pass the latch on Metal5,
    # because on Metal3 beside the latch trunks they took 2.2 fF from the latch node (extracted).
    # Both inputs' trunks reach the lower crossing track, so that each runs as far beside the pair's sources.
    y_top = top
    y_cross = g("input_lower", 3).y
    add(Trunk("inp", [g("input_upper", 0), g("input_lower", 2)], -1260, ends=[y_top, y_cross], metal=5),
        Trunk("inn", [g("input_upper", 0), g("input_lower", 3)], 1260, ends=[y_top, y_cross], metal=5))
    add(Trunk("inn", [g("input_lower", 3), g("input_lower", 0)], -840, ends=[y_cross]),
        Trunk("inp", [g("input_lower", 2), g("input_lower", 0)], 840, ends=[y_cross]))

    # First-stage nodes, one trunk on each side and a link between them. The trunks stand 0.63 um
    # off the sense-enable trunk between them, which carried 14 fF from fn and fp at 0.42 um.
    y_fn, y_fp = levels["fn"], levels["fp"]
    upper_hooks = [s("reset", 0), g("control_upper", 0), s("control_lower", 0), g("latch", 0), s("input_upper", 0)]
    lower_hooks = [s("control_upper", 0), g("control_lower", 0), s("input_lower", 0), g("switch", 0)]
    first = (Trunk("fn", upper_hooks, -FIRST_NODE, ends=[y_fn]), Trunk("fp", upper_hooks, FIRST_NODE, ends=[y_fp]))
    second = (Trunk("fp", lower_hooks, -SECOND_NODE, ends=[y_fp]), Trunk("fn", lower_hooks, SECOND_NODE, ends=[y_fn]))
    add(*first)
    add(*second)

    # latch nodes and output buffers
    y_outp, y_outn = levels["outp"], levels["outn"]
    drains = (Trunk("latchp", [s("reset", 0), s("latch", 0)], -840, ends=[y_outp]),
              Trunk("latchn", [s("reset", 0), s("latch", 0)], 840, ends=[y_outn]))
    gates = (Trunk("latchn", [g("reset", 0), g("latch", 0)], -420, ends=[y_outn]),
             Trunk("latchp", [g("reset", 0), g("latch", 0)], 420, ends=[y_outp]))
    add(*drains)
    add(*gates)
    buffer_in = (Trunk("latchn", [g("reset", 0), g("latch", 0)], SECOND_NODE + 630, ends=[y_outn]),
                 Trunk("latchp", [g("reset", 0), g("latch", 0)], -SECOND_NODE - 630, ends=[y_outp]))
    middle = (Trunk("midn", [s("reset", 0), g("reset", 0), s("latch", 0), g("latch", 0)], 4200),
              Trunk("midp", [s("reset", 0), g("reset", 0), s("latch", 0), g("latch", 0)], -4200))
    buffer_out = (Trunk("outn", [s("reset", 0), s("latch", 0)], 5040, ends=[y_outn]),
                  Trunk("outp", [s("reset", 0), s("latch", 0)], -5040, ends=[y_outp]))
    for group in (buffer_in, middle, buffer_out):
        add(*group)

    # sense enable and its bus
    y_sae = levels["sae"]
    sae_tracks = [g("source_reset", 0), g("reset", 0)] + carrying("sae", ["latch", "switch"])
    sae_tracks += carrying("sae", ["input_upper", "input_lower"], "s")
    enable = (Trunk("sae", sae_tracks, -SAE_TRUNK, ends=[y_sae]), Trunk("sae", sae_tracks, SAE_TRUNK, ends=[y_sae]))
    add(*enable)
    add(Trunk("saeb", [s("reset", 0), g("reset", 1)], -SECOND_NODE),
        Trunk("saeb", [s("reset", 0), g("reset", 1)], SECOND_NODE))

    # pair sources, with the far quarter's source linked across below the switches' gates, where
    # both links lie as far from the input tracks
    y_sp, y_sn = levels["sp"], levels["sn"]
    sources = [s("source_reset", 0), s("input_upper", 1), s("switch", 0)]
    sources += carrying("sp", tails, "s")
    outer = (Trunk("sp", sources, -(core_straps[0] - 630), ends=[y_sp]),
             Trunk("sn", sources, core_straps[0] - 630, ends=[y_sn]))
    inner = (Trunk("sn", [s("input_lower", 1)], -2100, ends=[y_sn]),
             Trunk("sp", [s("input_lower", 1)], 2100, ends=[y_sp]))
    add(*outer)
    add(*inner)
    add(Trunk("vss", [s("switch", 0), taps[1].track], -840), Trunk("vss", [s("switch", 0), taps[1].track], 840))

    # Trim drivers. Their outputs and the half-step unit's gate run on Metal5, out of reach of the
    # switching Metal3 trunks beside them: on Metal3, sp beside b0 and b1 and sae beside b1 made
    # the two small bits 14 % weak, and every fourth step 3.3 mV at tt (extracted trimdac). Each
    # inverter's input comes from the amplifier's foot on Metal5, over the unit gates' Metal3, or
    # across the first stage on Metal4 from the output of its partner on the other side. An output
    # that the unit gates under the first stage take ends over its tie, where Metal4 joins it to a
    # short trunk over those gates.
    outputs, inputs, heights, mirrored_net = {}, {}, {}, {}
    for p_row, n_row, _, crossing in zoned:
        heights.update(crossing)
        names = [finger.name[:-1] for device in n_row.devices for finger in device.fingers if device.x > 0]
        for name in dict.fromkeys(names):
            pair_out, pair_in = [], []
            left_net, right_net = (instances[device].pin("d") for device in (mirrored(f"{name}n"), f"{name}n"))
            mirrored_net[left_net], mirrored_net[right_net] = right_net, left_net
            for device_name in (mirrored(f"{name}n"), f"{name}n"):
                device = instances[device_name]
                net, gate = device.pin("d"), device.pin("g")
                strip = next(x for row_device in n_row.devices for x, _, _, strip_net in row_device.strips
                             if strip_net == net)
                centre = next((left + right) // 2 for row_device in n_row.devices
                              for left, right, gate_net in row_device.gates if gate_net == gate)
                hooks = carrying(net, tails) + [n_row.sd_tracks[0], p_row.sd_tracks[0]]
                ends = [crossing[net]] if net in crossing else []
                if net in joins or mirrored_net[net] in joins:
                    ends.append(joins.get(net, joins.get(mirrored_net[net])))
                elif net in spans or mirrored_net[net] in spans:
                    hooks += carrying(net, unit_gates)
                outputs[net] = Trunk(net, hooks, round(strip / PITCH) * PITCH, ends=ends, metal=5, driver=True)
                if gate in crossing:
                    inputs[gate] = Trunk(gate, [p_row.gate_tracks[0]], round(centre / PITCH) * PITCH,
                                         ends=[crossing[gate]], driver=True)
                else:
                    inputs[gate] = Trunk(gate, [p_row.gate_tracks[0]], round(centre / PITCH) * PITCH,
                                         lands=[bottom + MIN_LENGTH // 2], metal=5, driver=True)
                pair_out.append(outputs[net])
                pair_in.append(inputs[gate])
            add(*pair_out)
            add(*pair_in)

    # inputs of the unit gates under the first stage
    for net, y in joins.items():
        if net not in outputs or mirrored_net.get(net) not in outputs:
            fail(f"no trim driver on this amplifier's sides gives the unit gates' input {net}")
        low, high = spans[net]
        pair = (Trunk(mirrored_net[net], carrying(mirrored_net[net], unit_gates), -(low + high) // 2, ends=[y],
                      static=True),
                Trunk(net, carrying(net, unit_gates), (low + high) // 2, ends=[y], static=True))
        for trunk in pair:
            add(trunk)
        links += [(trunk.net, y, [outputs[trunk.net], trunk]) for trunk in pair]

    links += [("fn", y_fn, [first[0], second[1]]), ("fp", y_fp, [second[0], first[1]]),
              ("latchp", y_outp, [buffer_in[1], drains[0], gates[1]]),
              ("latchn", y_outn, [gates[0], drains[1], buffer_in[0]]),
              ("outp", y_outp, [-EDGE, buffer_out[1]]), ("outn", y_outn, [buffer_out[0], EDGE]),
              ("sae", y_sae, [-EDGE, enable[0], enable[1], EDGE]),
              ("sp", y_sp, [outer[0], inner[1]]), ("sn", y_sn, [inner[0], outer[1]])]
    links += [(net, y, [outputs[net], inputs[net]]) for net, y in heights.items()]
    return trunks, groups, links


# ---------------------------------------------------------------------------
# Column
# ---------------------------------------------------------------------------
ENTRY = ["bla", "blba", "vddarray", "blb", "blbb"]   # the array's track order, 1 um apart
BITLINE_PITCH = 1000
INPUT_LINE   = STRAP_VSS + 3 * EDGE_PITCH           # lower amplifier's inputs on Metal5, then its outputs
SCREEN_LINE  = STRAP_VSS + 2 * EDGE_PITCH
OUTPUT_LINES = (STRAP_VSS + EDGE_PITCH, INPUT_LINE)  # upper and lower amplifier
STATIC_LINES = (STRAP_VSS, STRAP_VSS + EDGE_PITCH, SCREEN_LINE)
WELL_SPACE = 2450             # precharge PMOS to the amplifier's tie, the wells 2.2 um off its nBuLay (NBL.d)
INPUT_TRUNK = 1260            # the amplifier's input trunks

# Port B's bitlines pass the upper amplifier on Metal5 at the column edges and carry about 6 fF
# more wire than port A's. Port A's bitlines make up the difference in open stubs on Metal5 beside
# the head of the upper amplifier, each between two grounded lines. Unscreened, the stubs took
# 1.3 fF from port B's edge lines, and the drivers' trunks beside them differ from side to side.
# Stubs down past the lower amplifier would add about 20 fF, because they first pass the upper
# one. The length sets the balance (extracted).
STUB_LINE    = STRAP_VDD
STUB_SCREENS = (STRAP_VDD - PITCH, STRAP_VSS)
STUB_LENGTH  = 12000
STUB_HOOK    = 1000           # link to the bitline trunk, above the amplifier
STUB_RISE    = 2500           # stub above its link


def column_instances():
    instances = COLUMN["instances"]
    amplifiers = sorted(name for name, instance in instances.items() if instance.model == "sa")
    precharge = ["Xpa1", "Xpa2", "Xpa3", "Xpb1", "Xpb2", "Xpb3"]
    placed = set(amplifiers) | set(precharge)
    if amplifiers != ["Xsaa", "Xsab"]:
        fail(f"spice/colrd.spice must hold the amplifiers Xsaa and Xsab, not {amplifiers}")
    if set(instances) - placed:
        fail(f"the placement leaves out instances of spice/colrd.spice: {', '.join(sorted(set(instances) - placed))}")
    if placed - set(instances):
        fail(f"the placement names instances that spice/colrd.spice lacks: {', '.join(sorted(placed - set(instances)))}")
    ports = {name: dict(zip(SA["ports"], instances[name].nodes)) for name in amplifiers}
    return instances, ports


def precharge_rows(instances, bla, blb, blbb, supply):
    counts = {name: 1 for name in instances}
    port_b = Row("precharge_b", [
        (chain(instances, supply, ["Xpb1"]), "Xpb1", 0, False),
        (chain(instances, blb, ["Xpb3"]), "Xpb3", 300, False),
        (chain(instances, blbb, ["Xpb2"]), "Xpb2", 300, False),
    ], True, [instances["Xpb1"].pin("g") + "*"], [f"{blb} {blbb}", f"{supply}*"])
    port_b.build(counts, instances, mirror=False)
    for device in port_b.devices:
        device.x += BITLINE_PITCH * 3 // 2
    port_a = Row("precharge_a", [
        (chain(instances, bla, ["Xpa3"]), "Xpa3", 0, "single"),
        (chain(instances, instances["Xpa2"].pin("d"), ["Xpa2"]), "Xpa2", 300, False),
    ], True, [instances["Xpa1"].pin("g") + "*"], [f"{bla} {instances['Xpa2'].pin('d')}", f"{supply}*"])
    port_a.build(counts, instances)
    return port_a, port_b


def build_column():
    instances, ports = column_instances()
    sheet = Sheet("colrd")
    upper, lower = ports["Xsaa"], ports["Xsab"]
    entry = {net: (index - 2) * BITLINE_PITCH for index, net in enumerate(ENTRY)}
    bla, blba, blb, blbb = upper["inp"], upper["inn"], lower["inp"], lower["inn"]
    if [bla, blba, blb, blbb] != [ENTRY[0], ENTRY[1], ENTRY[3], ENTRY[4]]:
        fail("the amplifiers' inputs are not the bitlines of the array's track order")
    supply = instances["Xpa1"].pin("s")
    pre_a, pre_b = instances["Xpa1"].pin("g"), instances["Xpb1"].pin("g")

    # bitline entry on Metal2, and port B's precharge while its pair is still side by side
    for net in ENTRY:
        sheet.vwire("metal2", entry[net], 0, -650 - CAP, net)
        sheet.via(2, entry[net], -650, net)
        sheet.label("metal2", entry[net], -100, net)
    port_a, port_b = precharge_rows(instances, bla, blb, blbb, supply)
    y_pre_b = -1300
    port_b.put(sheet, y_pre_b - 400, instances)
    port_b.wire(sheet)
    well_tie = Taps("ntap1", supply, -3000, 3000)
    well_tie.put(sheet, port_b.bottom - 420)

    # swizzle: port B out to the column edges, port A about the centre line. A supply wire screens
    # port A's turns from port B's, and dummies give each outer bitline the supply neighbour that the
    # inner one has on its way in.
    y_out = well_tie.bottom - 700
    y_screen = y_out - 840
    y_blba = y_screen - 840
    y_bla = y_blba - 840
    for x in (-3 * BITLINE_PITCH, 3 * BITLINE_PITCH):
        sheet.vwire("metal3", x, -650 - CAP, y_screen - CAP, supply)
        sheet.via(3, x, y_screen, supply)
    link(sheet, supply, y_screen, -3 * BITLINE_PITCH, 3 * BITLINE_PITCH)
    sheet.via(3, 0, y_screen, supply)
    turn = {blb: y_out, blbb: y_out, blba: y_blba, bla: y_bla}
    target = {blb: -INPUT_LINE, blbb: INPUT_LINE, bla: -INPUT_TRUNK, blba: INPUT_TRUNK}
    for net in (bla, blba, blb, blbb):
        link(sheet, net, turn[net], entry[net], target[net])
        sheet.via(3, entry[net], turn[net], net)
        sheet.via(3 if net in (bla, blba) else 4, target[net], turn[net], net)

    # port A's precharge, mirror-symmetric like the amplifier below it
    y_pre_a = y_bla - 700
    port_a.put(sheet, y_pre_a - 400, instances)
    port_a.wire(sheet)
    devices = port_a.devices + port_b.devices
    sheet.box("nwell", -3400, min(d.bottom for d in devices) - 400, 3400, max(d.top for d in devices) + 400)
    for row in (port_a, port_b):
        sheet.box("psd", min(d.left for d in row.devices) - 180, min(d.bottom for d in row.devices) - 300,
                  max(d.right for d in row.devices) + 180, max(d.top for d in row.devices) + 300)

    trunks = []
    for net in (blb, blbb):
        trunks.append(Trunk(net, [port_b.sd_tracks[0]], entry[net], ends=[-650, turn[net]], fixed=True))
    trunks.append(Trunk(bla, [], entry[bla], ends=[-650, turn[bla]], fixed=True))
    trunks.append(Trunk(blba, [], entry[blba], ends=[-650, turn[blba]], fixed=True))
    y_amplifier = min(d.bottom for d in port_a.devices) - WELL_SPACE
    for net in (bla, blba):
        trunks.append(Trunk(net, [port_a.sd_tracks[0]], target[net], ends=[turn[net], y_amplifier], fixed=True))
    trunks.append(Trunk(supply, [port_b.sd_tracks[1], port_a.sd_tracks[1], well_tie.track], 0, ends=[-650],
                        fixed=True))
    trunks.append(Trunk(pre_b, [port_b.gate_tracks[0]], entry[blb] + BITLINE_PITCH // 2, ends=[y_pre_b], fixed=True))
    for side in (-1, 1):
        trunks.append(Trunk(pre_a, [port_a.gate_tracks[0]], side * 630, ends=[y_pre_a], fixed=True))
    for trunk in trunks:
        for track in trunk.hooks:
            track.add(trunk.net, trunk.x)
    draw_trunks(sheet, trunks)
    draw_tracks(sheet, port_a.tracks + port_b.tracks + [well_tie.track], "precharge")
    for net, y, xs in ((pre_b, y_pre_b, [entry[blb] + BITLINE_PITCH // 2]), (pre_a, y_pre_a, [-630, 630])):
        sheet.hwire("metal4", y, -HALF_WIDTH, HALF_WIDTH, net)
        for x in xs:
            sheet.via(3, x, y, net)
        sheet.label("metal4", -HALF_WIDTH + 200, y, net)

    # amplifiers
    passing = build_sa(SA["instances"], probe=True)
    amplifier, order, sa_top, sa_bottom, sa_trunks_, sa_links = build_sa(SA["instances"], avoid=passing)
    y_upper = y_amplifier
    sheet.place(amplifier.cell, 0, y_upper)

    # open stubs on port A's bitlines
    y_hook = y_amplifier + STUB_HOOK
    y_stub = (y_hook + STUB_RISE, y_hook + STUB_RISE - STUB_LENGTH)
    y_jumper = y_stub[1] - 600
    for net, y, xs in sa_links:
        reach = max(abs(x) for x in xs) + CAP + SPACE2
        if reach > STUB_SCREENS[0] - CAP and abs(y_upper + y - y_jumper) < WIRE + SPACE2:
            fail(f"the stubs' ground jumper meets the upper amplifier's {net} link "
                 f"at y = {(y_upper + y) / 1000:.2f} um")
    for net in (bla, blba):
        side = 1 if target[net] > 0 else -1
        link(sheet, net, y_hook, target[net], side * STUB_LINE)
        sheet.via(3, target[net], y_hook, net)
        sheet.via(4, side * STUB_LINE, y_hook, net)
        sheet.vwire("metal5", side * STUB_LINE, y_stub[0], y_stub[1], net)
        for x in STUB_SCREENS:
            sheet.vwire("metal5", side * x, y_stub[0] + PITCH, y_jumper - CAP, "vss")
            sheet.via(4, side * x, y_jumper, "vss")
        link(sheet, "vss", y_jumper, side * STUB_SCREENS[0], side * STUB_SCREENS[1])
        sheet.via(3, side * STRAP_VSS, y_jumper, "vss")

    channel = y_upper + sa_bottom - 600
    trims = [trunk for trunk in sa_trunks_ if trunk.net.startswith("trim") or trunk.net == "tm"]
    trims.sort(key=lambda trunk: trunk.x)
    if len(trims) > 2 * len(STATIC_LINES):
        fail(f"the upper amplifier's {len(trims)} trim inputs outnumber the lines at the column's edges")
    # Each edge takes three lines, the innermost line for the innermost trunk. A side with more
    # trunks than lines sends its inner ones across the channel to the other edge.
    line_of = {}
    for side, group in ((-1, trims[:len(STATIC_LINES)][::-1]), (1, trims[len(STATIC_LINES):])):
        for trunk, x in zip(group, STATIC_LINES):
            line_of[trunk.net] = side * x

    # jogs that do not overlap share a height
    levels, jogs = [], {}
    for trunk in sorted(trims, key=lambda t: -abs(line_of[t.net] - t.x)):
        span = (min(trunk.x, line_of[trunk.net]) - CAP - SPACE2, max(trunk.x, line_of[trunk.net]) + CAP + SPACE2)
        index = next((index for index, level in enumerate(levels)
                      if all(span[1] < low or span[0] > high for low, high in level)), len(levels))
        if index == len(levels):
            levels.append([])
        levels[index].append(span)
        jogs[trunk.net] = channel - PITCH * index
    y_inputs = channel - PITCH * len(levels) - 600
    y_lower = y_inputs - 900
    sheet.place(amplifier.cell, 0, y_lower)
    bottom = y_lower + sa_bottom - 1700

    # The lower amplifier's inputs pass the upper one on Metal5 at the edges, which took 4.4 fF
    # off each against Metal3 beside the screen, and come in under the outputs on Metal1.
    for net, x in ((blb, -INPUT_TRUNK), (blbb, INPUT_TRUNK)):
        side = 1 if x > 0 else -1
        sheet.box("metal2", side * (STRAP_VSS - 150), y_inputs - 350, side * (OUTPUT_LINES[0] + 250), y_inputs + 350, "vss")
        sheet.via(2, side * STRAP_VSS, y_inputs, "vss")
        sheet.vwire("metal5", target[net], turn[net] + CAP, y_inputs - CAP, net)
        sheet.stack(1, 5, target[net], y_inputs, net)
        sheet.hwire("metal1", y_inputs, min(target[net], x) - CAP, max(target[net], x) + CAP, net, width=WIRE)
        sheet.stack(1, 3, x, y_inputs, net)
        sheet.vwire("metal3", x, y_inputs - CAP, y_lower, net)

    # the upper amplifier's trim inputs past the lower one on Metal5, over the edge lines
    for trunk in trims:
        net, y, x = upper[trunk.net], jogs[trunk.net], line_of[trunk.net]
        sheet.vwire("metal3", trunk.x, y_upper + sa_bottom, y - CAP, net)
        link(sheet, net, y, trunk.x, x)
        sheet.via(3, trunk.x, y, net)
        sheet.via(4, x, y, net)
        sheet.vwire("metal5", x, bottom, y + CAP, net)
        if trunk.net != "tm":
            sheet.label("metal5", x, bottom + 200, net)
    for trunk in trims:
        net = lower[trunk.net]
        if trunk.net == "tm":
            y = bottom + 600
            sheet.vwire("metal3", trunk.x, y_lower + sa_bottom, y - CAP, net)
            link(sheet, net, y, trunk.x, line_of["tm"])
            sheet.via(3, trunk.x, y, net)
            sheet.via(4, line_of["tm"], y, net)
            sheet.label("metal5", line_of["tm"], bottom + 200, net)
        else:
            sheet.vwire("metal3", trunk.x, y_lower + sa_bottom, bottom, net)
            sheet.label("metal3", trunk.x, bottom + 200, net)

    # outputs down the edges, sense-enable buses across the column
    for base, names, line in ((y_upper, upper, OUTPUT_LINES[0]), (y_lower, lower, OUTPUT_LINES[1])):
        for net, y, xs in sa_links:
            if net in ("outp", "outn"):
                side = -1 if net == "outp" else 1
                link(sheet, names[net], base + y, side * EDGE, side * line)
                sheet.via(3, side * line, base + y, names[net])
                sheet.vwire("metal3", side * line, bottom, base + y + CAP, names[net])
                sheet.label("metal3", side * line, bottom + 200, names[net])
            if net == "sae" and len(xs) == 4:
                sheet.hwire("metal4", base + y, -HALF_WIDTH, HALF_WIDTH, names[net])
                sheet.label("metal4", -HALF_WIDTH + 200, base + y, names[net])

    # supply straps through the gaps
    for net, x in (("vdd", STRAP_VDD), ("vss", STRAP_VSS)):
        for side in (-1, 1):
            sheet.vwire("metal3", side * x, y_upper + sa_bottom, y_lower, net)
            sheet.vwire("metal3", side * x, y_lower + sa_bottom, bottom, net)
        sheet.label("metal3", -x, bottom + 200, net)

    # A grounded line screens port B's inputs from the upper amplifier's outputs, which otherwise
    # put 0.75 fF on each input across 3 um (extracted), and the two ports' outputs from each other.
    y_tie = y_out - 1400
    for side in (-1, 1):
        x = side * SCREEN_LINE
        sheet.vwire("metal3", x, bottom, y_tie + CAP, "vss")
        sheet.vwire("metal3", side * STRAP_VSS, y_tie - CAP, y_upper, "vss")
        link(sheet, "vss", y_tie, side * STRAP_VSS, x)
        sheet.via(3, x, y_tie, "vss")
        sheet.via(3, side * STRAP_VSS, y_tie, "vss")
    return sheet, (2 * HALF_WIDTH, -bottom)


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
def picture(path):
    view = pya.LayoutView()
    view.load_layout(str(OUT), 0)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), 360, 1200)
    note = b"Comment\x00Generated by spice/colrd_layout.py (make layout-png); do not edit."
    chunk = struct.pack(">I", len(note)) + b"tEXt" + note + struct.pack(">I", zlib.crc32(b"tEXt" + note))
    data = Path(path).read_bytes()
    end = data.rindex(b"IEND") - 4
    Path(path).write_bytes(data[:end] + chunk + data[end:])


def main():
    sheet, (width, height) = build_column()
    OUT.parent.mkdir(parents=True, exist_ok=True)
    LAYOUT.write(str(OUT))
    print(f"colrd_layout: wrote {OUT}, {width / 1000:.2f} um wide and {height / 1000:.2f} um tall")
    if PNG:
        picture(PNG)
        print(f"colrd_layout: wrote {PNG}")


main()
