#!/usr/bin/env python3
"""Trim one sample as the tester does, then sweep it over temperature on both ranges."""

import os
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent / "model"), str(HERE.parent / "tools")]
import baitrim_model as model  # noqa: E402
import command  # noqa: E402
import measure  # noqa: E402
import spread  # noqa: E402
import start_point  # noqa: E402

ROOT = pathlib.Path.cwd()
TARGET = model.TARGET
CODES = model.CODES
# the walk's last step keeps the last code and sets RANGE (benches/pins_walk.inc)
WALK = CODES + 1
LINES = [f"g{k}" for k in range(11)] + ["sel"]

CIRCUIT = """\
Baitrim trim, {what}
.include {header}
.include {netlist}
.include {root}/spice/baitrim.spice
.include {root}/benches/{pins}
{nodesets}
* KLU: on mismatch sample 1 at typical the 128 code readings agreed with SPARSE within 0.02 uV
.options klu
* reltol 1e-5 here, against 1e-4 for the other benches: at 1e-4 typical mismatch sample 29 of 30
* read a 1.39 mV and a -0.02 mV step at codes 79 to 82, which separate operating points at 1e-6
* read 0.84 and 0.83 mV (doc/failures.rst)
.options reltol=1e-5
* the trim is read at 27 C whatever the corner's temperature; the sweeps set their own
.temp 27

Vvdda VDDA 0 dc {{vdd}} pwl(0 0 3u {{vdd}})
Xdut VDDA VDDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RANGE LOAD RST_N VREF baitrim
"""

DECK = CIRCUIT + """
.control
{control}
.endc
.end
"""

# one control block that loads circuit files itself
RUNNER = """\
Baitrim trim, {what}
.control
{control}
.endc
.end
"""

# Every code at 27 C on the 1.2 V range in one DC sweep of the walk source, which changes one
# switch line a step; in code order a carry flips up to eleven lines at once. The nets that a
# .nodeset can hold are saved at every step, so that the temperature sweeps start from the chosen
# code's own operating point. ngspice's gmin stepping, source stepping and transient fallback are
# all off (optran 1 0 0): a step that Newton cannot take from the step before ends the sweep there,
# and the walk is started again at that step from a .nodeset of its own state (see walk()).
WALK_CONTROL = """\
optran 1 0 0 0 0 0
{saves}
dc vwalk {first}.5 {last}.5 1
rusage totiter
set filetype=ascii
set numdgt=12
write {raw}
"""

# bgr_ctrl alone along the whole walk (spread.LOGIC): its latches, decoder and the nets that it
# drives, at every step, for the .nodeset of a walk started at any step. Its first point takes about
# 800 iterations of gmin stepping of this small circuit, then about 35 a step, 7 to 9 s a sample.
LOGIC_WALK_CONTROL = """\
optran 1 1 0 0 0 0
save all
dc vwalk 0.5 {last}.5 1
rusage totiter
set numdgt=12
write {raw}
"""

# Each range's circuit is loaded with its nodesets and swept from 25 C outward, so each DC command
# starts next to its solution: from nothing, an operating point took about 2,000 Newton
# iterations, and a sweep upward from -40 C about 120 a point against 4 from 27 C. The same seed
# draws the same mismatch at each load: the 1.2 V reading and the 0.6 V circuit's VBG at 27 C must
# match the walk's, which RANGE moves by picovolts. A DC sweep of a source from a .nodeset start
# lost it (singular matrix in the base divider, then gmin stepping), where a sweep of temperature
# from the same start took 16 iterations.
def sweep_control(label, extra=(), alters=()):
    """One range's circuit loaded, read at 27 C and swept outward from 25 C."""
    vectors = " ".join(["v(vref)", "v(xdut.xopen.sel)", *extra])
    lines = [f"source {{circuit_{label}}}", "alter vcode dc = {code}.5", *alters, f"save {vectors}",
             "dc temp 27 27 1", f"wrdata {{name}}_{label}_27.txt {vectors}"]
    for half, sweep in (("up", "25 125 5"), ("down", "25 -40 -5")):
        lines += [f"dc temp {sweep}", f"wrdata {{name}}_{label}_{half}.txt v(vref) v(xdut.xopen.sel)"]
    return "\n".join(lines + ["rusage totiter"]) + "\n"


