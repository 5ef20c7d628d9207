import fractions
import math
import os
import re
import sys

import pya

LAYERS = {
    'activ': (1, 0), 'psd': (14, 0), 'poly': (5, 0), 'cont': (6, 0), 'nwell': (31, 0),
    'm1': (8, 0), 'v1': (19, 0), 'm2': (10, 0), 'v2': (29, 0), 'm3': (30, 0),
    'v3': (49, 0), 'm4': (50, 0), 'v4': (66, 0), 'm5': (67, 0),
    'tv1': (125, 0), 'tm1': (126, 0),
}
PIN = {'m1': 8, 'm2': 10, 'm3': 30, 'm4': 50}

MODELS = {'sg13_lv_nmos': 'nmos', 'sg13_lv_pmos': 'pmos', 'cap_cmim': 'cmim', 'rppd': 'rppd', 'rsil': 'rsil'}
ROLES = {'nmos': 'dgsb', 'pmos': 'dgsb', 'cmim': ['top', 'bottom'], 'rppd': ['a', 'b', 'bulk'], 'rsil': ['a', 'b', 'bulk']}
RAIL = {'nmos': 'VSS', 'pmos': 'VDD'}

SCALE = {'t': 1e12, 'g': 1e9, 'meg': 1e6, 'k': 1e3, 'm': 1e-3, 'u': 1e-6, 'n': 1e-9, 'p': 1e-12, 'f': 1e-15}

# ROUTING PITCHES (um)
PAD1 = 0.31          # Metal1 landing pad, also meets the 0.09 um2 minimum area
PAD = 0.40           # Metal2 to Metal4 landing pad, 0.144 um2 minimum area
STUB = 0.30          # vertical Metal2 drop
TRACK = 0.30         # horizontal Metal3 track
TRACK_PITCH = 0.80
TRUNK = 0.40         # vertical Metal4 between channels
SUPPLY_TRUNK = 1.00
RAIL_WIDTH = 1.00
RING_WIDTH = 1.00
ITEM_GAP = 0.50
COLUMN_GAP = 2.00
CAP_MARGIN = 1.00    # keeps TopMetal1 of neighbouring capacitors 1.64 um apart
TIE_REACH = 15.0     # N+ active reaching higher over its rail gets a second tie above (LU.b: 20 um)


def snap(value, grid=0.005):
    return round(value / grid) * grid


def size_um(text):
    match = re.fullmatch(r'([-+0-9.eE]+)(meg|[tgkmunpf])?', text.lower())
    if not match:
        raise ValueError('cannot read size %r' % text)
    value = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    return round(value * 1e6, 6)


# NETLIST

class Device:
    def __init__(self, name, kind, nets, params):
        self.name = name
        self.kind = kind
        self.nets = nets
        self.w = size_um(params['w'])
        self.l = size_um(params['l'])
        self.ng = int(params.get('ng', '1'))
        if 'm' in params and params['m'] != '1':
            raise ValueError('%s: m is not drawn, repeat the instance' % name)


