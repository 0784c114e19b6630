"""Current density check of the central cells"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "current_density.sp"
CELLS = ("QENC2", "QTERM", "QDEC2")
STATES = 4
REPORT_MA = 1.0
RPPD_LIMIT_MA_UM = 1.2
LABEL_DATATYPE = 25
PIN_DATATYPE = 2
CORNER = (25, 3.3, "hbt_typ", "res_typ", "cap_typ")
PROBE_OHM = "1m"
EDGE_UM = 0.5


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Metal:
    name: str
    layer: int
    sheet_ohm: float
    limit_ma_um: float
    pitch_um: float


@dataclass(frozen=True)
class Cut:
    name: str
    layer: int
    below: str
    above: str
    ohm: float
    limit_ma: float
    size_um: float
    space_um: float


# Sheet and cut resistances from the kit's sg13g2_tech.lef
METALS = (
    Metal("Metal1", 8, 0.135, 1.0, 0.05),
    Metal("Metal2", 10, 0.103, 2.0, 0.1),
    Metal("Metal3", 30, 0.103, 2.0, 0.1),
    Metal("Metal4", 50, 0.103, 2.0, 0.1),
    Metal("Metal5", 67, 0.103, 2.0, 0.2),
    Metal("TopMetal1", 126, 0.021, 15.0, 0.5),
    # The team's limits stop at TopMetal1, so TopMetal2 takes the 16 mA/um of sg13g2_tech.lef
    Metal("TopMetal2", 134, 0.0145, 16.0, 0.5),
)

# TopVia1 and TopVia2 take DCCURRENTDENSITY AVERAGE from
# $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef (1.4 and 10 mA a cut)
CUTS = (
    Cut("Cont", 6, "", "Metal1", 22.0, 0.3, 0.16, 0.18),
    Cut("Via1", 19, "Metal1", "Metal2", 20.0, 0.4, 0.19, 0.22),
    Cut("Via2", 29, "Metal2", "Metal3", 20.0, 0.4, 0.19, 0.22),
    Cut("Via3", 49, "Metal3", "Metal4", 20.0, 0.4, 0.19, 0.22),
    Cut("Via4", 66, "Metal4", "Metal5", 20.0, 0.4, 0.19, 0.22),
    Cut("TopVia1", 125, "Metal5", "TopMetal1", 4.0, 1.4, 0.42, 0.42),
    Cut("TopVia2", 133, "TopMetal1", "TopMetal2", 2.2, 10.0, 0.9, 1.06),
)
METAL = {metal.name: metal for metal in METALS}
CUT = {cut.name: cut for cut in CUTS}
ROUTING = [cut for cut in CUTS if cut.below]
EXTRA_LAYERS = {"EmWind": 33}
NO_CURRENT_CELLS = {"ptap1", "ntap1", "cmim"}
RAILS = ("VCC", "VEE")

# Nets that every cell's check must find and judge
REQUIRED_NETS = {"QENC2": ("OUT", "VCC", "VEE"), "QTERM": ("FOLLOWER", "PAD", "VCC", "VEE"),
                 "QDEC2": ("VCC", "VEE")}

# Instances of each cell in the bench, by state
INSTANCES = {"QENC2": "xenc{}", "QTERM": "xterm{}", "QDEC2": "xdec{}"}

# Cells to the right of each cell in QARRAY, whose supply current runs along its rails
DOWNSTREAM = {"QENC2": ("QDEC2",), "QTERM": ("QDEC2",), "QDEC2": ()}


@dataclass
class Element:
    cell: str
    net: str
    layer: str
    x: float
    y: float
    width: float
    current_ma: float
    limit_ma: float
    peak_ratio: float = 0.0

    def __post_init__(self):
        self.x, self.y, self.width = float(self.x), float(self.y), float(self.width)
        self.current_ma, self.limit_ma = float(self.current_ma), float(self.limit_ma)
        self.peak_ratio = float(self.peak_ratio)

    @property
    def ratio(self):
        return max(self.current_ma / self.limit_ma, self.peak_ratio)

    def line(self):
        return (f"density: {self.cell} {self.net} {self.layer} {self.x:.3f} {self.y:.3f} {self.width:g} "
                f"{self.current_ma:.3f} {self.limit_ma:.3f} {self.ratio:.3f}")


def equivalent_cuts(cut, box):
    """Cuts of minimum size that a cut shape replaces, counted along its longer side at minimum pitch."""
    length = max(box.width(), box.height())
    return max(1, int((length + cut.space_um) / (cut.size_um + cut.space_um) + 1e-6))


def cut_element(cell, net, cut, boxes, current_a, peak_a=0.0):
    """A contact or via group judged as its current against the limit of all its cuts.

    A group in which the solve finds one cut busier than the average takes that cut's ratio.
    """
    count = sum(equivalent_cuts(cut, box) for box in boxes)
    outline = db.DBox()
    for box in boxes:
        outline += box
    centre = outline.center()
    return Element(cell, net, cut.name, centre.x, centre.y, count, abs(current_a) * 1e3, count * cut.limit_ma,
                   abs(peak_a) * 1e3 / cut.limit_ma)


# Layout

@dataclass
class Terminal:
    key: str
    probe: db.DBox
    inject: list
    contacts: list = field(default_factory=list)
    net: int = -1


@dataclass
class LayoutDevice:
    name: str
    model: str
    parameters: tuple
    centre: db.DPoint
    terminals: list


class LayoutView:
    """A cell's GDS with its metal connectivity, labels, pins and kit devices."""

    def __init__(self, path, required=None):
        path = Path(path)
        if not path.is_file():
            raise CheckError(f"no layout at {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"{path} can't be read: {error}")
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path} has {len(tops)} top cells, not one")
        self.top = tops[0]
        self.name = self.top.name
        self.dbu = self.layout.dbu
        names = [metal.name for metal in METALS] + [cut.name for cut in CUTS] if required is None else required
        numbers = {**{metal.name: metal.layer for metal in METALS}, **{cut.name: cut.layer for cut in CUTS}}
        missing = [name for name in names if self.layout.find_layer(numbers[name], 0) is None]
        if missing:
            raise CheckError(f"{path} has no layer {', '.join(missing)}")
        self.index = {name: self.layout.find_layer(number, 0) for name, number in numbers.items()}

        # Connect the metal stack through its vias, with the labels naming the nets
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.regions = {}
        for name, index in self.index.items():
            if index is not None and name != "Cont":
                self.regions[name] = self.l2n.make_layer(index, name)
        for metal in METALS:
            if metal.name in self.regions:
                self.l2n.connect(self.regions[metal.name])
                text = self.layout.find_layer(metal.layer, LABEL_DATATYPE)
                if text is not None:
                    self.l2n.connect(self.regions[metal.name], self.l2n.make_text_layer(text, metal.name + ".label"))
        for cut in ROUTING:
            if all(name in self.regions for name in (cut.name, cut.below, cut.above)):
                self.l2n.connect(self.regions[cut.below], self.regions[cut.name])
                self.l2n.connect(self.regions[cut.name], self.regions[cut.above])
        self.l2n.extract_netlist()
        self.labels = self.read_labels()

    def read_labels(self):
        """Every label of the top cell with the pin boxes under it, as {name: [(metal, DBox)]}."""
        found = {}
        for metal in METALS:
            text = self.layout.find_layer(metal.layer, LABEL_DATATYPE)
            if text is None:
                continue
            pins = self.layout.find_layer(metal.layer, PIN_DATATYPE)
            boxes = [shape.dbbox() for shape in self.top.shapes(pins).each()] if pins is not None else []
            for shape in self.top.shapes(text).each():
                if not shape.is_text():
                    continue
                point = db.DPoint(shape.dtext.x, shape.dtext.y)
                under = [box for box in boxes if box.contains(point)]
                found.setdefault(shape.dtext.string, []).append((metal.name, point, under))
        return found

    def net_at(self, layer, point):
        net = self.l2n.probe_net(self.regions[layer], point)
        if net is None:
            raise CheckError(f"{self.name}: no {layer} at ({point.x:.3f}, {point.y:.3f})")
        return net

    def net_key(self, net):
        return net.cluster_id

    def net_shapes(self, net, layer):
        """The drawn shapes of one net on one layer, as boxes in um."""
        region = self.l2n.shapes_of_net(net, self.regions[layer], True)
        boxes = []
        for polygon in region.each():
            if polygon.is_box():
                boxes.append(polygon.bbox().to_dtype(self.dbu))
            else:
                for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                    boxes.append(piece.bbox().to_dtype(self.dbu))
        return boxes

    def devices(self):
        found = []
        for number, instance in enumerate(self.top.each_inst()):
            cell = instance.cell
            model = cell.name.split("$")[0]
            if model in NO_CURRENT_CELLS:
                continue
            if instance.is_regular_array():
                raise CheckError(f"{self.name}: arrayed instance of {cell.name} is not handled")
            parameters = cell.pcell_parameters_by_name()
            if not parameters:
                raise CheckError(f"{self.name}: instance of {cell.name} carries no PCell parameters")
            trans = instance.dcplx_trans
            shapes = {name: [shape.dbbox().transformed(trans) for shape in cell.shapes(self.layout.find_layer(number_, 0)).each()
                             if not shape.is_text()] if self.layout.find_layer(number_, 0) is not None else []
                      for name, number_ in (("Metal1", 8), ("Metal2", 10), ("Cont", 6), ("EmWind", 33))}
            centre = cell.dbbox().transformed(trans).center()
            name = f"{model}_{number}"
            if model == "npn13G2":
                found.append(npn_device(name, parameters, trans, shapes, centre))
            elif model == "rppd":
                found.append(rppd_device(name, parameters, shapes, centre))
            else:
                raise CheckError(f"{self.name}: no current rule for device cell {cell.name}")
        return found


