"""Design quantities read from the source netlists, the kit's mismatch file, the sequencer and the benches."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

# summing nodes, stage-1 outputs and outputs of the FDDA, one tuple a side
SIDES = (("x1", "y1", "t1", "outp"), ("x2", "y2", "t2", "outn"))


class DesignError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict

    def size(self, key):
        return parse_number(self.params[key])


@dataclass
class Group:
    """Identical units, per side of the amplifier."""
    name: str
    unit: Device
    per_side: int

    @property
    def area_um2(self):
        return self.per_side * self.unit.size("w") * self.unit.size("l") * 1e12


def parse_number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[afpnumkgt])?", text.strip().lower())
    if not match:
        raise DesignError(f"{text!r} is not a SPICE number")
    scale = {None: 1, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}[match.group(2)]
    return float(match.group(1)) * scale


def read_subcircuit(path, name):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such file")
    lines = []
    for raw in path.read_text().splitlines():
        raw = raw.split(";")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())

    devices, inside = [], False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == name
        elif keyword == ".ends":
            if inside:
                break
        elif inside and keyword[0] == "x":
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(nodes) < 3:
                raise DesignError(f"{path}: {words[0]} has too few nodes")
            devices.append(Device(keyword, nodes[:-1], nodes[-1], params))
    if not devices:
        raise DesignError(f"{path}: no devices in subcircuit {name}")
    return devices


def read_ports(path, name):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word.lower() for word in words[2:]]
    raise DesignError(f"{path}: no subcircuit {name}")


def divider_nodes(path, name="meeda_gain"):
    """Inner nodes of the divider's rppd chain, for the node sets of the divider run alone."""
    ports = set(read_ports(path, name))
    nodes = {node for d in read_subcircuit(path, name) if d.model == "rppd" for node in d.nodes[:2]}
    inner = sorted(nodes - ports)
    if not inner:
        raise DesignError(f"{path}: the divider has no inner nodes")
    return inner


# Device groups of the offset and noise estimates

def mos_groups(devices):
    def pick(name, model, test):
        sides = [[d for d in devices if d.model == model and test(d, side)] for side in SIDES]
        if not sides[0] or len(sides[0]) != len(sides[1]):
            raise DesignError(f"{name}: {len(sides[0])} and {len(sides[1])} units on the two sides")
        units = sides[0] + sides[1]
        first = units[0]
        for unit in units:
            if any(unit.params.get(key) != first.params.get(key) for key in ("w", "l", "ng")):
                raise DesignError(f"{name}: {unit.name} differs from {first.name} in size")
        return Group(name, first, len(sides[0]))

    def drain_gate_source(d):
        return d.nodes[0], d.nodes[1], d.nodes[2]

    return {
        "pair_a": pick("pair_a", "sg13_lv_pmos", lambda d, s: drain_gate_source(d)[0] == s[0] and drain_gate_source(d)[1] in ("vpp", "vpn")),
        "pair_b": pick("pair_b", "sg13_lv_pmos", lambda d, s: drain_gate_source(d)[0] == s[0] and drain_gate_source(d)[1] in ("vnp", "vnn")),
        "sink": pick("sink", "sg13_lv_nmos", lambda d, s: drain_gate_source(d)[0] == s[0] and drain_gate_source(d)[2] == "vss"),
        "top": pick("top", "sg13_lv_pmos", lambda d, s: drain_gate_source(d)[0] == s[2] and drain_gate_source(d)[2] == "vdd"),
        "tail": tail_group(devices),
    }


def tail_group(devices):
    # the tail units of pair A, each carrying the current of one pair unit
    sources = {d.nodes[2] for d in devices if d.model == "sg13_lv_pmos" and d.nodes[1] in ("vpp", "vpn")}
    if len(sources) != 1:
        raise DesignError(f"pair A has {len(sources)} common sources, one is expected")
    units = [d for d in devices if d.model == "sg13_lv_pmos" and d.nodes[0] in sources and d.nodes[2] == "vdd"]
    if not units:
        raise DesignError("pair A has no tail")
    return Group("tail", units[0], len(units))


# Miller compensation: cmim units from the nulling node to the output, rppd units in series from y

@dataclass
class Miller:
    capacitor: Device
    capacitors: int
    resistor: Device
    resistors: int


