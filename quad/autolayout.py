"""Schematic-driven placement and routing of a central cell"""

import math
import re

import pya

from quad import layout as row
from quad.router import Grid, LAYERS, RoutingError, route_net

PITCH = 0.6
WIRE = 0.3
PAD = 0.38
HALO = 0.22
GAP = 1.2


def read_netlist(path, cell):
    """Devices of one .subckt written by xschem: (name, model, nets, parameters)."""
    text = open(path).read().replace("\n+", " ")
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends", text)
    if not match:
        raise SystemExit(f"{path} has no subcircuit {cell}")
    ports = match[1].split()
    devices = []
    for line in match[2].splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        name = words[0]
        model_at = next(index for index, word in enumerate(words) if index and "=" not in word and word.lower() in MODELS)
        parameters = dict(word.split("=", 1) for word in words[model_at + 1:] if "=" in word)
        devices.append((name, words[model_at].lower(), words[1:model_at], parameters))
    return ports, devices


MODELS = {"npn13g2", "rppd", "rsil", "cap_cmim", "ptap1"}


def micron(text):
    return round(float(text) * 1e6, 4)


class Placed:
    """A device drawn in the cell, with the routing node of each terminal."""

    def __init__(self, name, model, nets, parameters):
        self.name, self.model, self.nets, self.parameters = name, model, nets, parameters
        self.terminals = []
        self.size = self.footprint()

    def footprint(self):
        """Width and height of the device with its access vias, and the origin's offset in it.

        An npn13G2 counts only its substrate ring (Activ), because rings may share their
        space with the neighbours' implants.
        """
        p = self.parameters
        if self.model == "npn13g2":
            count = int(p.get("Nx", p.get("nx", 1)))
            return 6.3 + 1.85 * (count - 1), 6.71, (3.15, 3.13)
        if self.model in ("rppd", "rsil"):
            width, length, bends = self.shape()
            if bends:
                right = max(self.body_width() + 0.2, self.second_head() + width / 2 + 0.2)
                return right + 0.2, length + 1.05 + 1.4, (0.2 + width / 2, 1.4)
            top = self.top_access(length)
            return width + 0.4, top + 0.2 + 1.4, (0.2 + width / 2, 1.4)
        if self.model == "ptap1":
            return 1.2, 1.2, (0.6, 0.6)
        if self.model == "cap_cmim":
            return None
        raise SystemExit(f"no placement rule for {self.model}")

    def shape(self):
        p = self.parameters
        bends = int(p.get("b", 0))
        if bends % 2 == 0 and bends:
            raise SystemExit(f"{self.name}: only an odd number of bends keeps both heads on one side")
        return micron(p["w"]), micron(p["l"]), bends

    def body_width(self):
        width, _, bends = self.shape()
        return (bends + 1) * width + bends * 0.18

    def second_head(self):
        """Distance from the first head's centre to the grid column that serves the second head."""
        width, _, bends = self.shape()
        return math.ceil((bends * (width + 0.18)) / PITCH - 1e-9) * PITCH

    @staticmethod
    def top_access(length):
        return math.ceil((length + 0.63) / PITCH) * PITCH