def micron(text):
    text = str(text).strip().lower()
    scale = 1.0
    if text.endswith("u"):
        text = text[:-1]
    elif text.endswith("n"):
        text, scale = text[:-1], 1e-3
    return round(float(text) * scale, 4)


def npn_device(name, parameters, trans, shapes, centre):
    """Collector strip at +y and base strip at -y in the PCell's own frame, emitters between."""
    inverse = trans.inverted()
    upper = [box for box in shapes["Metal1"] if box.transformed(inverse).bottom > 0.9]
    lower = [box for box in shapes["Metal1"] if box.transformed(inverse).top < -0.9]
    fingers = [box for box in shapes["Metal1"] if box not in upper and box not in lower]
    windows = shapes["EmWind"]
    if len(upper) != 1 or len(lower) != 1 or not fingers or not windows:
        raise CheckError(f"{name}: npn13G2 without one collector strip, one base strip and emitters")

    def contacts(strip):
        return [box for box in shapes["Cont"] if strip.contains(box.center())]

    terminals = [Terminal("C", upper[0], contacts(upper[0]), contacts(upper[0])),
                 Terminal("B", lower[0], contacts(lower[0]), contacts(lower[0])),
                 Terminal("E", fingers[0], windows)]
    for terminal in terminals[:2]:
        if not terminal.contacts:
            raise CheckError(f"{name}: npn13G2 terminal {terminal.key} has no contacts")
    return LayoutDevice(name, "npn13g2", (int(parameters["Nx"]),), centre, terminals)


