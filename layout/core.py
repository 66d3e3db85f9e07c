# Drawn core of imara-pulse

import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "core.gds")
BLOCKS = ["analog/core.spice", "analog/input_mirror.spice", "analog/discharge_mirror.spice", "analog/integ_cap.spice"]
TOP = "core"
MIRROR = "xmirror."
DISCHARGE = "xdischarge."

# Name a unit here (such as "xref") to override the reference unit found from the netlist
REFERENCE_UNIT = None

# Draw each dummy as a whole unit stack, and put one segment at both ends of the mirror rows.
# LVS drops both kinds, because every terminal of a dummy is on one net.
DUMMY_STACK = True
MIRROR_DUMMIES = True

# floorplan, in nm
TIE_PITCH = 12000          # most NMOS band height between substrate ties, well inside LU.b
STRIP_GAP = 900
ISLAND_GAP = 3000          # between wells of different nets, NW.b1 with room
WELL_GAP = 2500            # between an NWell group and NMOS rows
BAND_GAP = 450
TRACK_PITCH = 440          # 0.2 um lines at the wide-line space of Metal2 to Metal5
SPINE_PITCH = 480
MIN_ROW = 40000
CAP_GAP = 2700             # between MIM plates: 1.5 um of Metal5 space beside the wide bottom plates

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0), "metal4_text": (50, 25),
}


def nm(microns):
    return int(round(microns * 1000 / 5)) * 5


def fail(message):
    print(f"core.py: error: {message}", file=sys.stderr)
    sys.exit(1)


class Canvas:
    """Top cell, kit PCells and plain shapes."""

    def __init__(self):
        kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
        if not os.path.isdir(kit):
            fail(f"no IHP SG13G2 KLayout library under {kit} (set PDK_ROOT)")
        sys.path.append(kit)
        sys.path.append(os.path.join(kit, "pycell4klayout-api", "source", "python"))
        import sg13g2_pycell_lib  # noqa: F401

        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(TOP)
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pcells = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                fail(f"the kit has no PCell {name}")
            self.pcells[key] = cell
        return self.pcells[key]

    def boxes(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layers[layer]))
        return sorted((p.bbox() for p in region.each()), key=lambda b: (b.left, b.bottom))

    def place(self, cell, x, y):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layers[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layers[layer]).insert(db.Text(text, db.Trans(x, y)))


class Terminal:
    """A point on Metal1 that the router lifts to the Metal3 track of its net."""

    def __init__(self, net, x, y):
        self.net, self.x, self.y = net, x, y


