#!/usr/bin/env python3
"""The untrimmed spread of the whole circuit at code 64 and 27 C, the reach of its trim, and the
model's own spread beside them."""

import importlib.util
import os
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(HERE), str(ROOT / "model"), str(ROOT / "tools")]
import baitrim_model as model  # noqa: E402
import command  # noqa: E402
import measure  # noqa: E402
from wires import Nets, port_first  # noqa: E402
import start_point  # noqa: E402

# seeds far from 1 (small neighbouring seeds correlate), the same at every corner
SEED_BASE = 1_000_001
SAMPLES = 100
MID = 64
TOP = model.CODES - 1
RANGES = ("1v2", "0v6")
TARGET_MV = {label: model.TARGET[label] * 1e3 for label in RANGES}
# samples in one ngspice process: each load of a circuit leaves something behind in ngspice, even
# after remcirc, so that one process for 100 samples took 3 s a sample at first and 8 s at the end
BATCH = 10

# Every nominal state starts from a .nodeset: the trim logic, its shifters and the switch gates at
# the state's own levels, which a run of bgr_ctrl alone gives cheaply, and the analog nets at code 64
# on the range nearest, or for code 64 on the 1.2 V range the designer's start (start_point.py). From
# nothing, each state took about 2,800 iterations of gmin stepping; started so, about 20 to 50, and
# code 64 on the 1.2 V range from the designer's analog start alone still took 1,740 iterations of
# gmin stepping at slow_cold, and fell back to a transient on another machine. A DC
# sweep through the states, one switch line or the range a step, still needed gmin stepping at
# about half of its steps, because each shifter flips by positive feedback.
STATES = [(MID, 1), (0, 0), (TOP, 0), (0, 1), (TOP, 1)]
LABELS = {0: "1v2", 1: "0v6"}

STATE_CIRCUIT = """\
Baitrim spread, nominal circuit {what}
.include {header}
.include {netlist}
.include {root}/spice/baitrim.spice
.include {root}/benches/pins_code.inc
{nodeset}
* the trim is set at 27 C, whatever the corner's temperature
.temp 27
.options klu
* the trim bench's tolerance: at 1e-4 neighbouring codes separated by 0.1 mV
.options reltol=1e-5

Vvdda VDDA 0 {{vdd}}
Xdut VDDA VDDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RANGE LOAD RST_N VREF baitrim
.end
"""

# one ngspice process that loads each state's circuit in turn
STATE_RUNNER = """\
Baitrim spread, nominal states
.control
set filetype=ascii
{states}
.endc
.end
"""

STATE = """\
source {circuit}
alter vcode dc = {code}.5
alter vrange_sel dc = {range_sel}
op
rusage time totiter
write {raw}
destroy all
remcirc
"""

# bgr_ctrl alone, its trim pins from pins_code.inc (a code at a time) or pins_walk.inc (the trim walk)
LOGIC = """\
Baitrim, trim logic alone
.include {header}
.include {netlist}
.include {root}/benches/{pins}
.temp 27
.options klu
.options reltol=1e-5
Vpor_n {por_n} 0 {{vddd}}
{ctrl}
.control
set filetype=ascii
{control}
.endc
.end
"""

LOGIC_STATE = """\
alter vcode dc = {code}.5
alter vrange_sel dc = {range_sel}
op
rusage time totiter
write {raw}
"""