def rppd_device(name, parameters, shapes, centre):
    heads = shapes["Metal1"]
    if len(heads) != 2:
        raise CheckError(f"{name}: rppd with {len(heads)} Metal1 heads, not two")
    terminals = []
    for index, head in enumerate(heads):
        contacts = [box for box in shapes["Cont"] if head.contains(box.center())]
        if not contacts:
            raise CheckError(f"{name}: rppd head without contacts")
        terminals.append(Terminal(str(index + 1), head, contacts, contacts))
    key = (micron(parameters["w"]), micron(parameters["l"]), int(parameters.get("b", 0)))
    return LayoutDevice(name, "rppd", key, centre, terminals)


# Netlist

@dataclass
class NetlistDevice:
    name: str
    model: str
    nets: list
    parameters: tuple


def read_extracted(path, cell):
    """Ports and current-carrying devices of one extracted subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no extracted netlist at {path}")
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends", text)
    if not match:
        raise CheckError(f"{path} has no subcircuit {cell}")
    ports = match[1].split()
    devices = []
    for line in match[2].splitlines():
        words = line.split()
        if not words or words[0][0] in "*." or words[0][0].upper() != "X":
            continue
        at = next((index for index, word in enumerate(words) if index and "=" not in word
                   and word.lower() in ("npn13g2", "rppd", "ptap1", "cap_cmim")), None)
        if at is None:
            raise CheckError(f"{path}: device line not understood: {line.strip()}")
        model = words[at].lower()
        values = {key.lower(): value for key, value in (word.split("=", 1) for word in words[at + 1:] if "=" in word)}
        if model == "npn13g2":
            devices.append(NetlistDevice(words[0], model, words[1:4], (int(values.get("nx", 1)),)))
        elif model == "rppd":
            key = (micron(values["w"]), micron(values["l"]), int(values.get("b", 0)))
            devices.append(NetlistDevice(words[0], model, words[1:3], key))
    return ports, devices


# Matching

def class_name(model, parameters):
    return model + "_" + "_".join(f"{value:g}" for value in parameters)


def comparison(cell, devices, labelled):
    """A KLayout netlist of devices given as (name, class, [net names]) for the comparer."""
    netlist = db.Netlist()
    circuit = db.Circuit()
    circuit.name = cell
    netlist.add(circuit)
    classes, nets = {}, {}
    for name, kind, terminals in devices:
        if kind not in classes:
            device_class = db.DeviceClass()
            device_class.name = kind
            keys = ("C", "B", "E") if kind.startswith("npn") else ("A", "B")
            for key in keys:
                definition = db.DeviceTerminalDefinition()
                definition.name = key
                device_class.add_terminal(definition)
            if not kind.startswith("npn"):
                device_class.equivalent_terminal_id(1, 0)
            netlist.add(device_class)
            classes[kind] = device_class
        device = circuit.create_device(classes[kind], name)
        for index, net_name in enumerate(terminals):
            if net_name not in nets:
                nets[net_name] = circuit.create_net(net_name)
                if net_name in labelled:
                    pin = circuit.create_pin(net_name)
                    circuit.connect_pin(pin, nets[net_name])
            device.connect_terminal(index, nets[net_name])
    return netlist, circuit, nets


def match_devices(view, layout_devices, ports, netlist_devices):
    """Pair layout and netlist devices by topology, as LVS does.

    Returns the netlist name of each layout device and the netlist net of each layout net key.
    """
    net_names = {}
    layout_nets = {}
    entries = []
    for device in layout_devices:
        terminals = []
        for terminal in device.terminals:
            net = view.net_at("Metal1", terminal.probe.center())
            key = view.net_key(net)
            layout_nets[key] = net
            net_names[key] = net.name if net.name else f"$L{key}"
            terminal.net = key
            terminals.append(net_names[key])
        entries.append((device.name, class_name(device.model, device.parameters), terminals))
    schematic = [(device.name, class_name(device.model, device.parameters), list(device.nets)) for device in netlist_devices]
    labelled = {name for name in net_names.values() if not name.startswith("$")} & set(ports)
    first, first_circuit, first_nets = comparison(view.name, entries, labelled)
    second, second_circuit, second_nets = comparison(view.name, schematic, set(ports))
    comparer = db.NetlistComparer()
    for name in labelled & set(second_nets):
        comparer.same_nets(first_nets[name], second_nets[name])
    xref = db.NetlistCrossReference()
    same = comparer.compare(first, second, xref)
    pairs = {}
    for circuit_pair in xref.each_circuit_pair():
        for pair in xref.each_device_pair(circuit_pair):
            if pair.first() is not None and pair.second() is not None:
                pairs[pair.first().name] = pair.second().name
    unmatched = [device.name for device in layout_devices if device.name not in pairs]
    if not same or unmatched:
        raise CheckError(f"{view.name}: layout and extracted netlist devices don't pair up "
                         f"({len(unmatched)} layout devices unmatched)")
    nets = {}
    for circuit_pair in xref.each_circuit_pair():
        for pair in xref.each_net_pair(circuit_pair):
            if pair.first() is not None and pair.second() is not None:
                nets[pair.first().name] = pair.second().name
    by_key = {key: nets.get(name, name) for key, name in net_names.items()}
    return pairs, by_key, layout_nets


# Simulation

def probed_netlist(text, cell):
    """The extracted subcircuit with a 1 mOhm probe in front of every device terminal.

    Zero-volt sources in the same places leave KLU without an operating point, while the
    probes drop no more than 20 uV and ngspice saves their currents with savecurrents.
    """
    text = re.sub(r"\n\+", " ", text)
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
        elif words and words[0].lower().startswith(".ends"):
            inside = False
        if inside and words and words[0][0].upper() == "X":
            model = next((word.lower() for word in words[1:] if word.lower() in ("npn13g2", "rppd")), None)
            count = {"npn13g2": 3, "rppd": 2}.get(model, 0)
            for index in range(count):
                node = f"{words[1 + index]}__{words[0]}_{index}"
                lines.append(f"RP_{words[0]}_{index} {words[1 + index]} {node} {PROBE_OHM}")
                words[1 + index] = node
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def simulate(folder, extracted):
    """Run the bench at tt and return {(instance, device): [terminal currents in A]}."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    models = kit / "libs.tech" / "ngspice"
    if not (models / ".spiceinit").is_file():
        raise CheckError(f"no ngspice set-up under {models}: set PDK_ROOT")
    if shutil.which("ngspice") is None:
        raise CheckError("ngspice is not on PATH")
    if not BENCH.is_file():
        raise CheckError(f"no bench at {BENCH}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(models / ".spiceinit", folder / ".spiceinit")
    includes = []
    for cell, path in extracted.items():
        path = Path(path)
        if not path.is_file():
            raise CheckError(f"no extracted netlist at {path}")
        if cell not in CELLS:
            includes.append(f".include {path.resolve()}")
            continue
        probed = folder / f"{cell}.spice"
        probed.write_text(probed_netlist(path.read_text(), cell))
        includes.append(f".include {probed.resolve()}")
    temp, vdd, hbt, res, cap = CORNER
    lines = BENCH.read_text().replace("$ROOT", str(ROOT)).splitlines()
    header = [lines[0], f".temp {temp}", f".param vdd={vdd}", f".lib cornerHBT.lib {hbt}",
              f".lib cornerRES.lib {res}", f".lib cornerCAP.lib {cap}"] + includes
    (folder / "deck.sp").write_text("\n".join(header + lines[1:]) + "\n")
    (folder / "op.txt").unlink(missing_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=1800)
    except subprocess.TimeoutExpired:
        raise CheckError("ngspice took longer than 30 minutes")
    output = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(output)
    if done.returncode != 0 or re.search(r"(?im)^error", output) or not (folder / "op.txt").is_file():
        raise CheckError(f"ngspice failed in {folder}, see ngspice.log")
    return read_currents(folder / "op.txt")


def read_currents(path):
    currents = {}
    pattern = re.compile(r"^@r\.(\S+)\.rp_(\S+)_(\d)\[i\]\s*=\s*(\S+)$", re.I)
    for line in Path(path).read_text().splitlines():
        found = pattern.match(line.strip())
        if found:
            instance, device, index, value = found.groups()
            terminals = currents.setdefault((instance.lower(), device.lower()), {})
            terminals[int(index)] = float(value)
    if not currents:
        raise CheckError(f"{path} holds no probe currents")
    return currents


def supply_current(currents, instance, devices, rail):
    """Current that a cell instance's devices draw from one of its rails, in A."""
    total = 0.0
    for device in devices:
        values = currents.get((instance, device.name.lower()))
        if values is None:
            raise CheckError(f"no currents of {instance}.{device.name}")
        total += sum(values[index] for index, net in enumerate(device.nets) if net == rail)
    return total


# Network solve

class Raster:
    """One layer of one net on a square grid: a cell is metal where its centre is."""

    def __init__(self, boxes, pitch, first):
        self.pitch = pitch
        left = min(box.left for box in boxes)
        bottom = min(box.bottom for box in boxes)
        self.x0 = math.floor(left / pitch) * pitch
        self.y0 = math.floor(bottom / pitch) * pitch
        columns = int(math.ceil((max(box.right for box in boxes) - self.x0) / pitch)) + 1
        rows = int(math.ceil((max(box.top for box in boxes) - self.y0) / pitch)) + 1
        self.mask = np.zeros((rows, columns), bool)
        for box in boxes:
            i1, i2, j1, j2 = self.span(box)
            self.mask[j1:j2, i1:i2] = True
        self.node = np.full(self.mask.shape, -1, np.int64)
        self.count = int(self.mask.sum())
        self.node[self.mask] = np.arange(first, first + self.count)

    def span(self, box):
        """Columns and rows whose centres lie in the box, half open."""
        def edge(value, origin):
            return max(0, int(math.ceil((value - origin) / self.pitch - 0.5 - 1e-9)))
        return (edge(box.left, self.x0), edge(box.right, self.x0), edge(box.bottom, self.y0), edge(box.top, self.y0))

    def nodes_in(self, box):
        i1, i2, j1, j2 = self.span(box)
        nodes = self.node[j1:j2, i1:i2]
        nodes = nodes[nodes >= 0]
        if nodes.size == 0:
            centre = box.center()
            i = int((centre.x - self.x0) / self.pitch)
            j = int((centre.y - self.y0) / self.pitch)
            if 0 <= j < self.node.shape[0] and 0 <= i < self.node.shape[1] and self.node[j, i] >= 0:
                return np.array([self.node[j, i]])
        return nodes.ravel()

    def links(self):
        """Neighbour pairs along x and along y."""
        horizontal = self.mask[:, :-1] & self.mask[:, 1:]
        vertical = self.mask[:-1, :] & self.mask[1:, :]
        return ((self.node[:, :-1][horizontal], self.node[:, 1:][horizontal], horizontal),
                (self.node[:-1, :][vertical], self.node[1:, :][vertical], vertical))


def conjugate_gradient(count, first, second, conductance, injection, fixed, start=None, tolerance=1e-8, limit=200000):
    diagonal = np.bincount(first, conductance, count) + np.bincount(second, conductance, count)
    free = ~fixed
    diagonal[fixed] = 1.0

    def apply(voltage):
        flow = conductance * (voltage[first] - voltage[second])
        result = np.bincount(first, flow, count) - np.bincount(second, flow, count)
        result[fixed] = 0.0
        return result

    rhs = np.where(free, injection, 0.0)
    scale = np.linalg.norm(rhs)
    if scale == 0.0:
        return np.zeros(count)
    voltage = np.zeros(count) if start is None else np.where(free, start, 0.0)
    residual = rhs - apply(voltage)
    step = residual / diagonal
    direction = step.copy()
    product = residual @ step
    for _ in range(limit):
        applied = apply(direction)
        alpha = product / (direction @ applied)
        voltage += alpha * direction
        residual -= alpha * applied
        if np.linalg.norm(residual) <= tolerance * scale:
            return voltage
        step = residual / diagonal
        following = residual @ step
        direction = step + (following / product) * direction
        product = following
    raise CheckError("the resistor network solve did not converge")


@dataclass
class Network:
    """The metal and vias of one net, with its fixed nodes, ready for any set of injected currents."""

    shapes: dict
    rasters: dict
    count: int
    first: np.ndarray
    second: np.ndarray
    conductance: np.ndarray
    vias: list
    fixed: np.ndarray

    def injection(self, sources):
        """Node currents from (layer, box, current in A) entries, each spread over its nodes."""
        vector = np.zeros(self.count)
        for layer, box, current in sources:
            raster = self.rasters.get(layer)
            nodes = raster.nodes_in(box) if raster is not None else np.array([])
            if nodes.size == 0:
                raise CheckError(f"no {layer} of the net at ({box.center().x:.3f}, {box.center().y:.3f})")
            np.add.at(vector, nodes, current / nodes.size)
        return vector


def grid_pitch(metal, boxes):
    """A quarter of the narrowest box of the layer, from the metal's own pitch up to 0.5 um."""
    narrowest = min(min(box.width(), box.height()) for box in boxes)
    return min(max(metal.pitch_um, math.floor(narrowest / 4 / 0.025) * 0.025), 0.5)


def build_network(shapes, grounds):
    """Resistor network of a net from its boxes by layer, held at 0 V on the ground boxes."""
    rasters, first, second, conductance = {}, [], [], []
    count = 0
    for metal in METALS:
        boxes = shapes.get(metal.name)
        if not boxes:
            continue
        raster = Raster(boxes, grid_pitch(metal, boxes), count)
        rasters[metal.name] = raster
        count += raster.count
        for a, b, _ in raster.links():
            first.append(a)
            second.append(b)
            conductance.append(np.full(a.size, 1.0 / metal.sheet_ohm))
    vias = []
    for cut in ROUTING:
        boxes = shapes.get(cut.name) or []
        if not boxes:
            continue
        if cut.below not in rasters or cut.above not in rasters:
            raise CheckError(f"{cut.name} cuts without {cut.below} and {cut.above} of the same net")
        for box in boxes:
            lower = rasters[cut.below].nodes_in(box)
            upper = rasters[cut.above].nodes_in(box)
            if lower.size == 0 or upper.size == 0:
                raise CheckError(f"{cut.name} cut at ({box.center().x:.3f}, {box.center().y:.3f}) misses its metal")
            share = equivalent_cuts(cut, box) / cut.ohm
            pairs = max(lower.size, upper.size)
            lower_nodes = np.resize(lower, pairs)
            upper_nodes = np.resize(upper, pairs)
            start = sum(part.size for part in first)
            first.append(lower_nodes)
            second.append(upper_nodes)
            conductance.append(np.full(pairs, share / pairs))
            vias.append((cut, box, start, start + pairs))
    if count == 0:
        raise CheckError("the net has no metal")
    first = np.concatenate(first) if first else np.zeros(0, np.int64)
    second = np.concatenate(second) if second else np.zeros(0, np.int64)
    conductance = np.concatenate(conductance) if conductance else np.zeros(0)
    fixed = np.zeros(count, bool)
    for layer, box in grounds:
        if layer not in rasters:
            raise CheckError(f"no {layer} under the reference at ({box.center().x:.3f}, {box.center().y:.3f})")
        nodes = rasters[layer].nodes_in(box)
        if nodes.size == 0:
            raise CheckError(f"no {layer} under the reference at ({box.center().x:.3f}, {box.center().y:.3f})")
        fixed[nodes] = True
    if not fixed.any():
        raise CheckError("the net has no reference")
    connected(count, first, second, fixed)
    return Network(shapes, rasters, count, first, second, conductance, vias, fixed)


def connected(count, first, second, fixed):
    """Fail when rasterising split the net, since a floating part would leave the solve singular."""
    parent = np.arange(count)

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b in zip(first.tolist(), second.tolist()):
        ra, rb = root(a), root(b)
        if ra != rb:
            parent[max(ra, rb)] = min(ra, rb)
    roots = {root(node) for node in range(count)}
    grounded = {root(node) for node in np.flatnonzero(fixed).tolist()}
    if roots - grounded:
        raise CheckError(f"{len(roots - grounded)} part(s) of the net lost their connection on the grid")


def solve(network, sources, start=None):
    """Link currents per layer and per via cut, and the node voltages, for one set of injected currents."""
    voltage = conjugate_gradient(network.count, network.first, network.second, network.conductance,
                                 network.injection(sources), network.fixed, start)
    flows = {}
    for name, raster in network.rasters.items():
        horizontal = np.zeros(raster.mask.shape)
        vertical = np.zeros(raster.mask.shape)
        metal = METAL[name]
        (a, b, where_x), (c, d, where_y) = raster.links()
        horizontal[:, :-1][where_x] = (voltage[a] - voltage[b]) / metal.sheet_ohm
        vertical[:-1, :][where_y] = (voltage[c] - voltage[d]) / metal.sheet_ohm
        flows[name] = (horizontal, vertical)
    vias = []
    for cut, box, start, end in network.vias:
        current = network.conductance[start:end] * (voltage[network.first[start:end]] - voltage[network.second[start:end]])
        vias.append((cut, box, float(current.sum())))
    return flows, vias, voltage


def wire_currents(network, flows):
    """Largest current across any cut line of every drawn box, along x and along y, in A."""
    found = []
    for name, boxes in network.shapes.items():
        if name not in network.rasters:
            continue
        raster = network.rasters[name]
        horizontal, vertical = flows[name]
        for box in boxes:
            i1, i2, j1, j2 = raster.span(box)
            best = (0.0, box.height(), box.center())
            if i2 - i1 >= 2 and j2 > j1:
                along = horizontal[j1:j2, i1:i2 - 1].sum(axis=0)
                k = int(np.argmax(np.abs(along)))
                width = max(box.height(), (j2 - j1) * raster.pitch)
                best = max(best, (abs(along[k]) / width * box.height(), box.height(),
                                  db.DPoint(raster.x0 + (i1 + k + 1) * raster.pitch, box.center().y)),
                           key=lambda entry: entry[0] / entry[1])
            if j2 - j1 >= 2 and i2 > i1:
                across = vertical[j1:j2 - 1, i1:i2].sum(axis=1)
                k = int(np.argmax(np.abs(across)))
                width = max(box.width(), (i2 - i1) * raster.pitch)
                candidate = (abs(across[k]) / width * box.width(), box.width(),
                             db.DPoint(box.center().x, raster.y0 + (j1 + k + 1) * raster.pitch))
                if candidate[0] / candidate[1] > best[0] / best[1]:
                    best = candidate
            found.append((name, box, best[2], best[1], best[0]))
    return found


def via_groups(vias):
    """Cuts of one layer standing within twice their spacing of each other, with the sum of their
    currents and the largest current of one equivalent cut."""
    groups = []
    by_layer = {}
    for cut, box, current in vias:
        by_layer.setdefault(cut.name, []).append((cut, box, current))
    for entries in by_layer.values():
        reach = 2 * entries[0][0].space_um
        parent = list(range(len(entries)))

        def root(node):
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        size = max(max(box.width(), box.height()) for _, box, _ in entries) + reach
        cells = {}
        for index, (_, box, _) in enumerate(entries):
            cells.setdefault((int(box.center().x // size), int(box.center().y // size)), []).append(index)
        for (i, j), members in cells.items():
            for di in (-1, 0, 1):
                for dj in (-1, 0, 1):
                    for other in cells.get((i + di, j + dj), ()):
                        for index in members:
                            if other > index and entries[index][1].enlarged(reach / 2).overlaps(entries[other][1].enlarged(reach / 2)):
                                parent[root(other)] = root(index)
        clusters = {}
        for index in range(len(entries)):
            clusters.setdefault(root(index), []).append(entries[index])
        for members in clusters.values():
            cut = members[0][0]
            peak = max(abs(current) / equivalent_cuts(cut, box) for _, box, current in members)
            groups.append((cut, [box for _, box, _ in members], sum(abs(current) for _, _, current in members), peak))
    return groups


def check_net(cell, net, network, states):
    """Elements of one net over the report current, worst over the states, and those below it over their limit."""
    worst = {}
    voltage = None
    for sources in states:
        flows, vias, voltage = solve(network, sources, voltage)
        for layer, box, point, width, current in wire_currents(network, flows):
            key = (layer, box.left, box.bottom, box.right, box.top)
            element = Element(cell, net, layer, point.x, point.y, round(width, 4), current * 1e3,
                              width * METAL[layer].limit_ma_um)
            if key not in worst or element.ratio > worst[key].ratio:
                worst[key] = element
        for cut, boxes, current, peak in via_groups(vias):
            element = cut_element(cell, net, cut, boxes, current, peak)
            key = (cut.name, element.x, element.y)
            if key not in worst or element.ratio > worst[key].ratio:
                worst[key] = element
    return list(worst.values())


def judge(elements):
    """Split elements into those checked (over the report current) and the rest."""
    checked = [element for element in elements if element.current_ma > REPORT_MA]
    below = [element for element in elements if element.current_ma <= REPORT_MA]
    return checked, below


# Cell check

def pin_boxes(view, net):
    """The pin boxes that carry a net's labels, with their metal."""
    found = []
    for layer, point, boxes in view.labels.get(net, []):
        found += [(layer, box) for box in boxes]
    return found


def edge_strip(box, side):
    if side == "left":
        return db.DBox(box.left, box.bottom, box.left + EDGE_UM, box.top)
    return db.DBox(box.right - EDGE_UM, box.bottom, box.right, box.top)


def check_cell(cell, gds, extracted, currents, supply, log=print):
    """Every element over the report current in one cell, worst over the four states."""
    view = LayoutView(gds)
    if view.name != cell:
        raise CheckError(f"{gds} holds cell {view.name}, not {cell}")
    ports, netlist_devices = read_extracted(extracted, cell)
    layout_devices = view.devices()
    pairs, net_names, layout_nets = match_devices(view, layout_devices, ports, netlist_devices)
    by_name = {device.name: device for device in netlist_devices}
    log(f"{cell}: {len(layout_devices)} devices paired with the extracted netlist")

    # Read the currents of every state
    states = []
    for state in range(STATES):
        instance = INSTANCES[cell].format(state)
        values = {}
        for device in netlist_devices:
            found = currents.get((instance, device.name.lower()))
            if found is None or len(found) != len(device.nets):
                raise CheckError(f"no currents of {instance}.{device.name} in the operating point")
            values[device.name] = [found[index] for index in range(len(device.nets))]
        states.append(values)

    # A net between two devices only, like an emitter and its degeneration, names neither of them
    degree = {}
    for device in netlist_devices:
        for net in device.nets:
            degree[net] = degree.get(net, 0) + 1
    groups = {}
    for device in netlist_devices:
        nets = tuple(net if net in ports or degree[net] > 2 else "" for net in device.nets)
        groups.setdefault((device.model, device.parameters, nets), []).append(device.name)

    # Give devices that only their place tells apart the largest currents of their group
    shared = [members for members in groups.values() if len(members) > 1]
    for values in states:
        for members in shared:
            for index in range(len(values[members[0]])):
                largest = max((values[name][index] for name in members), key=abs)
                for name in members:
                    values[name][index] = largest
    for members in shared:
        largest = max(max(abs(value) for value in states[state][members[0]]) for state in range(STATES))
        if largest * 1e3 > REPORT_MA / 10:
            log(f"shared: {cell} {' '.join(sorted(members))} each take {largest * 1e3:.3f} mA, the largest of the group")

    # Terminal currents by layout net, and contacts and resistor bodies over the report current
    sources = {}
    elements = []
    for device in layout_devices:
        netlist_device = by_name[pairs[device.name]]
        for index, terminal in enumerate(device.terminals):
            net = net_names[terminal.net]
            if device.model == "rppd":
                slot = netlist_device.nets.index(net) if net in netlist_device.nets else None
                if slot is None:
                    raise CheckError(f"{cell}: {device.name} head on {net} is not a terminal of {netlist_device.name}")
                if netlist_device.nets[0] == netlist_device.nets[1]:
                    slot = index
            else:
                slot = "CBE".index(terminal.key)
            weights = [equivalent_cuts(CUT["Cont"], box) for box in terminal.inject] if terminal.contacts \
                else [1] * len(terminal.inject)
            for state, values in enumerate(states):
                current = values[netlist_device.name][slot]
                for box, weight in zip(terminal.inject, weights):
                    sources.setdefault(terminal.net, [[] for _ in range(STATES)])[state].append(
                        ("Metal1", box, -current * weight / sum(weights)))
            if terminal.contacts:
                largest = max(abs(values[netlist_device.name][slot]) for values in states)
                elements.append(cut_element(cell, net, CUT["Cont"], terminal.contacts, largest))
        if device.model == "rppd":
            width = device.parameters[0]
            largest = max(abs(values[netlist_device.name][0]) for values in states)
            elements.append(Element(cell, "/".join(netlist_device.nets[:2]), "rppd", device.centre.x, device.centre.y,
                                    width, largest * 1e3, width * RPPD_LIMIT_MA_UM))

    # Add the rails and nets of interest that no device of the cell touches
    required = set(REQUIRED_NETS.get(cell, ()))
    for name in required:
        if not pin_boxes(view, name):
            raise CheckError(f"{cell}: net of interest {name} has no labelled pin in {gds}")
    for name in required | set(RAILS):
        for layer, box in pin_boxes(view, name):
            net = view.net_at(layer, box.center())
            key = view.net_key(net)
            layout_nets[key] = net
            net_names.setdefault(key, name)
            sources.setdefault(key, [[] for _ in range(STATES)])

    # Solve every net that can carry more than the report current anywhere
    for key, per_state in sorted(sources.items(), key=lambda item: str(net_names[item[0]])):
        net = net_names[key]
        flowing = max(sum(current for _, _, current in entries if current > 0) for entries in per_state)
        pins = pin_boxes(view, net) if net in ports else []
        if net in RAILS:
            through = supply.get((cell, net), [0.0] * STATES)
            flowing = max(flowing, max(abs(value) for value in through))
        if flowing * 1e3 <= REPORT_MA and net not in required:
            continue
        shapes = {}
        for layer in list(METAL) + [cut.name for cut in ROUTING]:
            boxes = view.net_shapes(layout_nets[key], layer)
            if boxes:
                shapes[layer] = boxes
        if net in RAILS:
            if not pins:
                raise CheckError(f"{cell}: rail {net} has no pin")
            grounds = [(layer, edge_strip(box, "left")) for layer, box in pins]
            for state in range(STATES):
                for layer, box in pins:
                    per_state[state].append((layer, edge_strip(box, "right"), -through[state]))
        elif pins:
            grounds = pins
        else:
            # Hold an inner net at its largest terminal. Only the shared group currents leave an imbalance there.
            layer, box, _ = max(per_state[0], key=lambda entry: abs(entry[2]))
            grounds = [(layer, box)]
            imbalance = max(abs(sum(current for _, _, current in entries)) for entries in per_state)
            if imbalance > 0.02 * flowing + 1e-6:
                raise CheckError(f"{cell}: currents of inner net {net} miss by {imbalance * 1e3:.3f} mA")
        try:
            network = build_network(shapes, grounds)
            found = check_net(cell, net, network, per_state)
        except CheckError as error:
            raise CheckError(f"{cell} {net}: {error}")
        largest = max((element.current_ma for element in found), default=0.0)
        log(f"net: {cell} {net} {network.count} nodes, largest current {largest:.3f} mA")
        elements += found
        required.discard(net)
    if required:
        raise CheckError(f"{cell}: net(s) of interest {', '.join(sorted(required))} not found among the device terminals")
    return elements


def report(elements_by_cell, log=print):
    """Print the checked elements and the worst ratios; return True when every element is in its limit."""
    worst = 0.0
    passed = True
    for cell, elements in elements_by_cell.items():
        checked, below = judge(elements)
        for element in sorted(checked, key=lambda element: -element.ratio):
            log(element.line())
        cell_worst = max((element.ratio for element in checked), default=0.0)
        over = [element for element in checked if element.ratio > 1.0]
        log(f"worst: {cell} {cell_worst:.3f} ({len(checked)} elements over {REPORT_MA:g} mA, {len(over)} over the limit)")
        small = [element for element in below if element.ratio > 1.0]
        if small:
            log(f"note: {cell} has {len(small)} elements under {REPORT_MA:g} mA over their limit, not judged")
        worst = max(worst, cell_worst)
        passed = passed and not over
    log(f"current_density_worst_ratio = {worst:.3f}")
    return passed


def check_cells(cells, gds, extracted, currents, log=print):
    """Elements of every cell, by cell, from one operating point."""

    # Take the supply of the cells to the right along each cell's rails
    supply = {}
    for cell in cells:
        for rail in RAILS:
            values = [0.0] * STATES
            for other in DOWNSTREAM[cell]:
                _, devices = read_extracted(extracted[other], other)
                for state in range(STATES):
                    values[state] += supply_current(currents, INSTANCES[other].format(state), devices, rail)
            supply[(cell, rail)] = values
            if any(values):
                log(f"through: {cell} {rail} carries {max(abs(value) for value in values) * 1e3:.3f} mA "
                    f"of {' '.join(DOWNSTREAM[cell])} from edge to edge")

    return {cell: check_cell(cell, Path(gds) / f"{cell}.gds", extracted[cell], currents, supply, log) for cell in cells}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quad.current_density", description="Current density of wires, contacts, vias and rppd at the tt operating point")
    parser.add_argument("cells", nargs="*", default=list(CELLS), help="cells to check (QENC2 QTERM QDEC2)")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"), help="folder of CELL.gds")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"), help="folder of CELL.spice")
    parser.add_argument("--work", default=str(ROOT / "build" / "current_density"), help="folder for the ngspice run")
    arguments = parser.parse_args(argv)
    try:
        unknown = [cell for cell in arguments.cells if cell not in CELLS]
        if unknown:
            raise CheckError(f"no current density rules for {', '.join(unknown)}")
        extracted = {cell: Path(arguments.extracted) / f"{cell}.spice" for cell in ("QREF", "QTERM", "QENC2", "QDEC2")}
        for cell in arguments.cells:
            if not (Path(arguments.gds) / f"{cell}.gds").is_file():
                raise CheckError(f"no layout at {Path(arguments.gds) / f'{cell}.gds'}")
        print(f"current_density: operating point at tt in {arguments.work}")
        currents = simulate(arguments.work, extracted)
        elements = check_cells(arguments.cells, Path(arguments.gds), extracted, currents)
    except CheckError as error:
        # Exit 2 when the check can't run, so a caller never takes it for a measured miss
        print(f"current_density: error: {error}", file=sys.stderr)
        return 2
    return 0 if report(elements) else 1


if __name__ == "__main__":
    sys.exit(main())