class Strip:
    """MOS devices in series on one diffusion with one gate net, or a tie."""

    def __init__(self, kind, devices, nets, gate, bulk, name):
        self.kind, self.devices, self.nets, self.gate, self.bulk, self.name = kind, devices, nets, gate, bulk, name
        self.w = nm(devices[0].um("w")) if devices else 0
        self.stub = 0
        self.x = 0

    @property
    def tie(self):
        return self.kind in ("ptap", "ntap")

    def flip(self):
        self.devices = self.devices[::-1]
        self.nets = self.nets[::-1]

    def geometry(self, canvas):
        """Width, and height above the diffusion bottom, from the kit PCells."""
        if self.tie:
            self.width, self.top, self.height = self.length, 300, 300
            return
        self.cells = [canvas.pcell(self.kind, w=d.params["w"], l=d.params["l"], ng="1") for d in self.devices]

        # abut the devices on their shared contact columns
        activ = [canvas.boxes(cell, "activ") for cell in self.cells]
        self.pitches = [max(b.right for b in boxes) - 300 for boxes in activ]
        self.top = max(b.top for b in activ[0])
        self.gate_top = canvas.boxes(self.cells[0], "gatpoly")[0].top
        self.gates, x = [], 0
        for cell, pitch in zip(self.cells, self.pitches):
            gate = canvas.boxes(cell, "gatpoly")[0]
            self.gates.append((x + gate.left, x + gate.right))
            x += pitch
        self.columns = [150 + sum(self.pitches[:i]) for i in range(len(self.cells) + 1)]

        # Contact the gate bar over the longest gate, or on a stub left of the strip
        # where every gate is too short to keep its via clear of the column vias.
        longest = max(self.gates, key=lambda g: g[1] - g[0])
        centre = sum(longest) // 2
        if min(abs(centre - c) for c in self.columns) >= TRACK_PITCH:
            self.gate_via = centre
        else:
            self.stub, self.gate_via = 700, -550
        self.width = self.stub + self.columns[-1] + 150
        self.height = self.top + 500

    def draw(self, canvas, x0, y0, external):
        """Draw with the diffusion bottom at y0 and return the terminals."""
        if self.tie:
            canvas.box("activ", x0, y0, x0 + self.length, y0 + 300)
            if self.kind == "ptap":
                canvas.box("psd", x0 - 30, y0 - 30, x0 + self.length + 30, y0 + 330)
            count = max(1, (self.length + 40) // 340)
            start = x0 + (self.length - (count * 340 - 180)) // 2
            for i in range(count):
                canvas.box("cont", start + i * 340, y0 + 70, start + i * 340 + 160, y0 + 230)
            canvas.box("metal1", x0 + 20, y0 + 20, x0 + self.length - 20, y0 + 280)
            return [Terminal(self.nets[0], x0 + self.length - 240, y0 + 150)]

        origin = x = x0 + self.stub
        for cell, pitch in zip(self.cells, self.pitches):
            canvas.place(cell, x, y0)
            x += pitch

        # draw the gate bar
        left = x0 + 100 if self.stub else origin + self.gates[0][0]
        right = origin + self.gates[-1][1]
        canvas.box("gatpoly", left, y0 + max(self.gate_top - 50, self.top + 70), right, y0 + self.top + 500)
        count = max(1, (right - left + 20) // 360)
        start = left + (right - left - (count * 360 - 200)) // 2
        for i in range(count):
            canvas.box("cont", start + i * 360, y0 + self.top + 270, start + i * 360 + 160, y0 + self.top + 430)
        canvas.box("metal1", left, y0 + self.top + 220, right, y0 + self.top + 480)
        terminals = [Terminal(self.gate, origin + self.gate_via, y0 + self.top + 350)]

        # collect the leaving columns, patch the narrow ones
        middle = y0 + (self.w // 2 if self.w >= 300 else 150)
        for net, column in zip(self.nets, self.columns):
            if net in external:
                terminals.append(Terminal(net, origin + column, middle))
            elif 160 * (self.w if self.w >= 300 else 260) < 90000:
                canvas.box("metal1", origin + column - 145, middle - 160, origin + column + 145, middle + 160)
        return terminals


def tie(kind, net, length):
    strip = Strip(kind, [], [net], None, net, f"{kind}:{net}")
    strip.length = length
    return strip


def find_chains(devices, ports):
    """Series MOS chains, joined at nodes that touch nothing but the two diffusions."""
    touches = {}
    for device in devices:
        for index, net in enumerate(device.nets):
            touches.setdefault(net, []).append((device, index))
    mos = [d for d in devices if d.kind in ("nmos", "pmos")]
    for device in mos:
        if device.params.get("ng", "1") != "1" or device.params.get("m", "1") != "1":
            fail(f"{device.name}: ng and m must be 1 (repeat the instance instead)")

    # link devices of one kind, width, gate and bulk
    links = {d.name: [] for d in mos}
    for net, users in touches.items():
        if net in ports or len(users) != 2 or any(index not in (0, 2) for _, index in users):
            continue
        (a, _), (b, _) = users
        if a is not b and a.kind == b.kind and a.params["w"] == b.params["w"] and a.nets[1] == b.nets[1] and a.nets[3] == b.nets[3]:
            links[a.name].append((b, net))
            links[b.name].append((a, net))

    # walk each chain from one end
    chains, seen = [], set()
    for device in mos:
        if device.name in seen or len(links[device.name]) == 2:
            continue
        ends = links[device.name]
        entry = device.nets[2] if ends and ends[0][1] == device.nets[0] else device.nets[0]
        order, nets, previous, current = [], [entry], None, device
        while current is not None:
            seen.add(current.name)
            order.append(current)
            nets.append(current.nets[2] if current.nets[0] == nets[-1] else current.nets[0])
            step = [d for d, n in links[current.name] if n == nets[-1] and d is not previous]
            previous, current = current, (step[0] if step else None)
        chains.append(Strip(device.kind, order, nets, device.nets[1], device.nets[3], device.name))
    if len(seen) != len(mos):
        fail("a loop of series devices cannot be drawn as a chain")
    return chains


def split(strip, parts):
    size = len(strip.devices)
    cuts = [round(i * size / parts) for i in range(parts + 1)]
    return [Strip(strip.kind, strip.devices[a:b], strip.nets[a:b + 1], strip.gate, strip.bulk, f"{strip.name}/{i}")
            for i, (a, b) in enumerate(zip(cuts, cuts[1:]))]


def dummy_of(strip, net, name, segments):
    devices = [spice.Device(f"{name}.{i}", strip.kind, [net] * 4, strip.devices[0].params) for i in range(segments)]
    return Strip(strip.kind, devices, [net] * (segments + 1), net, net, name)


def orient(strip, left_net):
    """Turn a strip so that left_net is its left end, where it is an end."""
    if strip.nets[-1] == left_net and strip.nets[0] != left_net:
        strip.flip()


class Unit:
    def __init__(self, parts, cascode, drain, stem, index):
        self.parts, self.cascode, self.drain, self.stem, self.index = parts, cascode, drain, stem, index


def find_units(chains, ports, ground):
    """Discharge units: stack chains on the common gate, grouped by instance name, each with its cascode."""
    order = {}
    for chain in chains:
        for device in chain.devices:
            order[device.name] = device.index

    discharge = [c for c in chains if c.name.startswith(DISCHARGE)]
    dummies = [c for c in discharge if len(set(c.nets + [c.gate, c.bulk])) == 1]
    active = [c for c in discharge if c not in dummies]
    weight = {}
    for chain in active:
        if chain.kind == "nmos":
            weight[chain.gate] = weight.get(chain.gate, 0) + len(chain.devices)
    if not weight:
        fail("the discharge mirror holds no NMOS")
    stack_gate = max(weight, key=weight.get)
    stacks = [c for c in active if c.kind == "nmos" and c.gate == stack_gate]

    def first(chain):
        return min(order[d.name] for d in chain.devices)

    def cascodes_on(net):
        if net == ground or sum(net in c.nets for c in chains) != 2:
            return []
        return [c for c in active if c not in stacks and len(c.devices) == 1 and net in (c.nets[0], c.nets[-1])
                and c.gate != stack_gate]

    # A range switch shared by several units cuts every stack into parts, so the
    # parts of one unit are found by instance name (xu2s1 to xu2s9), not by wiring.
    groups = {}
    for chain in stacks:
        stems = {re.sub(r"\d+$", "", d.name) for d in chain.devices}
        if len(stems) != 1:
            fail(f"{chain.name}: one stack holds devices of several units ({sorted(stems)})")
        groups.setdefault(stems.pop(), []).append(chain)

    units = []
    for stem, parts in groups.items():
        bottom = [c for c in parts if ground in (c.nets[0], c.nets[-1])]
        if len(bottom) != 1:
            fail(f"{stem}: a unit needs exactly one stack part on {ground}")
        orient(bottom[0], ground)
        parts = bottom + sorted((c for c in parts if c is not bottom[0]), key=lambda c: -first(c))
        last = parts[-1]
        if len(parts) > 1 and cascodes_on(last.nets[0]) and not cascodes_on(last.nets[-1]):
            last.flip()
        above = cascodes_on(last.nets[-1])
        if len(above) > 1:
            fail(f"{stem}: more than one cascode on {last.nets[-1]}")
        cascode = above[0] if above else None
        if cascode:
            orient(cascode, last.nets[-1])
        drain = cascode.nets[-1] if cascode else last.nets[-1]
        units.append(Unit(parts, cascode, drain, stem, first(parts[0])))
    units.sort(key=lambda u: u.index)

    # find the reference unit, which drains into a port that nothing else in the core touches
    if REFERENCE_UNIT:
        found = [u for u in units if u.stem.startswith(DISCHARGE + REFERENCE_UNIT.lower())]
        if len(found) != 1:
            fail(f"REFERENCE_UNIT {REFERENCE_UNIT} names {len(found)} units")
    else:
        found = [u for u in units if u.drain in ports and sum(u.drain in c.nets for c in chains) == 1
                 and not any(u.drain == c.gate for c in chains)]
    reference = found[0] if len(found) == 1 else None
    return units, reference, dummies, stacks


def centroid_order(units, reference):
    """Keep the netlist order if it centres the reference and every unit on one slot, else make one."""
    count = len(units)
    centre = (count - 1) / 2
    if reference is not None:
        slot = units.index(reference)
        others = [i for i, u in enumerate(units) if u is not reference]
        if slot == centre and sum(others) / len(others) == centre:
            return units, "netlist"

    # put the reference at the centre, the smallest drain classes beside it
    classes = {}
    for unit in units:
        if unit is not reference:
            classes.setdefault(unit.drain, []).append(unit)
    queue = ([reference] if reference else []) + [u for group in sorted(classes.values(), key=len) for u in group]
    slots = sorted(range(count), key=lambda s: (abs(s - centre), s))
    placed = [None] * count
    for slot, unit in zip(slots, queue):
        placed[slot] = unit
    return placed, "own"


def plan(devices, ports):
    """Rows of strips: unit array, steering row, mirror pair, the rest, and the capacitors."""
    for index, device in enumerate(devices):
        device.index = index
    chains = find_chains(devices, ports)
    grounds = {d.nets[3] for d in devices if d.kind == "nmos"}
    if len(grounds) != 1:
        fail(f"every NMOS must sit on one substrate net, found {sorted(grounds)}")
    ground = grounds.pop()
    # Put the shared well on the supply port that most PMOS sit on. Every other PMOS gets a well of its own.
    wells = {}
    for device in devices:
        if device.kind == "pmos" and device.nets[3] in ports:
            wells[device.nets[3]] = wells.get(device.nets[3], 0) + 1
    if not wells:
        fail("no PMOS has its well on a port")
    supply = max(wells, key=wells.get)

    # order the discharge array
    units, reference, dummies, stacks = find_units(chains, ports, ground)
    order, source = centroid_order(units, reference)
    segments = sum(len(p.devices) for p in units[0].parts)
    sample = units[0].parts[0].devices[0]
    print(f"core.py: {len(units)} discharge units of {segments} x {sample.params['w']}/{sample.params['l']}, "
          f"reference {reference.stem if reference else 'not found'}, {len(dummies)} dummies, {source} order")
    for name, members in (("reference", [reference] if reference else []), ("other units", [u for u in order if u is not reference])):
        if members:
            print(f"core.py: centroid of the {name}: slot {sum(order.index(u) for u in members) / len(members):.2f} of {len(order)}")
    half = len(dummies) // 2
    ends = [[dummy_of(d, d.nets[0], f"{d.name}.row", segments) if DUMMY_STACK else d] for d in dummies]
    array = ends[:half] + [list(u.parts) for u in order] + ends[half:]

    # split the mirror pair ABBA over two rows
    cascodes = {u.cascode.name for u in units if u.cascode}
    rest = [c for c in chains if c not in dummies and c not in stacks and c.name not in cascodes]
    pmos = [c for c in rest if c.name.startswith(MIRROR) and c.kind == "pmos" and len(c.devices) > 1]
    longest = max((len(c.devices) for c in pmos), default=0)
    pair = [c for c in pmos if len(c.devices) == longest]
    if len(pair) != 2 or pair[0].gate != pair[1].gate:
        fail("the input mirror must hold exactly two longest PMOS stacks on one gate")
    rest = [c for c in rest if c not in pair]
    a, b = (split(c, 2) for c in pair)
    for part in a + b:
        orient(part, supply)
    mirror_rows = [[a[0], b[0]], [b[1], a[1]]]
    if MIRROR_DUMMIES:
        for i, row in enumerate(mirror_rows):
            row.insert(0, dummy_of(row[0], supply, f"{MIRROR}dummy{i}l", 1))
            row.append(dummy_of(row[0], supply, f"{MIRROR}dummy{i}r", 1))

    # Gather every cascode in one row with the steering pairs, so that each steered
    # node is one short track with no spine along the array. Cascodes of one node
    # share their drain columns in pairs.
    steering, classes, sensitive, switching = [], {}, set(), set()
    for unit in units:
        classes.setdefault(unit.drain, []).append(unit)
    for drain in sorted(classes, key=lambda n: (classes[n][0] is not reference, len(classes[n]), n)):
        row = [u.cascode for u in classes[drain] if u.cascode]
        for left, right in zip(row[::2], row[1::2]):
            steering.append(Strip(left.kind, left.devices + right.devices, [left.nets[0], drain, right.nets[0]],
                                  left.gate, left.bulk, left.name))
        if len(row) % 2:
            steering.append(row[-1])
        for switch in sorted((c for c in rest if c.kind == "nmos" and drain in (c.nets[0], c.nets[-1])), key=lambda c: c.name):
            orient(switch, drain)
            steering.append(switch)
            sensitive.add(drain)
            switching.add(switch.gate)
    rest = [c for c in rest if c not in steering]

    return dict(array=array, steering=steering, sensitive=sensitive, switching=switching, mirror=mirror_rows,
                nmos=sorted((c for c in rest if c.kind == "nmos"), key=lambda c: c.name),
                pmos=[c for c in rest if c.kind == "pmos" and c.bulk == supply],
                islands=[c for c in rest if c.kind == "pmos" and c.bulk != supply],
                caps=[d for d in devices if d.kind == "cmim"], ground=ground, supply=supply)


class Band:
    """One row of strips over its own Metal3 tracks."""

    def __init__(self, strips, well=False, islands=False):
        self.strips, self.well, self.islands = strips, well, islands
        self.align = "left"

    def gaps(self):
        if not self.islands:
            return [0] + [STRIP_GAP] * (len(self.strips) - 1)
        return [0] + [ISLAND_GAP if s.tie else 450 for s in self.strips[1:]]

    def width(self):
        return sum(s.width for s in self.strips) + sum(self.gaps())


def pack(strips, limit):
    bands, row = [], []
    for strip in strips:
        if row and Band(row + [strip]).width() > limit:
            bands.append(Band(row))
            row = []
        row.append(strip)
    return bands + ([Band(row)] if row else [])


def with_ties(bands, kind, net, width):
    """Tie rows below, above and between the bands, at most TIE_PITCH of rows apart."""
    out, height = [Band([tie(kind, net, width)])], 0
    for band in bands:
        if height + band.height + BAND_GAP > TIE_PITCH:
            out.append(Band([tie(kind, net, width)]))
            height = 0
        out.append(band)
        height += band.height + BAND_GAP
    return out + [Band([tie(kind, net, width)])]


def symmetric_ties(bands, kind, net, width):
    """Tie rows in a pattern that mirrors about the middle band, so that the array keeps its centroid."""
    most = max(1, TIE_PITCH // (bands[0].height + BAND_GAP))
    groups = -(-len(bands) // most)
    while len(bands) % groups % 2 and groups % 2 == 0:
        groups += 1
    base, extra = divmod(len(bands), groups)
    sizes = [base] * groups
    if extra % 2:
        sizes[groups // 2] += 1
    for i in range(extra // 2):
        sizes[groups // 2 - 1 - i] += 1
        sizes[groups - groups // 2 + i] += 1
    out, start = [Band([tie(kind, net, width)])], 0
    for size in sizes:
        out += bands[start:start + size] + [Band([tie(kind, net, width)])]
        start += size
    return out


def size_band(band, external, guarded, sensitive, switching, ports):
    """Nets, track slots and height of a band."""
    nets = []
    for strip in band.strips:
        for net in strip.nets[:1] if strip.tie else [strip.gate] + [n for n in strip.nets if n in external]:
            if net not in nets:
                nets.append(net)
    band.nets = nets

    # Put the steered nodes and the integration node on the lowest tracks, which keeps
    # their risers short, each with an empty track above it to cut the coupling
    band.slots = []
    for net in sorted((n for n in nets if n in guarded), key=lambda n: n not in sensitive):
        band.slots += [net, None]

    # Keep the steering gates off the tracks beside the cascode sources. A steering edge
    # couples onto its neighbour track, and charge pushed onto a cascode source while
    # the pair points at integ stays in the packet, while the charge of the opposite edge
    # goes to vdump. Inner nets come first, then the driven ports, an empty track and
    # the steering gates.
    quiet = [n for n in nets if n not in guarded and n not in switching]
    band.slots += [n for n in quiet if n not in ports] + [n for n in quiet if n in ports]
    loud = [n for n in nets if n in switching and n not in guarded]
    if loud:
        band.slots += [None] + loud
    band.height = max(max(s.height for s in band.strips) + 500, len(band.slots) * TRACK_PITCH + 300)


def activ_box(strip, band):
    y0 = band.y + 400
    return strip.x + strip.stub, y0, strip.x + strip.width, y0 + strip.top


def compose(canvas, floor, ports):
    strips = [s for row in floor["array"] + floor["mirror"] for s in row]
    strips += floor["steering"] + floor["nmos"] + floor["pmos"] + floor["islands"]
    for strip in strips:
        strip.geometry(canvas)

    # find the nets that leave their strip
    count = {net: 1 for net in ports}
    for strip in strips:
        uses = [strip.gate] + list(set(strip.nets)) + [n for n in set(strip.nets) if strip.nets.count(n) > 1]
        for net in uses + ([strip.bulk] if strip in floor["islands"] else []):
            count[net] = count.get(net, 0) + 1
    for net in [n for d in floor["caps"] for n in d.nets]:
        count[net] = count.get(net, 0) + 1
    external = {n for n, c in count.items() if c > 1}

    guarded = floor["sensitive"] | {d.nets[0] for d in floor["caps"] if d.nets[0] in ports}

    # Stack the NMOS rows, the supply well and the islands. Every row of the unit array
    # gets one pitch, so that the centroid of the rows is the centroid of the slots.
    def sized(bands):
        for band in (b for b in bands if not hasattr(b, "nets")):
            for strip in band.strips:
                if strip.tie:
                    strip.geometry(canvas)
            size_band(band, external, guarded, floor["sensitive"], floor["switching"], ports)
        return bands

    array = sized([Band(row) for row in floor["array"]])
    pitch = max(b.height for b in array)
    for band in array:
        band.height = pitch
    limit = max([b.width() for b in array] + [Band(r).width() for r in floor["mirror"]] + [MIN_ROW])
    nmos = sized(pack(floor["nmos"], limit) + [Band(floor["steering"])])
    nmos_width = max(b.width() for b in array + nmos)
    for band in nmos:
        band.align = "right"
    sequence = with_ties(nmos, "ptap", floor["ground"], nmos_width)[:-1]
    sequence += symmetric_ties(array, "ptap", floor["ground"], nmos_width) + ["gap"]
    pmos = sized([Band(row) for row in floor["mirror"]] + pack(floor["pmos"], limit))
    well = with_ties(pmos, "ntap", floor["supply"], max(b.width() for b in pmos))
    for band in well:
        band.well = True
    sequence += well
    if floor["islands"]:
        islands = Band([s for strip in floor["islands"] for s in (tie("ntap", strip.bulk, 600), strip)], islands=True)
        islands.align = "right"
        sequence += ["gap", islands]
    sized([b for b in sequence if b != "gap"])

    # place the bands
    bands, y = [], 0
    for band in sequence:
        if band == "gap":
            y += WELL_GAP
            continue
        band.y = y
        y += band.height + BAND_GAP
        bands.append(band)

    # draw the strips
    right_edge = 0
    for band in bands:
        x = nmos_width - band.width() if band.align == "right" else 0
        band.terminals = []
        for strip, gap in zip(band.strips, band.gaps()):
            x += gap
            strip.x = x
            band.terminals += strip.draw(canvas, x, band.y + 400, external)
            x += strip.width
        right_edge = max(right_edge, x)

    # give a spine to nets between bands, ports and plates
    where, cap_nets = {}, [n for d in floor["caps"] for n in d.nets]
    for band in bands:
        for net in band.nets:
            where.setdefault(net, set()).add(band.y)
    spine_nets = [n for n in sorted(where, key=lambda n: (n in cap_nets, n)) if len(where[n]) > 1 or n in ports or n in cap_nets]
    spine_nets += [n for n in dict.fromkeys(cap_nets) if n not in spine_nets]
    slots = []
    for net in spine_nets:
        slots += [None, net, None] if net in guarded else [net]
    spine_x = {net: right_edge + 1500 + i * SPINE_PITCH for i, net in enumerate(slots) if net}
    reach = {net: [] for net in spine_nets}

    # Lift every terminal to its track. Landing pads stay under 0.3 um wide, so no Metal1 is a
    # wide line (M1.e), and tracks and spines keep the wide-line space of Metal2 to Metal4.
    for band in bands:
        terminals = sorted(band.terminals, key=lambda t: t.x)
        for left, right in zip(terminals, terminals[1:]):
            if right.x - left.x < TRACK_PITCH:
                fail(f"terminals of {left.net} and {right.net} are {right.x - left.x} nm apart at y = {band.y} nm")
        track = {net: band.y + 250 + i * TRACK_PITCH for i, net in enumerate(band.slots) if net}
        for terminal in terminals:
            ty = track[terminal.net]
            canvas.box("metal1", terminal.x - 145, terminal.y - 160, terminal.x + 145, terminal.y + 160)
            canvas.box("via1", terminal.x - 95, terminal.y - 95, terminal.x + 95, terminal.y + 95)
            low = min(terminal.y, ty) - 145
            canvas.box("metal2", terminal.x - 100, low, terminal.x + 100, max(max(terminal.y, ty) + 145, low + 720))
            canvas.box("via2", terminal.x - 95, ty - 95, terminal.x + 95, ty + 95)
        for net, ty in track.items():
            xs = [t.x for t in terminals if t.net == net]
            if net in spine_x:
                xs.append(spine_x[net])
                canvas.box("via3", spine_x[net] - 95, ty - 95, spine_x[net] + 95, ty + 95)
                reach[net].append(ty)
            low = min(xs) - 145
            canvas.box("metal3", low, ty - 100, max(max(xs) + 145, low + 720), ty + 100)

    # draw the supply well and the island wells
    group = [b for b in bands if b.well]
    boxes = [activ_box(s, b) for b in group for s in b.strips]
    canvas.box("nwell", min(b[0] for b in boxes) - 400, min(b[1] for b in boxes) - 400,
               max(b[2] for b in boxes) + 400, max(b[3] for b in boxes) + 400)
    for band in bands:
        if band.islands:
            for well_tie, strip in zip(band.strips[::2], band.strips[1::2]):
                left, right = activ_box(well_tie, band), activ_box(strip, band)
                canvas.box("nwell", left[0] - 400, min(left[1], right[1]) - 400, right[2] + 400, max(left[3], right[3]) + 400)

    # draw capacitors, spines and port labels
    x_cap = right_edge + 1500 + len(slots) * SPINE_PITCH + 2500
    for net, ys in draw_caps(canvas, cap_block(floor["caps"], x_cap, y), spine_x, x_cap).items():
        reach[net] += ys
    for net, x in spine_x.items():
        if not reach[net]:
            fail(f"net {net} has a spine but nothing on it")
        low = min(reach[net]) - 145
        high = max(max(reach[net]) + 145, low + 720)
        canvas.box("metal4", x - 100, low, x + 100, high)
        if net in ports:
            canvas.label("metal4_text", net, x, (low + high) // 2)
    missing = [p for p in ports if p not in spine_x]
    if missing:
        fail(f"ports without metal: {', '.join(missing)}")
    return bands


def cap_rows(caps, columns):
    """Rows of at most `columns` capacitors, each row on one pair of nets."""
    groups = {}
    for device in caps:
        groups.setdefault(tuple(device.nets), []).append(device)
    return [group[i:i + columns] for group in groups.values() for i in range(0, len(group), columns)]


def cap_block(caps, x_cap, height):
    """Rows of capacitors that give the smallest bounding box with the transistor rows."""
    best = None
    for columns in range(1, len(caps) + 1):
        rows = cap_rows(caps, columns)
        block_height = sum(max(nm(d.um("l")) for d in row) + CAP_GAP for row in rows)
        block_width = max(sum(nm(d.um("w")) + CAP_GAP for d in row) for row in rows)
        area = (x_cap + block_width) * max(height, block_height)
        if best is None or area < best[0]:
            best = (area, rows)
    return best[1] if best else []


def draw_caps(canvas, rows, spine_x, x_cap):
    """MIM capacitors in rows; the first of each row is strapped on Metal5 to the spines, the rest bridged to it."""
    reach, y = {}, 600
    for row in rows:
        top_net, bottom_net = row[0].nets
        length = nm(row[0].um("l"))
        if length < 6000 or min(nm(d.um("w")) for d in row) < 6000:
            fail(f"{row[0].name}: a capacitor under 6 x 6 um leaves no room for its straps")
        x = x_cap
        for index, device in enumerate(row):
            width = nm(device.um("w"))
            canvas.place(canvas.pcell("cmim", w=device.params["w"], l=device.params["l"]), x, y)
            if index:
                # bridge both plates to the left neighbour
                canvas.box("topmetal1", x - CAP_GAP + 285 - 1000, y + nm(length / 2000) - 820, x + 1285, y + nm(length / 2000) + 820)
                canvas.box("metal5", x - CAP_GAP + 500, y + nm(length / 2000) - 1000, x - 500, y + nm(length / 2000) + 1000)
            x += width + CAP_GAP

        # strap the bottom plate
        yb = y + nm(length / 4000)
        canvas.box("metal5", spine_x[bottom_net] - 145, yb - 200, x_cap - 400, yb + 200)
        canvas.box("via4", spine_x[bottom_net] - 95, yb - 95, spine_x[bottom_net] + 95, yb + 95)
        reach.setdefault(bottom_net, []).append(yb)

        # strap the top plate through a Metal5 island clear of the bottom plate
        yt = y + nm(3 * length / 4000)
        island = x_cap - 1800
        canvas.box("metal5", island - 500, yt - 500, island + 500, yt + 500)
        canvas.box("topvia1", island - 210, yt - 210, island + 210, yt + 210)
        canvas.box("topmetal1", island - 630, yt - 820, x_cap + 1285, yt + 820)
        canvas.box("metal5", spine_x[top_net] - 145, yt - 200, island, yt + 200)
        canvas.box("via4", spine_x[top_net] - 95, yt - 95, spine_x[top_net] + 95, yt + 95)
        reach.setdefault(top_net, []).append(yt)
        y += max(nm(d.um("l")) for d in row) + CAP_GAP
    return reach


def main():
    try:
        subckts = spice.read([os.path.join(ROOT, p) for p in BLOCKS])
        devices, skipped = spice.flatten(subckts, TOP)
    except spice.NetlistError as error:
        fail(str(error))
    ports = subckts[TOP].ports
    print(f"core.py: {len(devices)} devices from {', '.join(BLOCKS)}")
    if skipped:
        print(f"core.py: wire loads not drawn: {', '.join(skipped)}")

    # Write through a temporary file, so that a failed run leaves no partial GDS behind
    canvas = Canvas()
    bands = compose(canvas, plan(devices, ports), ports)
    box = canvas.top.bbox()
    print(f"core.py: {len(bands)} rows, {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    temporary = OUTPUT[:-4] + ".part.gds"
    canvas.layout.write(temporary)
    os.replace(temporary, OUTPUT)
    print(f"core.py: wrote {os.path.relpath(OUTPUT, ROOT)}")
    write_lvs_schematics()


def write_lvs_schematics():
    """Copy the drawn blocks' netlists without their estimated wire loads, for lvs.

    The whole-circuit schematic runs keep the wire loads (Cw_ lines) in the blocks, but lvs
    refuses them as ideal elements, and the extraction brings the real wiring instead.
    """
    folder = os.path.join(os.path.dirname(OUTPUT), "schematic")
    os.makedirs(folder, exist_ok=True)
    for block in BLOCKS:
        with open(os.path.join(ROOT, block)) as source:
            kept = [line for line in source if not line.startswith("Cw_")]
        target = os.path.join(folder, os.path.basename(block))
        with open(target, "w") as copy:
            copy.write("".join(kept))
        print(f"core.py: wrote {os.path.relpath(target, ROOT)}")


if __name__ == "__main__":
    main()