def miller(devices):
    found = []
    for _, stage_1, _, output in SIDES:
        resistors = [d for d in devices if d.model == "rppd"]
        capacitors = [d for d in devices if d.model == "cap_cmim" and output in d.nodes[:2]]

        # walk the rppd chain from the stage-1 output
        path, node, used = [], stage_1, set()
        while True:
            step = [d for d in resistors if d.name not in used and node in d.nodes[:2]]
            if len(step) != 1:
                break
            resistor = step[0]
            used.add(resistor.name)
            path.append(resistor)
            node = resistor.nodes[1] if resistor.nodes[0] == node else resistor.nodes[0]
            if any(node in c.nodes[:2] for c in capacitors):
                break
        parallel = [c for c in capacitors if node in c.nodes[:2] and node != output]
        if not path or not parallel:
            raise DesignError(f"no nulling resistor and Miller capacitor from {stage_1} to {output}")
        for group in (path, parallel):
            if any(d.params != group[0].params for d in group):
                raise DesignError(f"Miller units from {stage_1} differ in size")
        found.append(Miller(parallel[0], len(parallel), path[0], len(path)))
    shapes = [(m.capacitor.params, m.capacitors, m.resistor.params, m.resistors) for m in found]
    if shapes[0] != shapes[1]:
        raise DesignError("the two sides' Miller networks differ")
    return found[0]


# Kit mismatch coefficients

@dataclass
class Mismatch:
    vth_v_um: float
    current_factor_um: float


def kit_mismatch(pdk_root, kit="ihp-sg13g2"):
    if kit != "ihp-sg13g2":
        raise DesignError(f"no mismatch reader for kit {kit}")
    folder = Path(pdk_root) / kit / "libs.tech" / "ngspice" / "models"
    return read_mismatch(folder / "sg13g2_moslv_mismatch.lib", folder / "sg13g2_moslv_mod_mismatch.lib")


def read_mismatch(parameters, models):
    for path in (parameters, models):
        if not Path(path).is_file():
            raise DesignError(f"{path}: no such file")
    values = dict(re.findall(r"(?im)^\s*\.param\s+(sg13g2_lv_[np]mos_\w+_mm)\s*=\s*(\S+)", Path(parameters).read_text()))
    text = re.sub(r"\s+", "", Path(models).read_text())
    found = {}
    for kind in ("nmos", "pmos"):
        pair = []
        for quantity, nominal in (("delvto", 0), ("factuo", 1)):
            name = f"sg13g2_lv_{kind}_{quantity}_mm"
            # the sigma scales as one over the root of the area in um2
            form = f"{quantity}='agauss({nominal},{name}/sqrt(m*l*w*1e12),(mm_ok!=1?0:1))'"
            if name not in values or form not in text:
                raise DesignError(f"{models}: no {quantity} mismatch of the form {form}")
            pair.append(parse_number(values[name]))
        found[f"sg13_lv_{kind}"] = Mismatch(*pair)
    return found


# Sequencer timing

@dataclass
class Sequencer:
    synchroniser_flops: int
    cmfb_cycle: int
    open_cycle: int
    ready_cycle: int


def sequencer(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such file")
    text = path.read_text()
    known = {}
    for name, expression in re.findall(r"localparam\s+int\s+unsigned\s+(\w+)\s*=\s*([^;]+);", text):
        terms = re.split(r"\s*\+\s*", expression.strip())
        try:
            known[name] = sum(known[term] if term in known else int(term) for term in terms)
        except (KeyError, ValueError):
            raise DesignError(f"{path}: can't evaluate {name} = {expression.strip()}") from None
    missing = [name for name in ("CmfbCycle", "OpenCycle", "ReadyCycle") if name not in known]
    if missing:
        raise DesignError(f"{path}: no localparam {', '.join(missing)}")

    # flops of the enable synchroniser: each assigned from en's reset branch and clocked by live_clk
    block = re.search(r"always_ff\s*@\(posedge\s+live_clk[^)]*\)(.*?)\bend\s*\n\s*\n", text, re.S)
    if not block:
        raise DesignError(f"{path}: no synchroniser clocked by live_clk")
    flops = set(re.findall(r"(\w+)\s*<=\s*1'b0", block.group(1)))
    if not flops:
        raise DesignError(f"{path}: the synchroniser has no flops")
    return Sequencer(len(flops), known["CmfbCycle"], known["OpenCycle"], known["ReadyCycle"])


@dataclass
class Clock:
    period: float
    first_edge: float
    enable: float

    def first_edge_after_enable(self):
        cycles = math.floor((self.enable - self.first_edge) / self.period) + 1
        return self.first_edge + max(cycles, 0) * self.period - self.enable


def wakeup_clock(path):
    """Clock period and phase, and the enable edge, of the wake-up bench."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such file")
    text = path.read_text()
    clock = re.search(r"(?im)^vclk\s+\S+\s+\S+\s+pulse\(\s*\S+\s+\S+\s+(\S+)\s+\S+\s+\S+\s+\S+\s+(\S+)\s*\)", text)
    enable = re.search(r"(?im)^ven\s+\S+\s+\S+\s+pulse\(\s*\S+\s+\S+\s+(\S+)", text)
    if not clock or not enable:
        raise DesignError(f"{path}: no vclk or ven pulse source")
    return Clock(parse_number(clock.group(2)), parse_number(clock.group(1)), parse_number(enable.group(1)))