# A sample's circuit: the samples run bgr_core with its wires joined (joined_netlist), from the
# nominal operating point at code 64.
CIRCUIT = """\
Baitrim spread, sample
.include {header}
.include {netlist}
.include {root}/spice/baitrim.spice
.include {root}/benches/pins_code.inc
{nodeset}
.temp 27
* KLU takes a .nodeset only on nodes that already have a matrix element, see nodeset_nets
.options klu
.options reltol=1e-5

Vvdda VDDA 0 {{vdd}}
Xdut VDDA VDDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RANGE LOAD RST_N VREF baitrim

* One load reads both ranges. The circuit starts from the nominal operating point of the 0.6 V
* range as a .nodeset; then each net that the range moves is pulled to its nominal level on the
* 1.2 V range while vpull is up and the range pin is down, and let go. The points with vpull at 0
* are the circuit alone. Each range takes about 20 iterations so. An operating point of one range
* from the other's .nodeset, or a plain step of the range pin, flips the range latch and its
* shifter and took about 2,000 iterations of gmin stepping in some samples, and the pulled step the
* other way, from the 1.2 V range to the 0.6 V range, needed gmin stepping at slow_cold.
Vpull pull 0 0
{pulls}
.end
"""

PULL = "Bpull{k} {net} 0 I = v(pull)*(1 - v(range_sel))*10m*(v({net}) - ({level:.9g}))"

# the samples' runner: it loads one circuit a sample, each drawn anew from its seed
RUNNER = """\
Baitrim spread, mismatch samples {first} to {last} at code 64 and 27 C
.control
set numdgt=12
{samples}
.endc
.end
"""

SAMPLE = """\
setseed {seed}
source {circuit}
dc vpull 1 0 -1 vrange_sel 1 0 -1
rusage time totiter
{prints}
destroy all
remcirc
"""

# the vectors that each sample prints on each range: the sweep's point 1 is the 0.6 V range alone,
# its point 3 the 1.2 V range alone
SAMPLE_VECTORS = {"vref": "v(vref)", "sel": "v(xdut.xopen.sel)"} | {
    f"g{k}": f"v(xdut.xopen.g{k})" for k in range(11)}
SAMPLE_POINTS = {"1v2": 3, "0v6": 1}


def header_text():
    return pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()


def mismatch_header(seed):
    """This corner's header with the kit's mismatch sections and a seed of our own."""
    text = header_text()
    sections = re.compile(r"^(\.lib\s+\S+\s+)(mos_\w+|res_\w+|cap_\w+|hbt_\w+)\s*$", re.M | re.I)
    if len(sections.findall(text)) < 4:
        raise measure.MeasureError("the header names no MOS, resistor, capacitor and npn sections")
    text = sections.sub(lambda match: match.group(1) + match.group(2).removesuffix("_mismatch") + "_mismatch", text)
    text, count = re.subn(r"seed=\d+", f"seed={seed}", text)
    if count != 1:
        raise measure.MeasureError("the header sets no seed")
    return text


def loop_header():
    """The mismatch header with its seed option taken out, for a deck that sets each seed itself.

    With the seed option left in, every load draws that seed again.
    """
    text, count = re.subn(r"[ \t]*\bseed=\d+", "", mismatch_header(1))
    if count != 1:
        raise measure.MeasureError("the mismatch header sets no seed")
    return text


# The nodes that can take a .nodeset under KLU. A node that only rppd terminals (and voltage
# sources) touch gets no matrix element of its own, and KLU then refuses the whole .nodeset.

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = stripped.split(";")[0].strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped:
            lines.append(stripped)
    return lines


def subcircuits(texts):
    """Each .subckt in the texts: its ports and the token lists of its element lines, lower case."""
    found = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            tokens = line.lower().split()
            if tokens[0] == ".subckt":
                current = (tokens[1], [token for token in tokens[2:] if "=" not in token], [])
                found[tokens[1]] = current
            elif tokens[0] == ".ends":
                current = None
            elif current is not None and not tokens[0].startswith("."):
                current[2].append(tokens)
    return found


def element_nodes(tokens):
    """The kind of an element (its subcircuit's name for an X line) and its nodes."""
    name = tokens[0]
    if name.startswith("x"):
        plain = [token for token in tokens[1:] if "=" not in token]
        return plain[-1], plain[:-1]
    if name[0] in "rclvib":
        return name[0], tokens[1:3]
    if name[0] in "eg":
        return name[0], tokens[1:5]
    return name[0], []