SWEEP_CONTROL = ("optran 1 1 1 0 0 0\n" + sweep_control("1v2") + "destroy all\nremcirc\n"
                 + sweep_control("0v6", extra=["v(xdut.xopen.vbg)"], alters=["alter vrange_sel dc = 1"]))

# The real power-up at one walk step: every node at 0 V, VDDD up in 100 ns, VDDA in 3 us, and 20 us
# to settle, for a step that the walk cannot start at even from the logic's own levels. Only the last
# points are kept; they start the walk at that step as a .nodeset of every net.
POWER_UP_CONTROL = """\
{saves}
alter vwalk dc = {step}.5
tran 0.5u 20u 19u uic
rusage totiter
set filetype=ascii
set numdgt=12
write {raw}
"""

# the same at a code without a walk (pins_code.inc, VDDD up at once), the last of start_choices
POWER_UP_CODE = POWER_UP_CONTROL.replace("alter vwalk dc = {step}.5", "alter vcode dc = {code}.5")

# A code without a walk: its operating point from a start (start_choices), then RANGE set at 27 C
START_CONTROL = """\
optran 1 1 1 0 0 0
{saves}
alter vcode dc = {code}.5
dc vrange_sel 0 1 1 temp 27 27 1
rusage totiter
set filetype=ascii
set numdgt=12
write {raw}
"""


# The walk's first point is solved from nothing, held near the working state by the designer's
# nodeset of the analog nodes (start_point.py). Without it, gmin and source stepping both failed on
# typical mismatch samples 2 and 8, and with the top-level nodes alone on sample 8. The switch
# lines get none here: a nodeset of code 0's lines made the walk fail at step 6 of the same sample,
# when it still served every step that ngspice solved again from nothing.
def start_nodesets():
    return start_point.nodeset_lines()


def deck_files():
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def nodeset_nets():
    """The nets of the circuit that a .nodeset may hold under KLU."""
    return spread.nodeset_nets(os.environ["SIGNOFF_NETLIST"])


def save_lines(nets, extra):
    vectors = list(dict.fromkeys(extra + [f"v({net})" for net in nets]))
    return "\n".join("save " + " ".join(vectors[k:k + 40]) for k in range(0, len(vectors), 40))


def run(name, what, control, pins="pins_code.inc", nodesets="", deck=None):
    """Run one deck on its first try; a failure, or an operating point that only ngspice's
    transient fallback found, fails the bench."""
    header, netlist = deck_files()
    if deck is None:
        deck = DECK.format(what=what, header=header, netlist=netlist, root=ROOT, control=control, pins=pins,
                           nodesets=nodesets)
    path = pathlib.Path(name + ".sp")
    path.write_text(deck)
    ok, text = command.ngspice(path, name + ".log")
    if not ok:
        raise measure.MeasureError(f"ngspice failed in {name}.sp, see {name}.log")
    if spread.TRANSIENT_OP in text:
        raise measure.MeasureError(f"{name}.sp found an operating point only by the transient fallback, "
                                   f"see {name}.log")
    return text


def expected_lines(code, range_sel):
    """Switch gates high where their segment is shorted out, SEL high on the 0.6 V range."""
    want = {f"g{k}": not stays for k, stays in enumerate(model.segments_in(int(code)))}
    want["sel"] = bool(range_sel)
    return want


def check_walk(table, vddd, vdda):
    """The walk's pins, switch gates and range select at every step, against the codes it visits."""
    steps = table["v(v-sweep)"] if "v(v-sweep)" in table else None
    if steps is None or steps.size != WALK or np.any(np.floor(steps) != np.arange(WALK)):
        raise measure.MeasureError(f"the walk read {0 if steps is None else steps.size} of its {WALK} steps")
    codes = np.append(measure.walk_codes(CODES), measure.walk_codes(CODES)[-1])
    pins = np.array([table[f"v(trim{bit})"] for bit in range(7)])
    measure.check_pin_codes(pins, vddd, codes)
    wrong = []
    for step, code in enumerate(codes):
        levels = {line: table[f"v(xdut.xopen.{line})"][step] for line in LINES}
        for line in measure.wrong_levels(levels, expected_lines(code, step == CODES), vdda):
            wrong.append(f"{line} at step {step} (code {code}) reads {levels[line]:.3f} V")
    if wrong:
        raise measure.MeasureError(f"{len(wrong)} switch lines off their rail in the walk, the first {wrong[0]}")
    return codes