def draw_device(drawing, grid, device, x, y):
    """Place one device with its origin on a grid node and claim its terminal nodes."""
    p = device.parameters
    i, j = grid.index(x, y)
    box = drawing.box

    def terminal(net, dx, dy, via1=True, key=None):
        node_x, node_y = x + dx, y + dy
        if via1:
            drawing.vias("M1", node_x - 0.145, node_y - 0.145, node_x + 0.145, node_y + 0.145)
        box("M2", node_x - PAD / 2, node_y - PAD / 2, node_x + PAD / 2, node_y + PAD / 2)
        node = ("M2",) + grid.index(node_x, node_y)
        device.terminals.append((net, node, key or f"{dx},{dy}"))

    if device.model == "npn13g2":
        collector, base, emitter, _ = device.nets
        count = int(p.get("Nx", p.get("nx", 1)))
        drawing.place("npn13G2", {"Nx": count}, x, y)
        strip = 1.01 if count == 1 else 1.02
        box("M1", x - 0.15, y + strip, x + 0.15, y + 1.8 + 0.195)
        terminal(collector, 0, 1.8)
        box("M1", x - 0.15, y - 1.8 - 0.195, x + 0.15, y - 1.02)
        terminal(base, 0, -1.8)
        right = 0.925 + 1.85 * (count - 1)
        pad = (x - 0.925, y - 0.785, x + right, y + 0.77)
        claim_box(grid, "M2", pad, emitter, device, "E")
        terminal(emitter, 0, 0, via1=False, key="E")
    elif device.model in ("rppd", "rsil"):
        first_net, second_net = device.nets[0], device.nets[1]
        width, length, bends = device.shape()
        half = min(0.195, width / 2 - 0.02)

        # The origin is the first head's centre line, so narrow heads keep their vias
        drawing.place(device.model, {"w": f"{width}u", "l": f"{length}u", "b": bends}, x - width / 2, y)
        box("M1", x - half, y - 1.2 - 0.195, x + half, y - 0.13)
        box("M1", x - 0.195, y - 1.2 - 0.195, x + 0.195, y - 1.2 + 0.195)
        if bends:
            # Both heads sit at the bottom, the second one jogs on Metal1 to its grid column
            centre = x + bends * (width + 0.18)
            column = x + device.second_head()
            box("M1", centre - half, y - 1.2 - 0.195, centre + half, y - 0.13)
            box("M1", centre - 0.195, y - 1.2 - 0.195, column + 0.195, y - 1.2 + 0.195)
            terminal(first_net, 0, -1.2)
            terminal(second_net, device.second_head(), -1.2)
        else:
            top = device.top_access(length)
            box("M1", x - half, y + length + 0.13, x + half, y + top + 0.195)
            box("M1", x - 0.195, y + top - 0.195, x + 0.195, y + top + 0.195)
            terminal(second_net, 0, -1.2)
            terminal(first_net, 0, top)
    elif device.model == "ptap1":
        drawing.place("ptap1", {"w": "0.78u", "l": "0.78u"}, x - 0.39, y - 0.39)
        terminal(device.nets[0], 0, 0)
    for net, node, _ in device.terminals:
        grid.claim(node, net)


def device_box(device, x, y):
    """The pSD extent of a placed npn13G2."""
    count = int(device.parameters.get("Nx", device.parameters.get("nx", 1)))
    return x - 3.35, y - 3.33, x + 3.35 + 1.85 * (count - 1), y + 3.78


def claim_box(grid, layer, box, net, device, key):
    """Give the nodes over a drawn shape to its net and block those too close to it."""
    x1, y1, x2, y2 = box
    for i in range(grid.columns):
        x = grid.x0 + i * grid.pitch
        if not (x1 - PAD / 2 - HALO < x < x2 + PAD / 2 + HALO):
            continue
        for j in range(grid.rows):
            y = grid.y0 + j * grid.pitch
            if not (y1 - PAD / 2 - HALO < y < y2 + PAD / 2 + HALO):
                continue
            inside = x1 - PAD / 2 < x < x2 + PAD / 2 and y1 - PAD / 2 < y < y2 + PAD / 2
            if inside and x1 <= x - WIRE / 2 and x + WIRE / 2 <= x2 and y1 <= y - WIRE / 2 and y + WIRE / 2 <= y2:
                grid.claim((layer, i, j), net)
                device.terminals.append((net, (layer, i, j), key))
            else:
                grid.block(layer, i, j)