def node_kinds(found, top):
    """Every net of the flattened top, named as ngspice names it, with the kinds of leaf that touch it."""
    kinds = {}

    def walk(lines, prefix, ports):
        for tokens in lines:
            kind, nodes = element_nodes(tokens)
            nets = ["0" if node in ("0", "gnd") else ports.get(node, prefix + node) for node in nodes]
            if tokens[0].startswith("x") and kind in found:
                _, inner, body = found[kind]
                if len(inner) != len(nets):
                    raise measure.MeasureError(f"{prefix}{tokens[0]} gives {kind} {len(nets)} of its "
                                               f"{len(inner)} ports")
                walk(body, prefix + tokens[0] + ".", dict(zip(inner, nets)))
            else:
                for net in nets:
                    kinds.setdefault(net, set()).add(kind)

    walk(top, "", {})
    return kinds


def read_raw(path):
    """The one point of an ASCII raw file of an operating point: {vector name: value}."""
    table = measure.read_raw_points(path)
    points = next(iter(table.values())).size
    if points != 1:
        raise measure.MeasureError(f"{path} holds {points} points, not one point")
    return {name: float(values[0]) for name, values in table.items()}


def wire_classes(ports, body):
    """The nets of a cell joined through its wire resistors (an extraction's NET__piece parts): a
    function from a net to the name its class keeps, a port first, then a net without a piece suffix."""
    nets = Nets(port_first(ports))
    for tokens in body:
        kind, nodes = element_nodes(tokens)
        if kind == "r":
            nets.join(nodes[0], nodes[1])
    return nets


def join_wires(tokens, root):
    """An element line with its nets renamed to their classes."""
    _, nodes = element_nodes(tokens)
    return [tokens[0]] + [root(token) if k <= len(nodes) else token for k, token in enumerate(tokens[1:], start=1)]


def joined_netlist(netlist, out):
    """The cells' netlist with bgr_core's wire resistors joined, its wire capacitors dropped and the
    parallel fingers of each device merged (merge_fingers), written to out; returns out, or netlist
    itself when bgr_core has no wire resistors (a schematic).

    The samples' spread comes from the devices' mismatch, which the wires leave alone; an extraction
    with its 3000 wire resistors took 9 s a sample where the joined devices take 3 s, and each of
    the 185 fingers of the ladder switches costs as much to load as any other MOS device. The
    nominal readings, and so the reach, keep the wires."""
    text = pathlib.Path(netlist).read_text()
    found = subcircuits([text])
    if "bgr_core" not in found:
        raise measure.MeasureError(f"{netlist} holds no bgr_core")
    _, ports, body = found["bgr_core"]
    if not any(element_nodes(tokens)[0] == "r" for tokens in body):
        return pathlib.Path(netlist)
    root = wire_classes(ports, body)
    devices = merge_fingers([join_wires(tokens, root) for tokens in body
                             if element_nodes(tokens)[0] not in ("r", "c")])
    core = "\n".join([".subckt bgr_core " + " ".join(ports)] + [" ".join(tokens) for tokens in devices]
                     + [".ends bgr_core"]) + "\n"
    # the other subcircuits as they are, bgr_core in place of its extraction
    kept, inside = [], False
    for line in text.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "bgr_core"]:
            inside = True
        if not inside:
            kept.append(line)
        elif words[:1] == [".ends"]:
            inside = False
    pathlib.Path(out).write_text("\n".join(kept) + "\n" + core)
    return pathlib.Path(out)


SUMMED = ("w", "ng", "as", "ad", "ps", "pd")