# A step that Newton cannot take from the step before is the flip of a latch, its level shifter and
# a switch line at once (doc/failures.rst). The walk then starts again at that step, held by a
# .nodeset of every net: the analog nets at the step before, and bgr_ctrl, the nets it drives and
# each shifter at their levels at the new step, from the logic's own walk. So held, a state took
# 17 to 53 iterations in the spread bench, against about 2,000 of gmin stepping for such a step.
# A step that even so cannot be solved is started from a power-up transient at that step, once.
# At most RESUMES starts a sample, one for each step of the walk.
RESUMES = WALK
# A walk started again must land beside the step before: a code moves VBG by about 1.2 mV and a
# walk step by up to 16 codes, while the circuit's other operating point sits near 1.67 V.
RESUME_VBG_PER_CODE_V = 2e-3
RESUME_VBG_V = 5e-3


def resume_window(step):
    """How far VBG may move from walk step - 1 to step, in volts."""
    codes = np.append(measure.walk_codes(CODES), measure.walk_codes(CODES)[-1])
    return RESUME_VBG_V + RESUME_VBG_PER_CODE_V * abs(int(codes[step]) - int(codes[step - 1]))


def logic_walk():
    """bgr_ctrl alone at every step of the walk ({vector: array over the steps}), with its instance
    and the level shifters (spread.logic_cells)."""
    header, netlist = deck_files()
    ctrl, shifters = spread.circuit_logic(netlist)
    _, line, _, por_n = ctrl
    run("walk_logic", "the trim logic alone", None, deck=spread.LOGIC.format(
        header=header, netlist=netlist, root=ROOT, pins="pins_walk.inc", por_n=por_n, ctrl=line,
        control=LOGIC_WALK_CONTROL.format(last=WALK - 1, raw="walk_logic.raw")))
    table = measure.read_raw_points("walk_logic.raw")
    steps = table.get("v(v-sweep)", np.array([]))
    if steps.size != WALK or np.any(np.floor(steps) != np.arange(WALK)):
        raise measure.MeasureError(f"the trim logic's walk read {steps.size} of its {WALK} steps, see walk_logic.log")
    return table, ctrl, shifters


def step_nodesets(logic, step, base, nets):
    """.nodeset lines for a walk started at a step: base ({v(net): V}) with the logic's levels there.
    With an empty base, only the logic's nets are held."""
    table, ctrl, shifters = logic
    at_step = {name: float(values[step]) for name, values in table.items()}
    return spread.held_lines(spread.logic_nodeset(base, at_step, ctrl, shifters, float(os.environ["SIGNOFF_VDD"]),
                                                  float(os.environ["SIGNOFF_VDDD"])), nets)


def point(table, step, nets):
    """{v(net): V} for every net at one step of a raw table."""
    missing = [net for net in nets if f"v({net})" not in table]
    if missing:
        raise measure.MeasureError(f"the walk saved no v({missing[0]})")
    return {f"v({net})": float(table[f"v({net})"][step]) for net in nets}