def read_subckt(path, cell):
    lines = []
    for raw in open(path):
        line = raw.split(';')[0].split('$')[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith('*'):
            continue
        if stripped.startswith('+') and lines:
            lines[-1] += ' ' + stripped[1:]
        else:
            lines.append(stripped)

    ports = None
    devices = {}
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if ports is None:
            if key == '.subckt' and words[1] == cell:
                ports = [word for word in words[2:] if '=' not in word]
            continue
        if key.startswith('.ends'):
            break
        if key.startswith('c'):
            continue  # plain capacitors are wire-load estimates, not drawn
        if not key.startswith('x'):
            raise ValueError('%s: no PCell for %s' % (path, words[0]))
        plain = [word for word in words[1:] if '=' not in word]
        params = dict(word.split('=', 1) for word in words[1:] if '=' in word)
        model = plain[-1]
        if model not in MODELS:
            raise ValueError('%s: model %s has no PCell here' % (words[0], model))
        kind = MODELS[model]
        nets = dict(zip(ROLES[kind], plain[:-1]))
        devices[words[0]] = Device(words[0], kind, nets, params)
    if ports is None:
        raise ValueError('%s: no .subckt %s' % (path, cell))
    return ports, devices


# DRAWING

class Canvas:
    def __init__(self, cell):
        self.layout = pya.Layout()
        self.layout.technology_name = 'sg13g2'
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.m4_used = []

    def box(self, layer, x0, y0, x1, y1):
        shape = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.shapes(self.index[layer]).insert(shape)
        if layer == 'm4':
            self.m4_used.append(shape)

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def via(self, level, x, y):
        lower = 'm%d' % level
        upper = 'm%d' % (level + 1)
        self.square(lower, x, y, PAD1 if level == 1 else PAD)
        self.square('v%d' % level, x, y, 0.19)
        self.square(upper, x, y, PAD)

    def stack(self, x, y, low, high):
        for level in range(low, high):
            self.via(level, x, y)

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, 'SG13_dev', params)
        if cell is None:
            raise RuntimeError('PCell %s %s not made' % (name, params))
        trans = pya.DCplxTrans(1.0, 0, False, snap(x, 0.01), snap(y, 0.01))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell

    def shapes(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.index[layer])).merged()
        boxes = [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]
        return sorted(boxes, key=lambda box: (box.left, box.bottom))

    def substrate_tie(self, y, width):
        # Metal1 overlaps the ring at both ends
        self.pcell('ptap1', {'w': '%gu' % snap(width + 3.0, 0.01), 'l': '1u'}, -1.5, y)
        self.box('m1', -2.5, y, width + 2.5, y + RAIL_WIDTH)

    def label(self, layer, net, x, y):
        self.top.shapes(self.layout.layer(PIN[layer], 25)).insert(pya.DText(net, snap(x), snap(y)))
        pin = self.layout.layer(PIN[layer], 2)
        self.top.shapes(pin).insert(pya.DBox(snap(x - 0.1), snap(y - 0.1), snap(x + 0.1), snap(y + 0.1)))


# PLACED ITEMS
# Every item measures itself before any row is placed, so that its terminals are known early.
# A terminal is (net, dx, dy), a Metal2 pad relative to the item's origin. MOS and resistor rows
# reach the channel above them, rows of capacitors alone the channel below.