def merge_fingers(lines):
    """Element lines (token lists) with the MOS devices that join the same gate, bulk and pair of
    drain and source, in either order, with the same model and length, merged into the first of
    them: its width, fingers and junctions are their sums. Other lines stay as they are.

    The kit draws a MOS device's threshold with a sigma over sqrt(w l), so one device of the summed
    width draws the spread of its fingers' mean.
    """
    groups = {}
    order = []
    for tokens in lines:
        kind, nodes = element_nodes(tokens)
        if not (kind.startswith("sg13_") and len(nodes) == 4):
            order.append([tokens])
            continue
        params = parameters(tokens)
        if params.get("m", "1") != "1":
            raise measure.MeasureError(f"{tokens[0]} has m={params['m']}")
        drain, gate, source, bulk = nodes
        key = (kind, gate, bulk, frozenset((drain, source)), params.get("l"))
        if key not in groups:
            groups[key] = []
            order.append(groups[key])
        groups[key].append(tokens)
    merged = []
    for group in order:
        if len(group) == 1:
            merged.append(group[0])
            continue
        first = group[0]
        kind, nodes = element_nodes(first)
        params = parameters(first)
        for name in SUMMED:
            default = "1" if name == "ng" else "0"
            total = sum(spice_number(parameters(tokens).get(name, default), f"{tokens[0]} {name}") for tokens in group)
            params[name] = str(round(total)) if name == "ng" else f"{total:.6g}"
        merged.append([first[0]] + nodes + [kind] + [f"{name}={value}" for name, value in params.items()])
    return merged


def parameters(tokens):
    return dict(token.split("=", 1) for token in tokens[1:] if "=" in token)


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(token, where):
    """A SPICE value with an optional scale suffix (9u, 1.71p, 2meg)."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", token.lower())
    if not match:
        raise measure.MeasureError(f"{where}: '{token}' is not a SPICE value")
    return float(match.group(1)) * _SCALE.get(match.group(2), 1.0)


TOP_LINE = "Xdut VDDA VDDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RANGE LOAD RST_N VREF baitrim"


def nodeset_nets(netlist):
    """The nets inside the circuit that a .nodeset may hold under KLU."""
    texts = [pathlib.Path(netlist).read_text(), (ROOT / "spice/baitrim.spice").read_text()]
    kinds = node_kinds(subcircuits(texts), [TOP_LINE.lower().split()])
    return sorted(net for net, touching in kinds.items()
                  if net.startswith("xdut.") and not touching <= {"rppd", "v"})


def nodeset_lines(values, nets):
    lines = []
    for net in nets:
        key = f"v({net})"
        if key not in values:
            raise measure.MeasureError(f"the nominal operating point has no {key}")
        lines.append(f".nodeset {key}={values[key]:.9g}")
    return "\n".join(lines)


_SAMPLE = re.compile(r"^s(\d+)_(\w+?)_(1v2|0v6) = (\S+)\s*$", re.M)
_TEMP = re.compile(r"^Doing analysis at TEMP = (\S+)", re.M)


def check_temperature(text, where):
    temps = _TEMP.findall(text)
    if not temps or any(abs(float(temp) - model.T_TRIM) > 1e-6 for temp in temps):
        raise measure.MeasureError(f"{where} ran at {sorted(set(temps))} C, not at 27 C only")


def gate_levels(code):
    """Which switch gates G0..G10 sit at VDDA at a code: those whose segment is shorted."""
    return {f"g{k}": not stays for k, stays in enumerate(model.segments_in(code))}


def wrong_lines(levels, code, range_sel, vdda):
    """The switch gates and the range select that are not at their rail for a code and range."""
    expect = gate_levels(code) | {"sel": bool(range_sel)}
    return measure.wrong_levels(levels, expect, vdda)


def state_name(code, range_sel):
    return f"spread_{code}_{LABELS[range_sel]}"


def check_state(values, where, code, range_sel, vdda):
    """An operating point of the whole circuit ({vector: V}) must hold VREF, and its switch gates and
    range select at their rails for its code and range."""
    names = ["sel"] + [f"g{k}" for k in range(11)]
    missing = [name for name in ["vref"] + [f"xdut.xopen.{name}" for name in names] if f"v({name})" not in values]
    if missing:
        raise measure.MeasureError(f"{where} has no {', '.join(missing)}")
    wrong = wrong_lines({name: values[f"v(xdut.xopen.{name})"] for name in names}, code, range_sel, vdda)
    if wrong:
        raise measure.MeasureError(f"{where}, code {code} on {LABELS[range_sel]}: {', '.join(wrong)} off their rails")


def read_state(log, path, code, range_sel, vdda):
    """One nominal state's operating point {vector: V}, checked by check_state."""
    check_temperature(log, "the nominal run")
    values = read_raw(path)
    check_state(values, path, code, range_sel, vdda)
    return values