def walk():
    """VREF at every code from 0 to 127 at 27 C, 1.2 V range, in code order, the walk's table and the
    nets that a .nodeset can hold."""
    nets = nodeset_nets()
    saves = save_lines(nets, ["v(vref)", "v(xdut.xopen.vbg)"] + [f"v(trim{bit})" for bit in range(7)]
                       + [f"v(xdut.xopen.{line})" for line in LINES])
    logic = logic_walk()
    # the first point: the designer's analog start and the logic at step 0
    parts, first, powered = [], 0, set()
    held = start_nodesets() + "\n" + step_nodesets(logic, 0, {}, nets)
    for resume in range(RESUMES + 1):
        name = "walk" if resume == 0 else f"walk_resume{resume}"
        header, netlist = deck_files()
        deck = DECK.format(what=f"walk steps {first} to {WALK - 1} at 27 C", header=header, netlist=netlist,
                           root=ROOT, pins="pins_walk.inc", nodesets=held,
                           control=WALK_CONTROL.format(saves=saves, first=first, last=WALK - 1, raw=f"{name}.raw"))
        pathlib.Path(name + ".sp").write_text(deck)
        ok, text = command.ngspice(name + ".sp", name + ".log")
        if spread.TRANSIENT_OP in text:
            raise measure.MeasureError(f"{name}.sp fell back to a transient operating point, see {name}.log")
        table = measure.read_raw_points(f"{name}.raw") if pathlib.Path(f"{name}.raw").exists() else {}
        solved = table.get("v(v-sweep)", np.array([]))
        if solved.size and parts:
            before = parts[-1]["v(xdut.xopen.vbg)"][-1]
            if abs(table["v(xdut.xopen.vbg)"][0] - before) > resume_window(first):
                raise measure.MeasureError(f"{name}.sp starts step {first} at VBG {table['v(xdut.xopen.vbg)'][0]} V, "
                                           f"{before} V at the step before")
        if solved.size:
            parts.append(table)
        done = sum(part["v(v-sweep)"].size for part in parts)
        if done == WALK:
            break
        if ok:
            raise measure.MeasureError(f"the walk stopped at step {done} without an error, see {name}.log")
        if solved.size == 0:
            # not even the start at this step: start there from a power-up, once a step
            if done in powered:
                raise measure.MeasureError(f"the walk cannot start at step {done} even from a power-up, "
                                           f"see {name}.log")
            powered.add(done)
            held = power_up(saves, nets, done, name=f"power_up_{done}")
            print(f"trim: the walk could not start at step {done}; started there from a power-up transient, "
                  f"see {name}.log", file=sys.stderr)
        else:
            held = step_nodesets(logic, done, point(parts[-1], -1, nets), nets)
            print(f"trim: the walk stopped at step {done}; started again there, see {name}.log", file=sys.stderr)
        first = done
    else:
        raise measure.MeasureError(f"the walk needed more than {RESUMES} starts")
    table = {key: np.concatenate([part[key] for part in parts]) for key in parts[0]}
    print(f"walk_resumes = {resume}")
    codes = check_walk(table, float(os.environ["SIGNOFF_VDDD"]), float(os.environ["SIGNOFF_VDD"]))
    v_by_code = np.empty(CODES)
    v_by_code[codes[:CODES]] = table["v(vref)"][:CODES]
    return v_by_code, codes, table, nets


def power_up(saves, nets, step=0, name="power_up"):
    """.nodeset lines for every net from the end of a power-up transient at one walk step."""
    return powered_nodesets(name, f"power-up at walk step {step}", nets, pins="pins_walk.inc",
                            control=POWER_UP_CONTROL.format(saves=saves, step=step, raw=f"{name}.raw"))


def powered_nodesets(name, what, nets, pins, control):
    """.nodeset lines for every net from the last point of a 20 us power-up transient."""
    run(name, what, control, pins=pins)
    table = measure.read_raw_points(f"{name}.raw")
    if table["time"].size < 2 or abs(table["time"][-1] - 20e-6) > 1e-9:
        raise measure.MeasureError(f"the power-up transient {name}.sp did not reach 20 us")
    return nodesets(table, table["time"].size - 1, nets)


def nodesets(table, step, nets, shift=None):
    """.nodeset lines for the nets at one step of a raw table, each moved by shift[net] if given."""
    values = {}
    for net in nets:
        key = f"v({net})"
        if key not in table:
            raise measure.MeasureError(f"the walk saved no {key}")
        values[key] = float(table[key][step]) + (0.0 if shift is None else shift[key])
    return spread.nodeset_lines(values, nets)


def circuit_file(name, what, pins, lines):
    header, netlist = deck_files()
    path = pathlib.Path(name + ".sp").resolve()
    path.write_text(CIRCUIT.format(what=what, header=header, netlist=netlist, root=ROOT, pins=pins,
                                   nodesets=lines) + ".end\n")
    return path


def read_half(path, range_sel):
    temp, columns = measure.read_table(path, ["vref", "sel"])
    rail = float(os.environ["SIGNOFF_VDD"])
    if measure.wrong_levels({"sel": float(np.min(columns["sel"]) if range_sel else np.max(columns["sel"]))},
                            {"sel": bool(range_sel)}, rail):
        raise measure.MeasureError(f"{path}: the range select is off its rail")
    return temp, columns["vref"]


