import importlib.util
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

TOP = "micromixer"
BENCH_INSTANCE = "xdut"
BENCH_NETS = ("vcc", "0", "rfpin", "lop", "lon", "ifp", "ifn", "pd")

NPN = "npn13g2"
MOS_CLASSES = {"sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv", "sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv"}
PASSIVES = {"rppd": 3, "rsil": 3, "rhigh": 3, "cap_cmim": 2}
GROUND = {"0", "gnd"}

LO = 19.0e9
CONDUCTING_AMPERES = 10e-6

# The decks write these columns by name, so the scan list leaves them out to keep each column once.
DECK_COLUMNS = ("v(ifp)", "v(ifn)", "v(rfpin)", "v(pd)")


def sibling(name):
    qualified = f"pismo.measure.{name}"
    if qualified in sys.modules:
        return sys.modules[qualified]

    # Load by path, because pismo/__init__.py imports klayout, which signoff's python3 does not have.
    spec = importlib.util.spec_from_file_location(qualified, Path(__file__).with_name(f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    sys.modules[qualified] = module
    spec.loader.exec_module(module)
    return module


twotone = sibling("twotone")
MeasureError = twotone.MeasureError


@dataclass
class Npn:
    instance: str
    collector: str
    base: str
    emitter: str
    units: int
    representative_units: int
    members: int
    current: str


@dataclass
class Mos:
    instance: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass
class Devices:
    npn: list
    mos: list
    dummies: list

    def mos_of(self, kind):
        return [device for device in self.mos if device.kind == kind]


@dataclass
class Figure:
    name: str
    value: float
    device: str
    time: float


# NETLIST

@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    parameters: dict
    where: str


def logical_lines(text, source):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"{source} line {number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((f"{source} line {number}", line))
    return lines


def instance(line, where):
    words = line.split()
    named = [index for index, word in enumerate(words) if "=" in word]
    positional = words if not named else words[:named[0]]
    parameters = {}
    for word in words[len(positional):]:
        key, _, value = word.partition("=")
        if not key or not value or "=" in value:
            raise MeasureError(f"{where}: cannot read the parameter {word!r}")
        parameters[key.lower()] = value
    if len(positional) < 3:
        raise MeasureError(f"{where}: an instance needs a name, nodes and a cell: {line!r}")
    return Instance(positional[0].lower(), [node.lower() for node in positional[1:-1]],
                    positional[-1].lower(), parameters, where)


def subcircuits(text, source="netlist"):
    found = {}
    current = None
    for where, line in logical_lines(text, source):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"{where}: .subckt inside {current.name}")
            if len(words) < 2:
                raise MeasureError(f"{where}: .subckt with no name")
            if any("=" in word for word in words):
                raise MeasureError(f"{where}: subcircuit parameters are not read here")
            name = words[1].lower()
            if name in found:
                raise MeasureError(f"{where}: a second subcircuit {name}")
            current = Subcircuit(name, [port.lower() for port in words[2:]], [])
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(f"{where}: .ends outside a subcircuit")
            found[current.name] = current
            current = None
        elif keyword.startswith("x") and current is not None:
            current.instances.append(instance(line, where))
        else:
            raise MeasureError(f"{where}: cannot read {line!r}")
    if current is not None:
        raise MeasureError(f"{source}: {current.name} has no .ends")
    return found


# DEVICE TABLE

def units_of(device):
    text = device.parameters.get("nx", "1")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{device.where}: Nx={text} is not a number") from None
    if value < 1 or value != int(value):
        raise MeasureError(f"{device.where}: Nx={text} is not a whole number of units")
    return int(value)


def vector(net):
    return None if net == "0" else f"v({net})"


def flatten(found, cell, nets, path, npn, mos, dummies, inside=()):
    if cell in inside:
        raise MeasureError(f"{path}: {cell} places itself")
    definition = found[cell]
    if len(nets) != len(definition.ports):
        raise MeasureError(f"{path} connects {len(nets)} nets to {cell}, which has {len(definition.ports)} ports")
    mapping = dict(zip(definition.ports, nets))

    def net(node):
        if node in mapping:
            return mapping[node]
        return "0" if node in GROUND else f"{path}.{node}"

    for device in definition.instances:
        name = f"{path}.{device.name}"
        connected = [net(node) for node in device.nodes]

        if device.cell in found:
            flatten(found, device.cell, connected, name, npn, mos, dummies, inside + (cell,))
            continue

        expected = 4 if device.cell == NPN or device.cell in MOS_CLASSES else PASSIVES.get(device.cell)
        if expected is None:
            raise MeasureError(f"{device.where}: {name} places {device.cell}, which is no subcircuit of the "
                               f"netlist and no kit device that the scan knows")
        if len(connected) != expected:
            raise MeasureError(f"{device.where}: {name} connects {len(connected)} nets to {device.cell}, "
                               f"which has {expected} terminals")

        if device.cell == NPN:
            units = units_of(device)
            if len(set(connected)) == 1:
                dummies.append(name)
                continue
            npn.append((name, connected, units))
        elif device.cell in MOS_CLASSES:
            mos.append(Mos(name, MOS_CLASSES[device.cell], *connected))


def flattened(text, source):
    found = subcircuits(text, source)
    if TOP not in found:
        raise MeasureError(f"{source}: no subcircuit {TOP}")
    raw = []
    mos = []
    dummies = []
    flatten(found, TOP, list(BENCH_NETS), BENCH_INSTANCE, raw, mos, dummies)
    return raw, mos, dummies


def device_table(text, source="netlist"):
    raw, mos, dummies = flattened(text, source)

    # Devices with the same collector, base and emitter nets carry the same voltages, so one stands for all.
    groups = {}
    for name, (collector, base, emitter, _), units in raw:
        key = (collector, base, emitter)
        if key not in groups:
            groups[key] = Npn(name, collector, base, emitter, 0, units, 0, f"@q.{name}.q{NPN}[ic]")
        groups[key].units += units
        groups[key].members += 1
    if not groups and not mos:
        raise MeasureError(f"{source}: {TOP} holds no npn13G2 and no MOS device")
    return Devices(list(groups.values()), mos, dummies)


def read_devices(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no netlist")
    return device_table(twotone.read_text(path), str(path))


def vectors(devices):
    names = []
    for group in devices.npn:
        names += [vector(group.collector), vector(group.base), vector(group.emitter), group.current]
    for device in devices.mos:
        names += [vector(device.drain), vector(device.gate), vector(device.source), vector(device.bulk)]
    result = []
    for name in names:
        if name is not None and name not in DECK_COLUMNS and name not in result:
            result.append(name)
    return result


def include(devices, source):
    return (f"* Written by benches/micromixer/scan.py from {source}. Run it again when the block changes.\n"
            f"set scan = ( {' '.join(vectors(devices))} )\n")


# OPERATING POINT START

def every_npn(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no netlist")
    raw, _, dummies = flattened(twotone.read_text(path), str(path))
    names = [name for name, _, _ in raw] + dummies
    if not names:
        raise MeasureError(f"{path}: {TOP} holds no npn13G2")
    return names


def off_include(names, source):
    # Each npn13G2 starts the operating point with its junctions at 0 V rather than at the critical
    # voltage. From the critical voltage the first Newton step of ngspice's VBIC with self-heating
    # returns NaN in the thermal node, and no later step of the operating point recovers from it in this
    # block.
    lines = [f"* Written by benches/micromixer/scan.py from {source}. Run it again when the block changes.",
             "* Include it in the control section before each analysis that starts from an operating point."]
    lines += [f"alter @q.{name}.q{NPN}[off]=1" for name in names]
    return "\n".join(lines) + "\n"


def running_point(text, source):
    voltages = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        name = name.strip()
        try:
            volts = float(value)
        except ValueError:
            volts = math.nan
        if not equals or not name or " " in name or not math.isfinite(volts):
            raise MeasureError(f"{source} line {number}: cannot read {line.strip()!r} as a node and its voltage")
        voltages[name] = volts
    return voltages


def nodes_include(voltages, source):
    # Every node of the block down to the kit cells' thermal nodes makes the guess, but not the
    # devices' internal nodes. A guess of the block's own nets alone left two of eight tt samples and
    # fast_hot without an operating point.
    chosen = sorted(name for name in voltages if name.startswith(f"{BENCH_INSTANCE}.") and "#" not in name)
    if not chosen:
        raise MeasureError(f"{source}: no node of {BENCH_INSTANCE} to start from")
    lines = [f"* Written by benches/micromixer/start.py from {source}. Run it again when the block changes.",
             "* The running point at tt is the operating point's first guess at every corner and in power-down."]
    lines += [f".nodeset v({name})={voltages[name]:.4g}" for name in chosen]
    return "\n".join(lines) + "\n"


# LO-PERIOD MEANS

def period_means(times, values, frequency=LO):
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError(f"{len(times)} times against {len(values)} values, at least 2 of each are needed")
    period = 1 / frequency

    # Periods are counted from t = 0. A period that the run does not cover from edge to edge, such as
    # the part period at the end, gets no mean, so nothing is judged on it.
    tolerance = 1e-6
    index = numpy.floor(times * frequency + tolerance).astype(int)
    first = math.ceil(times[0] * frequency - tolerance)
    last = math.floor(times[-1] * frequency + tolerance) - 1
    if last < first:
        return numpy.full(len(times), numpy.nan)

    # integral at the sample times, then at the period edges
    cumulative = numpy.concatenate([[0.0], numpy.cumsum(numpy.diff(times) * (values[1:] + values[:-1]) / 2)])
    edges = numpy.clip(numpy.arange(first, last + 2) * period, times[0], times[-1])
    segment = numpy.clip(numpy.searchsorted(times, edges, side="right") - 1, 0, len(times) - 2)
    share = (edges - times[segment]) / (times[segment + 1] - times[segment])
    at_edge = values[segment] + share * (values[segment + 1] - values[segment])
    integral = cumulative[segment] + (edges - times[segment]) * (values[segment] + at_edge) / 2
    means = numpy.diff(integral) / period

    result = numpy.full(len(times), numpy.nan)
    whole = (index >= first) & (index <= last)
    result[whole] = means[index[whole] - first]
    return result


# SCAN FIGURES

def column(table, name):
    if name is None:
        return numpy.zeros(len(table["time"]))
    if name not in table:
        raise MeasureError(f"no vector {name} among the {len(table)} columns of the run")
    return table[name]


def node(table, net):
    return column(table, vector(net))


def greatest(candidates):
    return max(candidates, key=lambda figure: figure.value)


def peak(name, values, device, times):
    index = int(numpy.argmax(values))
    return Figure(name, float(values[index]), device, float(times[index]))


def recorded_current(table, name):
    # ngspice writes a device current saved before a reset as one value repeated at every time point,
    # so a current that never changes is refused rather than judged.
    values = column(table, name)
    if name is not None and len(values) > 2 and numpy.all(values == values[0]):
        raise MeasureError(f"{name} holds {values[0]:.6g} A at all {len(values)} time points, so ngspice did not "
                           f"record it; save it after the reset that precedes the run")
    return values


def vce_max(table, devices):
    times = table["time"]
    candidates = []
    for group in devices.npn:
        current = period_means(times, recorded_current(table, group.current))
        counted = current > CONDUCTING_AMPERES * group.representative_units
        if not counted.any():
            continue
        vce = node(table, group.collector) - node(table, group.emitter)
        candidates.append(peak("vce_max_v", numpy.where(counted, vce, -numpy.inf), group.instance, times))
    if not candidates:
        raise MeasureError(f"no npn13G2 carries more than {CONDUCTING_AMPERES * 1e6:g} uA a unit over any "
                           f"whole LO period of the run, so the block never conducted")
    return greatest(candidates)


def veb_reverse_max(table, devices):
    if not devices.npn:
        raise MeasureError("the block holds no npn13G2")
    times = table["time"]
    return greatest([peak("veb_reverse_max_v", node(table, group.emitter) - node(table, group.base),
                          group.instance, times) for group in devices.npn])


def mos_max(table, devices, kind):
    times = table["time"]
    candidates = []
    for device in devices.mos_of(kind):
        drain, gate, source = (node(table, net) for net in (device.drain, device.gate, device.source))
        stress = numpy.maximum.reduce([abs(gate - source), abs(drain - source), abs(gate - drain)])
        candidates.append(peak(f"{kind}_mos_max_v", stress, device.instance, times))
    return greatest(candidates) if candidates else None


def scan(table, devices):
    if "time" not in table:
        raise MeasureError("the run has no time column")
    result = [vce_max(table, devices), veb_reverse_max(table, devices)]
    for kind in ("hv", "lv"):
        found = mos_max(table, devices, kind)
        if found is None:
            raise MeasureError(f"the block holds no sg13_{kind} device, so {kind}_mos_max_v has no figure")
        result.append(found)
    return result


def worst(*scans):
    return [greatest(figures) for figures in zip(*scans)]


def printed(figures):
    lines = []
    for figure in figures:
        lines.append(f"{figure.name} = {figure.value:.4f}")
        if figure.device is not None:
            lines.append(f"# {figure.name} at {figure.device}, t {figure.time * 1e9:.4f} ns")
    return lines