def circuit_logic(netlist):
    """bgr_ctrl and the level shifters (logic_cells) of the whole circuit over a cells netlist."""
    return logic_cells([pathlib.Path(netlist).read_text(), (ROOT / "spice/baitrim.spice").read_text()])


def logic_cells(texts):
    """bgr_ctrl in baitrim_open: its instance line (VSS as 0), the nets that it shares with the rest of
    baitrim_open only (not the pins) and the net on its POR_N port; and the level shifters as
    (instance, input, output, inverted output)."""
    found = subcircuits(texts)
    for name in ("baitrim_open", "bgr_ls", "bgr_ctrl"):
        if name not in found:
            raise measure.MeasureError(f"the netlists hold no {name}")
    if found["bgr_ls"][1][3:6] != ["in", "out", "out_b"]:
        raise measure.MeasureError(f"bgr_ls has ports {found['bgr_ls'][1]}, not IN, OUT, OUT_B fourth to sixth")
    pins = set(found["baitrim_open"][1])
    ctrl, shifters = None, []
    for tokens in found["baitrim_open"][2]:
        kind, nodes = element_nodes(tokens)
        if kind == "bgr_ctrl":
            ctrl = tokens, nodes
        elif kind == "bgr_ls":
            shifters.append((tokens[0], nodes[3], nodes[4], nodes[5]))
    if ctrl is None or len(shifters) != 12:
        raise measure.MeasureError(f"baitrim_open holds {'no' if ctrl is None else 'a'} bgr_ctrl and "
                                   f"{len(shifters)} shifters, not one and 12")
    tokens, nodes = ctrl
    line = " ".join("0" if token == "vss" else token for token in tokens)
    por_n = nodes[found["bgr_ctrl"][1].index("por_n")]
    inner = sorted({node for node in nodes if node not in pins} - {por_n})
    return (tokens[0], line, inner, por_n), shifters


def logic_nodeset(base, logic, ctrl, shifters, vdda, vddd):
    """The .nodeset values of a state: base (an operating point of the whole circuit, {vector: V}) with
    bgr_ctrl's nets from a run of bgr_ctrl alone in that state (logic, its instance at the top) and each
    shifter at the rails that its input sets."""
    instance, _, inner, _ = ctrl
    values = dict(base)
    prefix = f"v({instance}."
    for name, value in logic.items():
        if name.startswith(prefix) or name[2:-1] in inner:
            values["v(xdut.xopen." + name[2:]] = value
    for name, net, out, out_b in shifters:
        key = f"v(xdut.xopen.{net})"
        if key not in values:
            raise measure.MeasureError(f"no level for the input {net} of shifter {name}")
        high = values[key] > vddd / 2
        values[f"v(xdut.xopen.{name}.in_b)"] = 0.0 if high else vddd
        values[f"v(xdut.xopen.{out})"] = vdda if high else 0.0
        values[f"v(xdut.xopen.{out_b})"] = 0.0 if high else vdda
    return values