class AutoLayout:
    def __init__(self, drawing, ports, devices):
        self.drawing = drawing
        self.ports = ports
        self.devices = [Placed(*device) for device in devices]
        self.grid = Grid(0.4, 0.4, PITCH, int((drawing.width - 0.8) / PITCH) + 1, int((drawing.height - 0.8) / PITCH) + 1)
        self.sites = {}
        self.lines = {}
        self.plates = []
        self.implants = []
        self.extra = {}
        self.manual = set()

    def snap_up(self, value, origin):
        return origin + math.ceil((value - origin) / PITCH - 1e-9) * PITCH

    def pack(self, names, x_start, y_start, x_end, y_end, gap=GAP, first_fit=False):
        """Shelf placement in rows from the bottom, wrapping to a new row where one is full.

        With first_fit a device goes into the first row that has room for it, so the gaps that
        the shelves leave at their right ends are used before a new row opens.
        """
        by_name = {device.name.lower(): device for device in self.devices}
        rows = [[y_start, 0.0, x_start]]
        for name in names:
            device = by_name[name.lower()]
            width, tall, (left, below) = device.size

            # Find a row with room, the last one first unless first_fit asks for the earliest
            candidates = rows if first_fit else rows[-1:]
            for row in candidates:
                origin_x = self.snap_up(row[2] + left, self.grid.x0)
                fits_height = row is rows[-1] or self.snap_up(row[0] + below, self.grid.y0) - below + tall <= row[0] + row[1]
                if origin_x - left + width <= x_end and fits_height:
                    break
            else:
                last = rows[-1]
                row = [last[0] + last[1] + gap, 0.0, x_start]
                rows.append(row)
                origin_x = self.snap_up(row[2] + left, self.grid.x0)

            origin_y = self.snap_up(row[0] + below, self.grid.y0)
            if origin_y - below + tall > y_end:
                raise SystemExit(f"no room left for {name} below y = {y_end}")
            draw_device(self.drawing, self.grid, device, origin_x, origin_y)
            row[2] = origin_x - left + width + gap
            row[1] = max(row[1], origin_y - below + tall - row[0])
            if device.model == "npn13g2":
                self.implants.append(device_box(device, origin_x, origin_y))
        self.close_implant_gaps()
        return rows[-1][0] + rows[-1][1]

    def close_implant_gaps(self):
        """Fill pSD gaps under 0.31 um between packed transistors (pSD.b)."""
        if not self.implants:
            return
        dbu = self.drawing.layout.dbu
        region = pya.Region()
        for x1, y1, x2, y2 in self.implants:
            region.insert(pya.DBox(x1, y1, x2, y2).to_itype(dbu))
        reach = int(round(0.16 / dbu))
        closed = region.sized(reach).sized(-reach) - region
        self.drawing.top.shapes(self.drawing.layout.layer(14, 0)).insert(closed)

    def pack_rest(self, bottom, top, resistor_right=79.0, first_fit=False):
        """Pack every device not yet placed: transistors with shared rings, then taps and resistors."""
        rest = [device for device in self.devices if not device.terminals and device.name not in self.manual]
        transistors = [device.name for device in rest if device.model == "npn13g2"]
        taps = [device.name for device in rest if device.model == "ptap1"]
        resistors = [device.name for device in sorted(rest, key=lambda device: -micron(device.parameters.get("l", "0")))
                     if device.model in ("rppd", "rsil")]
        middle = self.pack(transistors, 1.0, bottom, 79.0, top, gap=0.3, first_fit=first_fit)
        self.pack(taps + resistors, 1.0, middle + 1.4, resistor_right, top, gap=0.6, first_fit=first_fit)

    def standard_sites(self, nets):
        """Stack sites on the row's rails and lines, for the nets of this cell that reach them."""
        grid = self.grid
        offset = self.drawing.offset
        self.block_layer_band("M4", row.IREF_FIRST - offset - 0.15, row.VR_LINES["VR25"][1] - offset)
        clear_x = (row.STRAP_VCC[1] + 1.0, row.STRAP_VEE[0] - 1.0)

        def usable(node):
            x, y = grid.xy(node[1], node[2])
            return not any(p[0] - 1.0 < x < p[2] + 1.0 and p[1] - 1.0 < y < p[3] + 1.0 for p in self.plates)

        for net, bands, layer, goal in (("VEE", (row.LOWER_VEE, row.UPPER_VEE), "M4", "TM1"),
                                        ("VCC", (row.LOWER_VCC, row.UPPER_VCC), "M4", "TM1")):
            if net not in nets:
                continue
            for low, high in bands:
                if high - offset > 0 and low - offset < self.drawing.height:
                    self.add_sites(net, layer, clear_x[0], low - offset + 0.8, clear_x[1], high - offset - 0.8)
            self.sites[net] = {node for node in self.sites.get(net, ()) if usable(node)}
            self.lines[net] = goal
        for name, (low, high) in row.VR_LINES.items():
            if name in nets:
                self.add_sites(name, "M3", 1.0, low - offset + 0.3, 79.0, high - offset - 0.3)
                self.lines[name] = "M4"
        for index in range(row.GROUP):
            name = f"IREF{index}"
            if name in nets:
                centre = row.IREF_FIRST + index * row.IREF_PITCH - offset
                self.add_sites(name, "M3", 1.0, centre - 0.01, 79.0, centre + 0.01)
                self.lines[name] = "M4"

    def place_cap(self, name, x, y, access="right"):
        """Place a cap_cmim with its lower-left MIM corner at (x, y) and give each plate a node.

        A cap with its top plate (first pin) on VCC stands under the VCC rail, which it joins,
        and its bottom plate gets a Metal5 tab to the right. A cap with both plates on inner
        nets stands in the band between the rails: `access` "below" or "above" says where
        the Metal4 under the reference lines is free for its two nodes.
        """
        device = next(device for device in self.devices if device.name.lower() == name.lower())
        top_net, bottom_net = device.nets[0], device.nets[1]
        width, length = micron(device.parameters["w"]), micron(device.parameters["l"])
        placed = self.drawing.place("cmim", {"w": f"{width}u", "l": f"{length}u"}, x, y)
        plate = placed.cell.dbbox(self.drawing.layout.layer(row.METAL["TM1"], 0)).transformed(placed.trans)
        box = self.drawing.box
        if access == "right":
            if top_net != "VCC":
                raise SystemExit(f"{name} must have its top plate (first pin) on VCC to stand under the rail")
            node_x = self.snap_up(x + width + 1.4, self.grid.x0)
            node_y = self.snap_up(y + length / 2, self.grid.y0)
            box("M5", x + width, node_y - 0.31, node_x + 0.31, node_y + 0.31)
            self.cap_node(device, bottom_net, node_x, node_y, "c1")
            self.plates.append((x - 0.6, y - 0.6, node_x + 0.31, y + length + 0.6))
            return device
        if "VCC" in (top_net, bottom_net) or access not in ("below", "above"):
            raise SystemExit(f"{name}: a cap between inner nets takes access below or above")

        # Bottom plate: Metal5 tab straight down or up to a node clear of the lines
        bottom_x = self.snap_up(x + width / 2, self.grid.x0)
        if access == "below":
            bottom_y = self.snap_down(y - 0.6 - 0.4, self.grid.y0)
            box("M5", bottom_x - 0.31, bottom_y - 0.31, bottom_x + 0.31, y)
        else:
            bottom_y = self.snap_up(y + length + 0.6 + 0.4, self.grid.y0)
            box("M5", bottom_x - 0.31, y + length, bottom_x + 0.31, bottom_y + 0.31)
        self.cap_node(device, bottom_net, bottom_x, bottom_y, "c1")

        # Top plate: TopVia2 inside the plate, a TopMetal2 bridge out, and a TopMetal1 pad
        # well clear of the MIM (MIM.e), then down to its own Metal5 pad and a node
        top_x = self.snap_down(x - 2.25, self.grid.x0)
        top_y = self.snap_down(y + 1.3, self.grid.y0) if access == "below" else self.snap_down(y + length - 1.0, self.grid.y0)
        # Keep TopVia2 0.5 um inside the plate's own TopMetal1, which the PCell may draw inset
        inner_x = plate.left + 0.95
        inner_y = min(max(top_y, plate.bottom + 0.95), plate.top - 0.95)
        box("TM1", top_x - 0.95, top_y - 0.95, top_x + 0.95, top_y + 0.95)
        box("TM2", top_x - 1.0, top_y - 1.0, inner_x + 1.0, top_y + 1.0)
        if abs(inner_y - top_y) > 1e-6:
            box("TM2", inner_x - 1.0, min(inner_y, top_y) - 1.0, inner_x + 1.0, max(inner_y, top_y) + 1.0)
        self.drawing.vias("TM1", top_x - 0.95, top_y - 0.95, top_x + 0.95, top_y + 0.95)
        self.drawing.vias("TM1", inner_x - 0.95, inner_y - 0.95, inner_x + 0.95, inner_y + 0.95)
        box("M5", top_x - 0.31, top_y - 0.31, top_x + 0.31, top_y + 0.31)
        self.drawing.vias("M5", top_x - 0.31, top_y - 0.31, top_x + 0.31, top_y + 0.31)
        self.cap_node(device, top_net, top_x, top_y, "c0")
        self.plates.append((top_x - 0.95, min(y - 0.6, bottom_y - 0.31), x + width + 0.6, max(y + length + 0.6, bottom_y + 0.31)))
        return device

    def cap_node(self, device, net, x, y, key):
        """Via from a Metal5 tab down to a Metal4 node that the router starts from."""
        self.drawing.vias("M4", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.drawing.box("M4", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        node = ("M4",) + self.grid.index(x, y)
        self.grid.claim(node, net)
        device.terminals.append((net, node, key))

    def snap_down(self, value, origin):
        return origin + math.floor((value - origin) / PITCH + 1e-9) * PITCH

    def claim_metal(self, layer, box, net):
        """Hand-drawn metal of a net: its nodes become one terminal, the nodes near it are blocked."""
        x1, y1, x2, y2 = box
        nodes = set()
        for i in range(self.grid.columns):
            for j in range(self.grid.rows):
                x, y = self.grid.xy(i, j)
                if not (x1 - PAD / 2 - HALO < x < x2 + PAD / 2 + HALO and y1 - PAD / 2 - HALO < y < y2 + PAD / 2 + HALO):
                    continue
                node = (layer, i, j)
                if net and x1 <= x - PAD / 2 and x + PAD / 2 <= x2 and y1 <= y - PAD / 2 and y + PAD / 2 <= y2:
                    self.grid.claim(node, net)
                    nodes.add(node)
                elif self.grid.owner.get(node) is None:
                    self.grid.block(*node)
        if net and nodes:
            self.extra.setdefault(net, []).append(nodes)
        return nodes

    def edge_pin(self, net, x, y, top_edge):
        """A Metal2 pin on the cell's top or bottom edge, with its node for the router."""
        node = ("M2",) + self.grid.index(x, y)
        self.grid.claim(node, net)
        self.extra.setdefault(net, []).append({node})
        edge = self.drawing.height if top_edge else 0.0
        self.drawing.pin(net, "M2", x - PAD / 2, min(y - PAD / 2, edge), x + PAD / 2, max(y + PAD / 2, edge))

    def iref_tap(self, x):
        """The cell's bias input IREF on a Metal3 strap across all sixteen IREF lines.

        The array places one via where the strap crosses the line of this instance.
        """
        offset = self.drawing.offset
        low = row.IREF_FIRST - offset - 0.6
        high = row.iref_line(row.GROUP - 1)[1] - offset + 0.6
        self.drawing.box("M3", x - 0.15, low, x + 0.15, high)
        self.drawing.pin("IREF", "M3", x - 0.15, low, x + 0.15, low + 0.6)
        self.claim_metal("M3", (x - 0.2, low, x + 0.2, high), "IREF")

    def block_layer_band(self, layer, y1, y2):
        self.grid.block_box(layer, -10, y1, 1000, y2, HALO)

    def add_sites(self, net, layer, x1, y1, x2, y2):
        sites = self.sites.setdefault(net, set())
        for i in range(self.grid.columns):
            for j in range(self.grid.rows):
                x, y = self.grid.xy(i, j)
                if x1 <= x <= x2 and y1 <= y <= y2:
                    sites.add((layer, i, j))

    def finish(self, out):
        """Route every net, stack each onto its rail or line, and write the GDS."""
        self.standard_sites(set(self.ports))
        self.route(order=["VCC", "VEE"])
        self.draw()
        self.drawing.write(out)

    def route(self, order=(), attempts=12):
        """Route every net; a net that finds no path moves ahead of the others and all start again."""
        nets = {}
        for device in self.devices:
            for net, node, key in device.terminals:
                nets.setdefault(net, {}).setdefault((device.name, key), set()).add(node)
        for net, groups in self.extra.items():
            for index, nodes in enumerate(groups):
                nets.setdefault(net, {})[("extra", index)] = set(nodes)
        first = list(order)
        start = dict(self.grid.owner)
        for attempt in range(attempts):
            names = sorted(nets, key=lambda net: (net not in first, first.index(net) if net in first else 0, -len(nets[net]), net))
            self.grid.owner = dict(start)
            self.paths = {}
            try:
                for net in names:
                    groups = list(nets[net].values())
                    sites = self.sites.get(net, ())
                    if len(groups) < 2 and not sites:
                        continue
                    self.paths[net] = route_net(self.grid, net, groups, sites)
                print(f"routed {len(self.paths)} nets at attempt {attempt + 1}")
                return
            except RoutingError as error:
                print(f"attempt {attempt + 1}: {error}")
                failed = error.net
                if failed is None:
                    raise
                if failed in first:
                    first.remove(failed)
                first.insert(len([net for net in first if net in order]), failed)
        raise SystemExit(f"routing failed after {attempts} attempts")

    def draw(self):
        box = self.drawing.box
        for net, paths in self.paths.items():
            for path in paths:
                for first, second in zip(path, path[1:]):
                    (layer_a, i_a, j_a), (layer_b, i_b, j_b) = first, second
                    x_a, y_a = self.grid.xy(i_a, j_a)
                    x_b, y_b = self.grid.xy(i_b, j_b)
                    if layer_a == layer_b:
                        box(layer_a, min(x_a, x_b) - WIRE / 2, min(y_a, y_b) - WIRE / 2,
                            max(x_a, x_b) + WIRE / 2, max(y_a, y_b) + WIRE / 2)
                    else:
                        lower = min(layer_a, layer_b, key=LAYERS.index)
                        upper = max(layer_a, layer_b, key=LAYERS.index)
                        for layer in (lower, upper):
                            box(layer, x_a - PAD / 2, y_a - PAD / 2, x_a + PAD / 2, y_a + PAD / 2)
                        self.drawing.vias(lower, x_a - 0.145, y_a - 0.145, x_a + 0.145, y_a + 0.145)
                end = path[-1]
                if end in self.sites.get(net, ()):
                    self.finish_site(net, end)

    def finish_site(self, net, node):
        """Stack from a route's last node up to the net's line or rail."""
        layer, i, j = node
        x, y = self.grid.xy(i, j)
        chain = row.ORDER[row.ORDER.index(layer):row.ORDER.index(self.lines[net]) + 1]
        for lower, upper in zip(chain, chain[1:]):
            if lower == "M5":
                self.drawing.box("M5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
                self.drawing.vias("M5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
            else:
                self.drawing.box(lower, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
                self.drawing.vias(lower, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