def sweep_from(code, start, name="sweep"):
    """VREF at 27 C and from -40 to 125 C at one code on each range, from the operating points in
    start ({label: .nodeset lines}); also the 1.2 V reading at 27 C from the 0.6 V circuit's start."""
    circuits = {label: circuit_file(f"{name}_{label}", f"code {code}, {label} range", "pins_code.inc", start[label])
                for label in TARGET}
    control = SWEEP_CONTROL.format(name=name, code=code, circuit_1v2=circuits["1v2"], circuit_0v6=circuits["0v6"])
    run(name, f"code {code} over temperature", control, deck=RUNNER.format(what=f"code {code} over temperature",
                                                                          control=control))
    result = {}
    for k, label in enumerate(TARGET):
        up_temp, up = read_half(f"{name}_{label}_up.txt", k)
        down_temp, down = read_half(f"{name}_{label}_down.txt", k)
        if up_temp[0] != 25 or down_temp[0] != 25 or abs(up[0] - down[0]) > 2e-6:
            raise measure.MeasureError(f"the two {label} sweeps start apart at 25 C: {up[0]} and {down[0]} V")
        temp = np.concatenate((down_temp[::-1], up_temp[1:]))
        vref = np.concatenate((down[::-1], up[1:]))
        if temp.size != 34 or not np.allclose(temp, np.arange(-40, 126, 5)):
            raise measure.MeasureError(f"the {label} sweep ran at other temperatures")
        result[label] = (None, temp, vref)
    _, at_27 = read_half(f"{name}_1v2_27.txt", 0)
    _, other = measure.read_table(f"{name}_0v6_27.txt", ["vref", "sel", "vbg"])
    if at_27.size != 1 or other["vref"].size != 1:
        raise measure.MeasureError(f"the 27 C readings hold {at_27.size} and {other['vref'].size} points, not one")
    if measure.wrong_levels({"sel": other["sel"][0]}, {"sel": True}, float(os.environ["SIGNOFF_VDD"])):
        raise measure.MeasureError(f"{name}_0v6_27.txt: the range select is off its rail")
    result["1v2"] = (float(at_27[0]),) + result["1v2"][1:]
    result["0v6"] = (float(other["vref"][0]),) + result["0v6"][1:]
    result["vbg_0v6"] = float(other["vbg"][0])
    return result


def sweep(code, name="sweep"):
    """VREF at 27 C and from -40 to 125 C at one code, for each range, with no walk before it."""
    if not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise measure.MeasureError(f"not a trim code: {code!r}")
    nets = nodeset_nets()
    saves = save_lines(nets, ["v(vref)", "v(xdut.xopen.sel)", "v(xdut.xopen.vbg)"])
    table = None
    for attempt, held in enumerate(start_choices(code, nets, saves, name)):
        deck = f"{name}_start" if attempt == 0 else f"{name}_start{attempt + 1}"
        header, netlist = deck_files()
        text = DECK.format(what=f"code {code} at 27 C on both ranges", header=header, netlist=netlist, root=ROOT,
                           pins="pins_code.inc", nodesets=held(),
                           control=START_CONTROL.format(saves=saves, code=code, raw=f"{deck}.raw"))
        pathlib.Path(deck + ".sp").write_text(text)
        ok, log = command.ngspice(deck + ".sp", deck + ".log")
        if spread.TRANSIENT_OP in log:
            raise measure.MeasureError(f"{deck}.sp fell back to a transient operating point, see {deck}.log")
        if ok:
            table = measure.read_raw_points(f"{deck}.raw")
            break
        print(f"trim: {deck}.sp found no operating point at code {code}, see {deck}.log", file=sys.stderr)
    if table is None:
        raise measure.MeasureError(f"no start solved code {code}, see {name}_start*.log")
    if table["v(v-sweep)"].size != 2:
        raise measure.MeasureError(f"the start of code {code} holds {table['v(v-sweep)'].size} points, not 2")
    start = {label: nodesets(table, k, nets) for k, label in enumerate(TARGET)}
    result = sweep_from(code, start, name)
    check_same(result, float(table["v(vref)"][0]), float(table["v(xdut.xopen.vbg)"][0]), code)
    return result


def start_choices(code, nets, saves, name):
    """The .nodeset starts of a code with no walk before it, each a function, in the order tried: the
    designer's analog start with the logic's levels at the code, the analog start alone, and the end of
    a power-up transient at the code. Each converged where another failed: in the .ci/run of revision
    6945bac the first failed at code 65 of the model bench at typical, and in that of 4d96252 the
    second at code 127 of trim_ends at fast_hot."""
    def designer():
        header, netlist = deck_files()
        ctrl, shifters = spread.circuit_logic(netlist)
        logic = spread.logic_states(f"{name}_logic", [(code, 0)], header, netlist, ctrl)[(code, 0)]
        return spread.designer_start(logic, ctrl, shifters, nets, float(os.environ["SIGNOFF_VDD"]),
                                     float(os.environ["SIGNOFF_VDDD"]))

    def powered():
        power = f"{name}_power_up"
        return powered_nodesets(power, f"power-up at code {code}", nets, pins="pins_code.inc",
                                control=POWER_UP_CODE.format(saves=saves, code=code, raw=f"{power}.raw"))

    return [designer, start_nodesets, powered]