def logic_states(name, states, header, netlist, ctrl):
    """bgr_ctrl alone at each (code, range select): {state: {vector: V}}."""
    _, line, _, por_n = ctrl
    raws = {state: f"{name}_{state[0]}_{LABELS[state[1]]}.raw" for state in states}
    control = "".join(LOGIC_STATE.format(code=code, range_sel=range_sel, raw=raws[(code, range_sel)])
                      for code, range_sel in states)
    run(name, LOGIC.format(header=header, netlist=netlist, root=ROOT, pins="pins_code.inc", por_n=por_n, ctrl=line,
                           control=control))
    return {state: read_raw(raw) for state, raw in raws.items()}


def held_lines(values, nets):
    """.nodeset lines for those of nets that values ({v(net): V}) gives."""
    return nodeset_lines(values, [net for net in nets if f"v({net})" in values])


def designer_start(logic, ctrl, shifters, nets, vdda, vddd):
    """.nodeset lines of a state solved with no operating point before it: the designer's analog start
    (start_point.py) with the logic, its outputs and the shifters at the state's levels."""
    return start_point.nodeset_lines() + "\n" + held_lines(logic_nodeset({}, logic, ctrl, shifters, vdda, vddd), nets)


def read_samples(log, text, seeds, vdda):
    """VREF of each sample on the 1.2 V and the 0.6 V range, in the order of seeds. Every sample must
    hold the switch gates and the range select at their rails for code 64 on each range."""
    check_temperature(log, "the sample run")
    printed = {}
    for seed, field, label, value in _SAMPLE.findall(text):
        fields = printed.setdefault(int(seed), {})
        if (field, label) in fields:
            raise measure.MeasureError(f"sample {seed} prints {field} on {label} twice")
        fields[(field, label)] = measure._number(value, f"sample {seed}, {field} on {label}")
    need = {(field, label) for field in SAMPLE_VECTORS for label in RANGES}
    rows = {}
    for seed, fields in printed.items():
        where = f"sample {seed}"
        missing = sorted(need - set(fields))
        if missing:
            raise measure.MeasureError(f"{where} prints no {', '.join(f'{f} on {l}' for f, l in missing)}")
        for range_sel, label in LABELS.items():
            levels = {field: fields[(field, label)] for field in SAMPLE_VECTORS if field != "vref"}
            wrong = wrong_lines(levels, MID, range_sel, vdda)
            if wrong:
                raise measure.MeasureError(f"{where} on {label}: {', '.join(wrong)} off their rails")
        rows[seed] = tuple(fields[("vref", label)] for label in RANGES)
    missing = [seed for seed in seeds if seed not in rows]
    if missing:
        raise measure.MeasureError(f"{len(missing)} of {len(seeds)} samples print no VREF, "
                                   f"the first seed {missing[0]}")
    extra = sorted(set(rows) - set(seeds))
    if extra:
        raise measure.MeasureError(f"samples {extra[:3]} were not asked for")
    readings = {label: np.array([rows[seed][k] for seed in seeds]) for k, label in enumerate(RANGES)}
    for label, values in readings.items():
        target = model.TARGET[label]
        if np.any(np.abs(values - target) > 0.2 * target):
            bad = seeds[int(np.argmax(np.abs(values - target)))]
            raise measure.MeasureError(f"sample {bad} reads {rows[bad]} V, not a working reference")
        # the kit's mismatch must be drawn anew for each seed
        if len(np.unique(values)) < len(values):
            raise measure.MeasureError(f"the {label} readings repeat: no new mismatch was drawn")
    return readings


TRANSIENT_OP = "Transient op started"


def run(name, deck):
    """Run a deck; returns its log. An operating point that only the transient fallback found is
    a failure, because such a point can sit in a state that the circuit does not rest in."""
    path = pathlib.Path(name + ".sp")
    path.write_text(deck)
    ok, text = command.ngspice(path, name + ".log")
    if not ok:
        raise measure.MeasureError(f"ngspice failed in {path}, see {name}.log")
    if TRANSIENT_OP in text:
        raise measure.MeasureError(f"{path} found its operating point only by the transient fallback, "
                                   f"see {name}.log")
    return text