class Mos:
    def __init__(self, device, fingers, nets, split=1):
        self.device = device
        self.fingers = fingers
        self.nets = nets
        self.split = split
        self.kind = device.kind

    def params(self):
        width = self.device.w * self.fingers / self.device.ng / self.split
        finger = width / self.fingers
        if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
            raise ValueError('%s: finger of %g um draws without contacts' % (self.device.name, finger))
        return {'w': '%gu' % round(width, 4), 'l': '%gu' % self.device.l, 'ng': str(self.fingers)}

    def measure(self, canvas):
        cell = canvas.layout.create_cell(self.kind, 'SG13_dev', self.params())
        act = self.active = canvas.shapes(cell, 'activ')[0]
        self.stripes = canvas.shapes(cell, 'm1')
        self.gate = (-0.55, act.top + 0.23)
        self.drain_bus = (act.top + 0.22, act.top + 0.50)
        self.source_bus = (act.bottom - 0.50, act.bottom - 0.22)
        self.drain_end = self.stripes[-1].right + 0.4

        rail = RAIL[self.kind]
        drains = self.stripes[1::2]
        self.terminals = []
        self.diode = self.nets['g'] == self.nets['d']
        if self.nets['g'] != rail and not self.diode:
            self.terminals.append((self.nets['g'], self.gate[0], self.gate[1] + 0.5))
        if self.nets['d'] != rail:
            # a wide device takes its drain from the middle, which keeps the channel track short
            drain_x = drains[len(drains) // 2].center().x if len(drains) >= 2 else self.drain_end
            self.terminals.append((self.nets['d'], drain_x, sum(self.drain_bus) / 2))
        if self.nets['s'] != rail:
            self.terminals.append((self.nets['s'], self.stripes[0].center().x, sum(self.source_bus) / 2))

        self.left = self.gate[0] - 0.2
        self.right = self.drain_end + 0.2
        self.top = act.top + 1.0
        self.bottom = act.bottom - 0.6

    def draw(self, canvas, x, y, rail_top):
        canvas.pcell(self.kind, self.params(), x, y)
        rail = RAIL[self.kind]

        # gate bar and contact
        gate_x = x + self.gate[0]
        gate_y = y + self.gate[1]
        canvas.box('poly', gate_x - 0.15, gate_y - 0.15, x + self.stripes[-1].left, gate_y + 0.15)
        canvas.square('cont', gate_x, gate_y, 0.16)
        canvas.box('m1', gate_x - PAD1 / 2, gate_y - PAD1 / 2, gate_x + PAD1 / 2, gate_y + 0.655)
        if self.nets['g'] == rail:
            canvas.box('m1', gate_x - PAD1 / 2, rail_top, gate_x + PAD1 / 2, gate_y)

        # drain bus above the active area
        bus0 = y + self.drain_bus[0]
        bus1 = y + self.drain_bus[1]
        end = x + self.drain_end
        drains = self.stripes[1::2]
        canvas.box('m1', x + drains[0].left, bus0, end + PAD1 / 2, bus1)
        if self.diode:
            canvas.box('m1', gate_x - PAD1 / 2, bus0, x + drains[0].right, bus1)
        for stripe in drains:
            canvas.box('m1', x + stripe.left, y + stripe.top - 0.01, x + stripe.right, bus1)
        if self.nets['d'] == rail:
            canvas.box('m1', end - PAD1 / 2, rail_top, end + PAD1 / 2, bus1)

        # sources straight down to the rail, or onto a bus below the active area
        sources = self.stripes[0::2]
        if self.nets['s'] == rail:
            for stripe in sources:
                canvas.box('m1', x + stripe.left, rail_top, x + stripe.right, y + stripe.bottom + 0.01)
        else:
            bus0 = y + self.source_bus[0]
            bus1 = y + self.source_bus[1]
            canvas.box('m1', x + sources[0].left, bus0, x + sources[-1].right, bus1)
            for stripe in sources:
                canvas.box('m1', x + stripe.left, bus0, x + stripe.right, y + stripe.bottom + 0.01)

        for _, dx, dy in self.terminals:
            canvas.via(1, x + dx, y + dy)


class Cap:
    def __init__(self, device):
        self.device = device
        self.kind = 'cmim'
        self.side = 1   # tabs above the plate, or below it (-1)

    def params(self):
        return {'w': '%gu' % self.device.w, 'l': '%gu' % self.device.l}

    def measure(self, canvas):
        cell = canvas.layout.create_cell('cmim', 'SG13_dev', self.params())
        plate = self.plate = canvas.shapes(cell, 'm5')[0]
        upper = self.upper = canvas.shapes(cell, 'tm1')[0]
        edge = plate.top if self.side > 0 else plate.bottom

        # The PCell draws TopMetal1 narrower than 1.64 um on small plates, so there the tab covers
        # it. On larger plates the tab stays inside the plate's width, since a step beside it
        # would also be under 1.64 um.
        self.narrow = upper.width() < 1.64
        top_x = upper.center().x if self.narrow else upper.right - 0.82
        self.bottom_tab = (plate.left + 0.3, edge + self.side * 0.8)
        self.top_tab = (top_x, edge + self.side * 2.0)
        nets = self.device.nets
        self.terminals = [(nets['bottom'],) + self.bottom_tab, (nets['top'],) + self.top_tab]

        self.left = plate.left - CAP_MARGIN
        self.right = plate.right + CAP_MARGIN
        self.top = plate.top + (2.8 if self.side > 0 else 0.0)
        self.bottom = plate.bottom - (2.8 if self.side < 0 else 0.0)

    def draw(self, canvas, x, y, rail_top):
        canvas.pcell('cmim', self.params(), x, y)
        plate = self.plate.moved(x, y)
        upper = self.upper.moved(x, y)
        side = self.side
        edge = plate.top if side > 0 else plate.bottom

        # bottom plate: Metal5 tab, stacked down to Metal2
        bottom_x = x + self.bottom_tab[0]
        bottom_y = y + self.bottom_tab[1]
        canvas.box('m5', plate.left, edge - side * 0.1, plate.left + 0.6, bottom_y + side * 0.3)
        canvas.via(4, bottom_x, bottom_y)
        canvas.stack(bottom_x, bottom_y, 2, 4)

        # top plate: TopMetal1 tab, down through a Metal5 island
        top_x = x + self.top_tab[0]
        top_y = y + self.top_tab[1]
        if self.narrow:
            start = upper.bottom if side > 0 else upper.top
        else:
            start = upper.top - 0.5 if side > 0 else upper.bottom + 0.5
        canvas.box('tm1', top_x - 0.82, start, top_x + 0.82, top_y + side * 0.65)
        canvas.square('m5', top_x, top_y, 0.64)
        canvas.square('tv1', top_x, top_y, 0.42)
        canvas.via(4, top_x, top_y)
        canvas.stack(top_x, top_y, 2, 4)


class Resistor:
    # Drawn lying down (the PCell turned by 270 degrees), so a long body adds width, not row height.
    def __init__(self, device):
        self.device = device
        self.kind = device.kind
        if device.nets['bulk'] != 'VSS':
            raise ValueError('%s: resistor bulk must be VSS' % device.name)

    def params(self):
        return {'w': '%gu' % self.device.w, 'l': '%gu' % self.device.l, 'b': '0'}

    def measure(self, canvas):
        cell = canvas.layout.create_cell(self.kind, 'SG13_dev', self.params())
        turn = pya.DCplxTrans(1.0, 270, False, 0, self.device.w)
        heads = sorted((head.transformed(turn) for head in canvas.shapes(cell, 'm1')), key=lambda box: box.left)
        outline = cell.dbbox().transformed(turn)
        self.lift = 0.3 - outline.bottom
        nets = self.device.nets
        self.terminals = [(net, head.center().x, head.center().y + self.lift)
                          for net, head in zip((nets['a'], nets['b']), heads)]
        self.left = outline.left - 0.2
        self.right = outline.right + 0.2
        self.top = outline.top + self.lift + 0.6
        self.bottom = 0.0

    def draw(self, canvas, x, y, rail_top):
        cell = canvas.layout.create_cell(self.kind, 'SG13_dev', self.params())
        trans = pya.DCplxTrans(1.0, 270, False, snap(x, 0.01), snap(y + self.lift + self.device.w, 0.01))
        canvas.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        for _, dx, dy in self.terminals:
            canvas.via(1, x + dx, y + dy)


# BLOCK

class Block:
    def __init__(self, cell, netlist, near=()):
        self.cell = cell
        self.near = {net: order for order, net in enumerate(near)}
        self.ports, self.devices = read_subckt(netlist, cell)

    def items(self, rows):
        placed = {}
        built = []
        for row in rows:
            groups = [[]]
            for entry in row:
                if entry == '|':
                    groups.append([])
                    continue
                # NAME:3 is three of the device's fingers, NAME/2 half of its width in a PCell of its own
                dummy = entry.startswith('dummy:')
                name, _, split = (entry[6:] if dummy else entry).partition('/')
                name, _, count = name.partition(':')
                if name not in self.devices:
                    sys.stderr.write('note: %s is not in the netlist, left out\n' % name)
                    continue
                device = self.devices[name]
                fingers = int(count) if count else device.ng
                split = int(split) if split else 1
                if dummy:
                    rail = RAIL[device.kind]
                    groups[-1].append(Mos(device, fingers, {role: rail for role in 'dgsb'}, split))
                    continue
                placed[name] = placed.get(name, 0) + fractions.Fraction(fingers, device.ng * split)
                groups[-1].append(self.item(device, fingers, split))
            if any(groups):
                built.append(groups)

        for name, device in self.devices.items():
            if name in placed and placed[name] != 1:
                raise ValueError('%s: %s of the device placed' % (name, placed[name]))

        # devices new to the netlist go into rows of their own kind at the top
        extra = {}
        for name, device in self.devices.items():
            if name not in placed:
                sys.stderr.write('note: %s not in the placement, added to a spare row\n' % name)
                group = 'pmos' if device.kind == 'pmos' else 'nmos' if device.kind in ('nmos', 'rppd', 'rsil') else 'cmim'
                extra.setdefault(group, []).append(self.item(device, device.ng, 1))
        built.extend([items] for items in extra.values())
        return built

    def item(self, device, fingers, split):
        if device.kind in ('nmos', 'pmos'):
            bulk = RAIL[device.kind]
            if device.nets['b'] != bulk:
                raise ValueError('%s: bulk must be %s' % (device.name, bulk))
            return Mos(device, fingers, device.nets, split)
        if fingers != device.ng or split != 1:
            raise ValueError('%s: only MOS devices are split' % device.name)
        if device.kind == 'cmim':
            return Cap(device)
        return Resistor(device)

    def build(self, rows, out):
        canvas = Canvas(self.cell)
        rows = self.items(rows)
        facing = []
        for number, groups in enumerate(rows):
            items = [item for group in groups for item in group]
            down = number > 0 and all(item.kind == 'cmim' for item in items)
            facing.append(-1 if down else 1)
            for item in items:
                if down:
                    item.side = -1
                item.measure(canvas)

        # groups split by '|' line up in columns across the rows
        columns = [0.0]
        width = 0.0
        for groups in rows:
            for number, items in enumerate(groups):
                span = sum(item.right - item.left for item in items) + ITEM_GAP * (len(items) - 1)
                if len(groups) == 1:
                    width = max(width, span)
                    continue
                if number == len(columns):
                    columns.append(0.0)
                columns[number] = max(columns[number], span)
        starts = [sum(columns[:number]) + COLUMN_GAP * number for number in range(len(columns))]
        width = math.ceil(max(width, starts[-1] + columns[-1]) * 100) / 100

        placed = []
        for groups in rows:
            row = []
            for start, group in zip(starts, groups):
                x = start
                for item in group:
                    x = snap(x - item.left, 0.01)
                    row.append((item, x))
                    x += item.right + ITEM_GAP
            placed.append(row)

        self.tracks = {}    # net -> [[y, x0, x1]]
        self.rails = {}     # net -> [y]
        rising = []         # terminals of the last row still to reach a channel
        floor = 0.0
        for number, row in enumerate(placed):
            items = [item for item, _ in row]
            kinds = {item.kind for item in items}
            if 'pmos' in kinds and 'nmos' in kinds:
                raise ValueError('row %d mixes NMOS and PMOS' % number)

            if facing[number] < 0:
                falling = [(net, x + dx, dy, item, x) for item, x in row for net, dx, dy in item.terminals]
                track_y, top = self.channel(canvas, floor, rising, falling)
                baseline = snap(top, 0.01)
                for item, x in row:
                    item.draw(canvas, x, snap(baseline - item.bottom, 0.01), None)
                for net, drop_x, dy, item, x in falling:
                    drop_y = snap(baseline - item.bottom, 0.01) + dy
                    canvas.box('m2', drop_x - STUB / 2, track_y[net], drop_x + STUB / 2, drop_y)
                    canvas.via(2, drop_x, track_y[net])
                rising = []
                floor = baseline + max(item.top - item.bottom for item in items) + 1.0
                continue

            if rising:
                _, floor = self.channel(canvas, floor, rising, [])
            rail_y = snap(floor, 0.01)
            rail_top = rail_y + RAIL_WIDTH
            baseline = rail_top + 1.0
            if 'nmos' in kinds or 'rppd' in kinds or 'rsil' in kinds:
                canvas.substrate_tie(rail_y, width)
                self.rails.setdefault('VSS', []).append(rail_y + RAIL_WIDTH / 2)
            elif 'pmos' in kinds:
                canvas.pcell('ntap1', {'w': '%gu' % snap(width + 1.0, 0.01), 'l': '1u'}, -0.5, rail_y)
                canvas.box('m1', -0.5, rail_y, width + 0.5, rail_top)
                self.rails.setdefault('VDD', []).append(rail_y + RAIL_WIDTH / 2)
                active_top = baseline + max(item.active.top for item in items if isinstance(item, Mos))
                canvas.box('nwell', -0.9, rail_y - 0.4, width + 0.9, active_top + 0.5)

            for item, x in row:
                item.draw(canvas, x, baseline, rail_top)
            rising = [(net, x + dx, baseline + dy) for item, x in row for net, dx, dy in item.terminals]
            floor = baseline + max(item.top for item in items) + 1.0

            # second tie over tall NMOS
            reach = max((item.active.top for item in items if item.kind == 'nmos'), default=None)
            if reach is not None and baseline + reach - rail_top > TIE_REACH:
                tie_y = snap(baseline + max(item.top for item in items) + 0.3, 0.01)
                canvas.substrate_tie(tie_y, width)
                floor = tie_y + RAIL_WIDTH + 1.0
        if rising:
            _, floor = self.channel(canvas, floor, rising, [])

        self.trunks(canvas, width)
        for runs in self.tracks.values():
            for track_y, x0, x1 in runs:
                canvas.box('m3', x0 - 0.2, track_y - TRACK / 2, x1 + 0.2, track_y + TRACK / 2)
        self.ring(canvas, width, floor)
        self.labels(canvas)

        os.makedirs(os.path.dirname(out), exist_ok=True)
        options = pya.SaveLayoutOptions()
        options.select_cell(canvas.top.cell_index())
        canvas.layout.write(out, options)
        box = canvas.top.dbbox()
        print('%s: %.2f x %.2f um' % (self.cell, box.width(), box.height()))

    def channel(self, canvas, floor, rising, falling):
        # Tracks reached only from below come first and those reached only from above last, so
        # that a drop from below never crosses a drop from above.
        up = {terminal[0] for terminal in rising}
        down = {terminal[0] for terminal in falling}
        nets = []
        for net in [terminal[0] for terminal in rising] + [terminal[0] for terminal in falling]:
            if net not in nets:
                nets.append(net)
        nets.sort(key=lambda net: ((net in down) + (net not in up), self.near.get(net, len(self.near))))
        track_y = {net: floor + TRACK_PITCH * order for order, net in enumerate(nets)}

        for net, x, y in rising:
            for other, other_x, *_ in falling:
                if other != net and abs(other_x - x) < 0.8 and track_y[net] >= track_y[other]:
                    raise RuntimeError('drops of %s and %s cross near x = %.2f' % (net, other, x))
        for net in nets:
            xs = [terminal[1] for terminal in rising + falling if terminal[0] == net]
            self.tracks.setdefault(net, []).append([track_y[net], min(xs), max(xs)])
        for net, x, y in rising:
            canvas.box('m2', x - STUB / 2, y, x + STUB / 2, track_y[net])
            canvas.via(2, x, track_y[net])
        return track_y, floor + TRACK_PITCH * max(len(nets) - 1, 0) + 1.2

    def trunks(self, canvas, width):
        for net in sorted(self.tracks, key=lambda name: name not in self.rails):
            runs = self.tracks[net]
            levels = [run[0] for run in runs] + self.rails.get(net, [])
            if len(levels) < 2:
                continue
            side = SUPPLY_TRUNK if net in self.rails else TRUNK
            y0 = min(levels) - PAD / 2
            y1 = max(levels) + PAD / 2
            centre = sum((run[1] + run[2]) / 2 for run in runs) / len(runs)
            x = self.free_x(canvas, centre, side, y0, y1, width)
            canvas.box('m4', x - side / 2, y0, x + side / 2, y1)
            for run in runs:
                run[1] = min(run[1], x)
                run[2] = max(run[2], x)
                canvas.square('v3', x, run[0], 0.19)
            for rail_y in self.rails.get(net, []):
                canvas.stack(x, rail_y, 1, 4)

    def free_x(self, canvas, centre, side, y0, y1, width):
        halo = side / 2 + 0.35
        for step in range(0, int(width * 20)):
            for x in (centre + step * 0.05, centre - step * 0.05):
                x = snap(x, 0.01)
                if x < 0.5 or x > width - 0.5:
                    continue
                probe = pya.DBox(x - halo, y0 - 0.35, x + halo, y1 + 0.35)
                if not any(probe.overlaps(used) for used in canvas.m4_used):
                    return x
        raise RuntimeError('no room for a Metal4 trunk')

    def ring(self, canvas, width, height):
        x0, x1 = -2.0 - RING_WIDTH, width + 2.0 + RING_WIDTH
        y0, y1 = -1.0 - RING_WIDTH, height + RING_WIDTH
        length = '%gu' % snap(x1 - x0, 0.01)
        side = '%gu' % snap(y1 - y0 - 2 * RING_WIDTH - 1.0, 0.01)
        canvas.pcell('ptap1', {'w': length, 'l': '1u'}, x0, y0)
        canvas.pcell('ptap1', {'w': length, 'l': '1u'}, x0, y1 - RING_WIDTH)
        canvas.pcell('ptap1', {'w': '1u', 'l': side}, x0, y0 + RING_WIDTH + 0.5)
        canvas.pcell('ptap1', {'w': '1u', 'l': side}, x1 - RING_WIDTH, y0 + RING_WIDTH + 0.5)
        canvas.box('m1', x0, y0, x1, y0 + RING_WIDTH)
        canvas.box('m1', x0, y1 - RING_WIDTH, x1, y1)
        canvas.box('m1', x0, y0, x0 + RING_WIDTH, y1)
        canvas.box('m1', x1 - RING_WIDTH, y0, x1, y1)
        self.ring_corner = (x0 + RING_WIDTH / 2, y0 + RING_WIDTH / 2)

    def labels(self, canvas):
        for port in self.ports:
            if port in self.tracks:
                track_y, x0, _ = self.tracks[port][0]
                canvas.label('m3', port, x0, track_y)
            elif port == 'VSS':
                canvas.label('m1', port, *self.ring_corner)
            elif port in self.rails:
                canvas.label('m1', port, 0.0, self.rails[port][0])
            else:
                raise ValueError('port %s reaches no device' % port)


def build(cell, rows, near=()):
    # near: nets whose tracks go closest to the devices, in this order
    block = Block(cell, 'spice/%s.sp' % cell, near)
    block.build(rows, 'build/gds/%s.gds' % cell)