def check_same(result, walk_1v2, walk_vbg, code):
    """The sweeps load the sample anew: the same code on the same sample must read the same at 27 C."""
    for where, value, before in (("VREF in the 1.2 V sweep", result["1v2"][0], walk_1v2),
                                 ("VBG in the 0.6 V sweep", result["vbg_0v6"], walk_vbg)):
        if abs(value - before) > 20e-6:
            raise measure.MeasureError(f"code {code} reads {where} {value} V, {before} V before")


def aims():
    """The tester's aim, then any other aim that BAITRIM_TRIM_ALSO_AIM names (in volts; make trim-spread
    compares the 1.200 V aim this way), with the suffix of its figures."""
    extra = os.environ.get("BAITRIM_TRIM_ALSO_AIM", "").strip()
    found = [("", model.AIM_1V2)]
    if extra:
        try:
            found.append(("_also", float(extra)))
        except ValueError:
            raise measure.MeasureError(f"BAITRIM_TRIM_ALSO_AIM = {extra!r} is not a voltage") from None
        if not 1.1 < found[-1][1] < 1.3:
            raise measure.MeasureError(f"BAITRIM_TRIM_ALSO_AIM = {extra} V is no aim on the 1.2 V range")
    return found


def main():
    os.chdir(os.environ.get("SIGNOFF_DIR", "."))

    # read every code at 27 C
    v_by_code, codes, table, nets = walk()

    steps = np.diff(v_by_code) * 1e3
    backwards = int(np.sum(steps <= 0))
    print(f"step_max_mv = {np.max(np.abs(steps)):.4f}")
    print(f"nonpositive_steps = {backwards}")
    try:
        measure.trim_steps_mv(v_by_code)
    except measure.TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
    print(f"cover_mv = {measure.cover_mv(v_by_code, TARGET['1v2']):.4f}")

    # the tester's choice from its own 27 C readings, aimed at the 27 C reading that centres the
    # trimmed box; every error below is against the range's target
    code = measure.choose_code(v_by_code, model.AIM_1V2)
    split = measure.split_error(v_by_code[64], v_by_code[code], TARGET["1v2"])
    print(f"aim_v = {model.AIM_1V2:.6f}")
    print(f"code = {code}")
    print(f"untrimmed_mv = {split.untrimmed_mv:.4f}")
    print(f"trim_removes_mv = {split.removed_mv:.4f}")
    print(f"quantisation_mv = {split.residual_mv:.4f}")

    # the sweeps start from the walk's own operating points: the chosen code on the 1.2 V range, and
    # for the 0.6 V range the same moved by what RANGE moved at the walk's last code
    shift = {f"v({net})": float(table[f"v({net})"][CODES] - table[f"v({net})"][CODES - 1]) for net in nets}
    for label, aim in aims():
        if label:
            code = measure.choose_code(v_by_code, aim)
            print(f"code{label} = {code}")
        step = int(np.flatnonzero(codes[:CODES] == code)[0])
        start = {"1v2": nodesets(table, step, nets), "0v6": nodesets(table, step, nets, shift)}
        swept = sweep_from(code, start, name=f"sweep{label}")
        check_same(swept, v_by_code[code], float(table["v(xdut.xopen.vbg)"][step]), code)
        for range_label in TARGET:
            at_27, temp, vref = swept[range_label]
            error = measure.worst_error_pct(vref, TARGET[range_label])
            drift = measure.box_drift_ppm(temp, vref, TARGET[range_label])
            print(f"err_{range_label}{label}_pct = {error:.4f}")
            # what the trim leaves: the trimmed error, worst over -40 to 125 C
            print(f"trim_leaves_{range_label}{label}_mv = {error * TARGET[range_label] * 10:.4f}")
            print(f"drift_{range_label}{label}_ppm = {drift:.3f}")
            print(f"vref_27_{range_label}{label} = {at_27:.6f}")
    return 0


if __name__ == "__main__":
    command.entry(main, "trim")