def nominal():
    """The nominal circuit at 27 C: its operating point at code 64 on both ranges, and VREF at code 64
    and at both end codes on both ranges ({(code, label): V})."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdda, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    ctrl, shifters = circuit_logic(netlist)
    nets = nodeset_nets(netlist)

    # bgr_ctrl alone in every state
    logic = logic_states("spread_logic", [(MID, 0)] + STATES, header, netlist, ctrl)

    def solve(states, nodesets):
        control = []
        for (code, range_sel), nodeset in zip(states, nodesets):
            name = state_name(code, range_sel)
            circuit = pathlib.Path(name + ".cir").resolve()
            circuit.write_text(STATE_CIRCUIT.format(what=f"at code {code}, {LABELS[range_sel]} range",
                                                    header=header, netlist=netlist, root=ROOT, nodeset=nodeset))
            control.append(STATE.format(circuit=circuit, code=code, range_sel=range_sel, raw=name + ".raw"))
        name = state_name(*states[0]) if len(states) == 1 else "spread_ends"
        log = run(name, STATE_RUNNER.format(states="".join(control)))
        return {state: read_state(log, state_name(*state) + ".raw", *state, vdda) for state in states}

    def start(state, base):
        return nodeset_lines(logic_nodeset(base, logic[state], ctrl, shifters, vdda, vddd), nets)

    found = solve([(MID, 0)], [designer_start(logic[(MID, 0)], ctrl, shifters, nets, vdda, vddd)])
    found |= solve([(MID, 1)], [start((MID, 1), found[(MID, 0)])])
    ends = STATES[1:]
    found |= solve(ends, [start(state, found[(MID, state[1])]) for state in ends])
    readings = {(code, LABELS[range_sel]): values["v(vref)"] for (code, range_sel), values in found.items()}
    return readings, {LABELS[range_sel]: found[(MID, range_sel)] for range_sel in LABELS}


def sample_circuit(states, joined, header):
    """The samples' circuit file: the nominal operating point of the 0.6 V range at code 64 as a
    .nodeset, and a pull to the nominal 1.2 V level on every net that the range moves by more than
    1 mV."""
    nets = nodeset_nets(joined)
    moved = [net for net in nets if abs(states["0v6"][f"v({net})"] - states["1v2"][f"v({net})"]) > 1e-3]
    if not any(net.endswith(".sel") for net in moved):
        raise measure.MeasureError("the nominal range select does not move between the ranges")
    pulls = "\n".join(PULL.format(k=k, net=net, level=states["1v2"][f"v({net})"]) for k, net in enumerate(moved))
    path = pathlib.Path("spread_circuit.sp").resolve()
    nodeset = nodeset_lines(states["0v6"], nets)
    path.write_text(CIRCUIT.format(header=header, netlist=joined, root=ROOT, nodeset=nodeset, pulls=pulls))
    return path


def sample_lines(seed, circuit):
    prints = []
    for label, point in SAMPLE_POINTS.items():
        for field, vector in SAMPLE_VECTORS.items():
            name = f"s{seed}_{field}_{label}"
            prints += [f"let {name} = {vector}[{point}]", f"print {name} >> {{values}}"]
    return SAMPLE.format(seed=seed, circuit=circuit, prints="\n".join(prints))


def samples(states, seeds):
    """VREF of every sample at code 64 and 27 C on both ranges, BATCH samples a process."""
    joined = joined_netlist(os.environ["SIGNOFF_NETLIST"], pathlib.Path("spread_cells_joined.spice").resolve())
    header = pathlib.Path("spread_header.inc").resolve()
    header.write_text(loop_header())
    circuit = sample_circuit(states, joined, header)
    seeds = list(seeds)
    logs, texts = [], []
    for start in range(0, len(seeds), BATCH):
        batch = seeds[start:start + BATCH]
        name = f"spread_samples_{start // BATCH}"
        values = pathlib.Path(name + "_values.txt").resolve()
        values.unlink(missing_ok=True)
        body = "".join(sample_lines(seed, circuit) for seed in batch).replace("{values}", str(values))
        logs.append(run(name, RUNNER.format(first=batch[0], last=batch[-1], samples=body)))
        try:
            texts.append(values.read_text())
        except OSError:
            raise measure.MeasureError(f"{name}.sp printed no values into {values.name}") from None
    return read_samples("".join(logs), "".join(texts), seeds, float(os.environ["SIGNOFF_VDD"]))


def reaches(ends, spreads):
    """The reach on each range against its target, in the sigma of that range's spread."""
    return {label: model.reach(ends[(0, label)], ends[(TOP, label)], model.TARGET[label], spreads[label].sigma)
            for label in RANGES}


