#!/usr/bin/env python3
"""The untrimmed spread of the whole circuit at code 64 and 27 C, and the reach of its trim."""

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

CIRCUIT = """\
Baitrim spread, {what}
.include {header}
.include {netlist}
.include {root}/spice/baitrim.spice
.include {root}/benches/pins_code.inc
{nodeset}
* the trim is set at 27 C, whatever the corner's temperature
.temp 27
* KLU takes a .nodeset only on nodes that already have a matrix element, see nodeset_lines
.options klu
* the trim bench's tolerance: at 1e-4 neighbouring codes separated by 0.1 mV
.options reltol=1e-5

Vvdda VDDA 0 {{vdd}}
Xdut VDDA VDDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RANGE LOAD RST_N VREF baitrim
"""

DECK = CIRCUIT + """
.control
set numdgt=12
{control}
.endc
.end
"""

# the samples' runner: it loads one circuit file for each range and sample
RUNNER = """\
Baitrim spread, {what}
.control
set numdgt=12
{control}
.endc
.end
"""

# nominal circuit: the operating points that every sample starts from on each range, then the ends
# of the code
NOMINAL = """\
op
set filetype=ascii
write spread_nominal_1v2.raw
let nominal_mid_1v2 = v(vref)
print nominal_mid_1v2 >> {values}
alter vrange_sel dc = 1
op
write spread_nominal_0v6.raw
let nominal_mid_0v6 = v(vref)
print nominal_mid_0v6 >> {values}
{ends}
"""

END = """\
alter vcode dc = {code}.5
alter vrange_sel dc = {range_sel}
op
let nominal_{code}_{label} = v(vref)
print nominal_{code}_{label} >> {values}
"""

# One sample: the seed, then each range's circuit file loaded anew, which draws the same mismatch
# for the same seed. Each circuit file starts from the nominal operating point of its range: an
# operating point of the 0.6 V range from the 1.2 V range's .nodeset, or a DC sweep of the range
# pin from it, took thousands of iterations in most samples at slow_cold and fast_hot.
SAMPLE = """\
setseed {seed}
source {circuit_1v2}
op
let s{seed}_1v2 = v(vref)
let s{seed}_sel_1v2 = v(xdut.xopen.sel)
print s{seed}_1v2 s{seed}_sel_1v2 >> {values}
destroy all
remcirc
setseed {seed}
source {circuit_0v6}
alter vrange_sel dc = 1
op
let s{seed}_0v6 = v(vref)
let s{seed}_sel_0v6 = v(xdut.xopen.sel)
print s{seed}_0v6 s{seed}_sel_0v6 >> {values}
destroy all
remcirc
"""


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
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error.strerror}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:")
        names = [lines[start + 1 + k].split()[1] for k in range(count)]
        tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise measure.MeasureError(f"{path} is no ASCII raw file") from None
    if points != 1 or len(tokens) != count + 1:
        raise measure.MeasureError(f"{path} holds {points} points and {len(tokens)} numbers, not one point")
    return {name: measure._number(token, f"{path}, {name}") for name, token in zip(names, tokens[1:])}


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
    """The cells' netlist with bgr_core's wire resistors joined and its wire capacitors dropped, written
    to out; returns out, or netlist itself when bgr_core has no wire resistors (a schematic).

    The samples' spread comes from the devices' mismatch, which the wires leave alone; an extraction
    with its 3000 wire resistors took 9 s a sample where the joined devices take 3 s. The nominal
    readings, and so the reach, keep the wires."""
    text = pathlib.Path(netlist).read_text()
    found = subcircuits([text])
    if "bgr_core" not in found:
        raise measure.MeasureError(f"{netlist} holds no bgr_core")
    _, ports, body = found["bgr_core"]
    if not any(element_nodes(tokens)[0] == "r" for tokens in body):
        return pathlib.Path(netlist)
    root = wire_classes(ports, body)
    lines = [" ".join(join_wires(tokens, root)) for tokens in body if element_nodes(tokens)[0] not in ("r", "c")]
    core = "\n".join([".subckt bgr_core " + " ".join(ports)] + lines + [".ends bgr_core"]) + "\n"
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