def print_spread(readings, ends):
    """Print the measured spread and the reach; returns the spreads and reaches by range."""
    spreads = {label: model.spread(values) for label, values in readings.items()}
    found = reaches(ends, spreads)
    for label in RANGES:
        result = spreads[label]
        print(f"spread_samples_{label} = {result.n}")
        print(f"spread_sigma_{label}_mv = {result.sigma * 1e3:.4f}")
        print(f"spread_sigma_{label}_low_mv = {result.low * 1e3:.4f}")
        print(f"spread_sigma_{label}_high_mv = {result.high * 1e3:.4f}")
        print(f"spread_mean_{label}_mv = {(result.mean - model.TARGET[label]) * 1e3:.4f}")
        print(f"nominal_mid_{label} = {ends[(MID, label)]:.6f}")
        print(f"vref_code0_{label} = {ends[(0, label)]:.6f}")
        print(f"vref_code{TOP}_{label} = {ends[(TOP, label)]:.6f}")
        print(f"reach_below_{label}_mv = {found[label].below_mv:.4f}")
        print(f"reach_above_{label}_mv = {found[label].above_mv:.4f}")
        print(f"reach_below_{label}_sigma = {found[label].below_sigma:.4f}")
        print(f"reach_above_{label}_sigma = {found[label].above_sigma:.4f}")
        print(f"outside_measured_{label}_pct = {model.fraction_outside(found[label]) * 100:.4g}")
    print(f"trim_reach = {min(reach.smallest_sigma for reach in found.values()):.4f}")
    return spreads, found


def seeds_from_env():
    """SAMPLES seeds from SEED_BASE, or BAITRIM_SPREAD_SAMPLES of them while working on the bench."""
    count = int(os.environ.get("BAITRIM_SPREAD_SAMPLES", SAMPLES))
    if count < 3:
        raise measure.MeasureError(f"BAITRIM_SPREAD_SAMPLES = {count}: a spread needs at least three")
    return range(SEED_BASE, SEED_BASE + count)


def model_bench():
    """benches/model.py, loaded by path because the folder model/ shares its name."""
    spec = importlib.util.spec_from_file_location("model_bench", HERE / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def main():
    os.chdir(os.environ.get("SIGNOFF_DIR", "."))
    bench = model_bench()
    lap = bench.Laps()

    # the model's fit and each source's own spread from the block draws
    design = bench.design_from_netlist(os.environ["SIGNOFF_NETLIST"])
    bench.print_design(design)
    params, follower = bench.fitted(design)
    lap("blocks")
    sources, counts = bench.mismatch(params, follower)
    lap("mismatch")

    # the whole circuit: the nominal's end codes, then the samples at code 64
    ends, states = nominal()
    lap("nominal")
    readings = samples(states, seeds_from_env())
    lap("samples")
    measured, _ = print_spread(readings, ends)
    bench.print_model_spread(params, sources, counts, ends, measured)
    return 0


if __name__ == "__main__":
    command.entry(main, "spread")