_NOMINAL = re.compile(r"^nominal_(\w+?)_(1v2|0v6) = (\S+)\s*$", re.M)
_SAMPLE = re.compile(r"^s(\d+)_(sel_1v2|sel_0v6|1v2|0v6) = (\S+)\s*$", re.M)
FIELDS = {"1v2", "0v6", "sel_1v2", "sel_0v6"}
_TEMP = re.compile(r"^Doing analysis at TEMP = (\S+)", re.M)


def check_temperature(text, where):
    temps = _TEMP.findall(text)
    if not temps or any(abs(float(temp) - model.T_TRIM) > 1e-6 for temp in temps):
        raise measure.MeasureError(f"{where} ran at {sorted(set(temps))} C, not at 27 C only")


def read_nominal(log, text):
    """VREF of the nominal circuit at code 64, 1.2 V range, and at both end codes on both ranges."""
    check_temperature(log, "the nominal run")
    found = {}
    for code, label, value in _NOMINAL.findall(text):
        key = (code, label)
        if key in found:
            raise measure.MeasureError(f"the nominal run prints code {code} on {label} twice")
        found[key] = measure._number(value, f"nominal {code} {label}")
    need = [("mid", label) for label in RANGES] + [(str(code), label) for code in (0, TOP) for label in RANGES]
    missing = [f"{code} {label}" for code, label in need if (code, label) not in found]
    if missing:
        raise measure.MeasureError(f"the nominal run prints no VREF for {', '.join(missing)}")
    return {(code if code == "mid" else int(code), label): value for (code, label), value in found.items()}


def read_samples(log, text, seeds):
    """VREF of each sample on the 1.2 V and the 0.6 V range, in the order of seeds."""
    check_temperature(log, "the sample run")
    printed = {}
    for seed, name, value in _SAMPLE.findall(text):
        fields = printed.setdefault(int(seed), {})
        if name in fields:
            raise measure.MeasureError(f"sample {seed} prints {name} twice")
        fields[name] = measure._number(value, f"sample {seed}, {name}")
    rows = {}
    for seed, fields in printed.items():
        where = f"sample {seed}"
        if set(fields) != FIELDS:
            raise measure.MeasureError(f"{where} prints only {', '.join(sorted(fields))}")
        # the range select after the level shifter: low on the 1.2 V range, at VDDA on the 0.6 V range
        if not fields["sel_1v2"] < 0.5 < 2.0 < fields["sel_0v6"]:
            raise measure.MeasureError(f"{where}: the range select reads {fields['sel_1v2']} and "
                                       f"{fields['sel_0v6']} V, not both ranges")
        rows[seed] = (fields["1v2"], fields["0v6"])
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


def run(name, what, header, control, deck=None, netlist=None):
    """Run a deck; returns its log and the values that it printed into NAME_values.txt.

    The values go to a file of their own, because ngspice's notes on stderr can land in the middle
    of a line that it prints on stdout.
    """
    values = pathlib.Path(name + "_values.txt")
    values.unlink(missing_ok=True)
    control = control.replace("{values}", str(values.resolve()))
    if deck is None:
        deck = DECK.format(what=what, header=header, netlist=netlist or os.environ["SIGNOFF_NETLIST"], root=ROOT,
                           nodeset="", control=control)
    else:
        deck = deck.format(what=what, control=control)
    path = pathlib.Path(name + ".sp")
    path.write_text(deck)
    ok, text = command.ngspice(path, name + ".log")
    if not ok or TRANSIENT_OP in text:
        # KLU lost the nominal operating point at slow_cold once, and a transient fallback can settle
        # in a state that the circuit does not rest in: the run goes once more on SPARSE with 1 POhm
        # node shunts, and the first try's log is kept
        pathlib.Path(name + ".log").rename(name + "_try1.log")
        path.write_text(deck.replace(".options klu\n", ".options sparse\n.options rshunt=1e15\n"))
        values.unlink(missing_ok=True)
        ok, text = command.ngspice(path, name + ".log")
        if not ok or TRANSIENT_OP in text:
            raise measure.MeasureError(f"ngspice failed in {path} on KLU and on SPARSE, see {name}.log")
    try:
        return text, values.read_text()
    except OSError:
        raise measure.MeasureError(f"{path} printed no values into {values}") from None


def nominal():
    """The nominal circuit at 27 C: VREF at code 64 and at both ends, and a .nodeset of its operating
    point on each range for the samples' circuit (bgr_core with its wires joined, if it has any)."""
    full = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    joined = joined_netlist(full, pathlib.Path("spread_cells_joined.spice").resolve())
    ends = "".join(END.format(code=code, label=label, range_sel=k, values="{values}")
                   for code in (0, TOP) for k, label in enumerate(RANGES))
    log, text = run("spread_nominal", "nominal circuit at 27 C", os.environ["SIGNOFF_HEADER"],
                    NOMINAL.format(ends=ends, values="{values}"))
    readings = read_nominal(log, text)
    if joined != full:
        log, text = run("spread_nominal_joined", "nominal circuit at 27 C, bgr_core's wires joined",
                        os.environ["SIGNOFF_HEADER"], NOMINAL.format(ends="", values="{values}"), netlist=joined)
        check_temperature(log, "the nominal run of the joined circuit")
        # what the wires move at code 64: the nominal with them less the nominal with them joined
        for code, label, value in _NOMINAL.findall(text):
            if code == "mid":
                value = measure._number(value, f"nominal_mid_{label} of the joined circuit")
                print(f"wires_mid_{label}_mv = {(readings[('mid', label)] - value) * 1e3:.4f}")
    nets = nodeset_nets(joined)
    nodesets = {}
    for label in RANGES:
        values = read_raw(f"spread_nominal_{label}.raw")
        nodesets[label] = nodeset_lines(values, nets)
    print(f"spread_wires_joined = {int(joined != full)}")
    return readings, (nodesets, joined)


def samples(start, seeds):
    """VREF of every sample at code 64 and 27 C on both ranges, BATCH samples a process."""
    nodesets, joined = start
    header = pathlib.Path("spread_header.inc")
    header.write_text(loop_header())
    circuits = {}
    for label in RANGES:
        circuits[label] = pathlib.Path(f"spread_circuit_{label}.sp").resolve()
        circuits[label].write_text(CIRCUIT.format(what=f"sample on the {label} range", header=header.resolve(),
                                                  netlist=joined, root=ROOT,
                                                  nodeset=nodesets[label]) + ".end\n")
    seeds = list(seeds)
    logs, texts = [], []
    for start in range(0, len(seeds), BATCH):
        batch = seeds[start:start + BATCH]
        control = "".join(SAMPLE.format(seed=seed, values="{values}", circuit_1v2=circuits["1v2"],
                                        circuit_0v6=circuits["0v6"]) for seed in batch)
        log, text = run(f"spread_samples_{start // BATCH}", f"mismatch samples {batch[0]} to {batch[-1]} at code 64 "
                        "and 27 C", None, control, deck=RUNNER)
        logs.append(log)
        texts.append(text)
    return read_samples("".join(logs), "".join(texts), seeds)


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
    count = int(os.environ.get("BAITRIM_SPREAD_SAMPLES", SAMPLES))
    if count < 3:
        raise measure.MeasureError(f"BAITRIM_SPREAD_SAMPLES = {count}: a spread needs at least three")
    return range(SEED_BASE, SEED_BASE + count)


def main():
    os.chdir(os.environ.get("SIGNOFF_DIR", "."))
    ends, start = nominal()
    readings = samples(start, seeds_from_env())
    print_spread(readings, ends)
    return 0


if __name__ == "__main__":
    command.entry(main, "spread")
