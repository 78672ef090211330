#!/usr/bin/env python3
"""Type out an xschem schematic and symbol from a leaf cell's source netlist.

xschem/src/CELL.spice is the hand-written cell. This script writes xschem/CELL.sch and
xschem/CELL.sym from it: every device becomes the kit's symbol with a net label on each pin,
every MOS gets its junction areas and perimeters, and the comment after ';' goes beside it.
"""

import argparse
import pathlib
import re
import sys

# kit symbol, pin offsets in the order of the SPICE line
SYMBOLS = {
    "sg13_hv_nmos": ("sg13g2_pr/sg13_hv_nmos.sym", [(20, -30), (-20, 0), (20, 30), (20, 0)]),
    "sg13_hv_pmos": ("sg13g2_pr/sg13_hv_pmos.sym", [(20, 30), (-20, 0), (20, -30), (20, 0)]),
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", [(20, -30), (-20, 0), (20, 30), (20, 0)]),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", [(20, 30), (-20, 0), (20, -30), (20, 0)]),
    "npn13G2": ("sg13g2_pr/npn13G2.sym", [(20, -30), (-20, 0), (20, 30), (20, 0)]),
    "rppd": ("sg13g2_pr/rppd.sym", [(0, -30), (0, 30)]),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", [(0, -30), (0, 30)]),
    "capa": ("capa.sym", [(0, -30), (0, 30)]),
}

NPN_FORMAT = "@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"
MOS_FORMAT = "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"

# diffusion lengths of the kit's own estimate: end region and shared region between fingers
END_UM = 0.34
SHARED_UM = 0.38

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class SourceError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise SourceError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def junctions(w_um, fingers):
    """Source and drain areas (m2) and perimeters (m), by the kit's own pre-layout estimate."""
    finger = w_um / fingers
    if fingers % 2:
        area = finger * (END_UM + (fingers - 1) / 2 * SHARED_UM)
        perim = 2 * (finger * ((fingers - 1) / 2 + 1) + END_UM + (fingers - 1) / 2 * SHARED_UM)
        return area * 1e-12, area * 1e-12, perim * 1e-6, perim * 1e-6
    inner = max(fingers - 2, 0) / 2
    area_s = finger * (2 * END_UM + inner * SHARED_UM)
    area_d = finger * SHARED_UM / 2 * fingers
    perim_s = 2 * (finger * (2 + inner) + 2 * END_UM + inner * SHARED_UM)
    perim_d = (finger + SHARED_UM) * fingers
    return area_s * 1e-12, area_d * 1e-12, perim_s * 1e-6, perim_d * 1e-6


def parse(path):
    text = path.read_text()
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    header, ports, devices, group, name = [], [], [], None, None
    for line in lines:
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("*"):
            label = stripped.lstrip("* ").strip()
            if name is None:
                header.append(label)
            else:
                group = label
            continue
        body, _, note = stripped.partition(";")
        words = body.split()
        key = words[0].lower()
        if key == ".subckt":
            name, ports = words[1], words[2:]
            continue
        if key == ".ends":
            break
        if name is None:
            raise SourceError(f"{path}: device before .subckt: {stripped}")
        params = dict(w.split("=", 1) for w in words if "=" in w)
        plain = [w for w in words if "=" not in w]
        if key.startswith("x"):
            model, nets = plain[-1], plain[1:-1]
        elif key.startswith("c"):
            model, nets = "capa", plain[1:3]
            params["value"] = plain[3]
        else:
            raise SourceError(f"{path}: unsupported device {words[0]}")
        if model not in SYMBOLS:
            raise SourceError(f"{path}: no symbol for {model}")
        if model == "rppd":
            params["body"] = nets.pop()
        if len(nets) != len(SYMBOLS[model][1]):
            raise SourceError(f"{path}: {words[0]} has {len(nets)} nets, {model} takes {len(SYMBOLS[model][1])}")
        devices.append({"name": words[0], "model": model, "nets": nets, "params": params,
                        "note": note.strip(), "group": group})
    if name is None:
        raise SourceError(f"{path}: no .subckt")
    return name, header, ports, devices


def instance(device):
    model, params = device["model"], dict(device["params"])
    name = device["name"][1:] if device["name"][0] in "xX" else device["name"]
    props = [f"name={name}"]
    if model.startswith("sg13_"):
        w, ng = value(params["w"]), int(params.get("ng", "1"))
        as_, ad, ps, pd = junctions(w * 1e6, ng)
        props += [f"w={params['w']}", f"l={params['l']}", f"ng={ng}", "m=1", f"model={model}",
                  "spiceprefix=X", f"as={as_:.4g}", f"ad={ad:.4g}", f"ps={ps:.4g}", f"pd={pd:.4g}",
                  f'format="{MOS_FORMAT}"']
    elif model == "npn13G2":
        props += ["model=npn13G2", "spiceprefix=X", f"Nx={params.get('Nx', '1')}"]
        if "selft" in params:
            props += [f"selft={params['selft']}", f'format="{NPN_FORMAT}"']
    elif model == "rppd":
        props += [f"w={params['w']}", f"l={params['l']}", "model=rppd", f"body={params['body']}",
                  "spiceprefix=X", f"b={params.get('b', '0')}", "m=1"]
    elif model == "cap_cmim":
        props += ["model=cap_cmim", f"w={params['w']}", f"l={params['l']}", "m=1", "spiceprefix=X"]
    else:
        props += [f"value={params['value']}", "m=1"]
    return " ".join(props)


def schematic(name, header, ports, devices, source):
    out = ["v {xschem version=3.4.8RC file_version=1.2}",
           f"G {{}}", "K {}", "V {}", "S {}", "E {}",
           f"T {{{' '.join(header) or name}}} 0 -140 0 0 0.4 0.4 {{}}",
           f"T {{typed out by tools/spice2sch.py from {source}, edit the source}} 0 -100 0 0 0.25 0.25 {{}}"]
    for index, port in enumerate(ports):
        out.append(f"C {{iopin.sym}} -300 {index * 20} 0 0 {{name=p{index} lab={port}}}")
    column, row, group = 0, 0, None
    for device in devices:
        if device["group"] != group:
            group = device["group"]
            column, row = column + (1 if row else 0), 0
            out.append(f"T {{{group}}} {column * 420} -40 0 0 0.3 0.3 {{}}")
        x, y = column * 420, row * 120 + 60
        symbol, pins = SYMBOLS[device["model"]]
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{instance(device)}}}")
        for index, ((dx, dy), net) in enumerate(zip(pins, device["nets"])):
            flip = 1 if dx >= 0 else 0
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{device['name']}_{index} lab={net}}}")
        if device["note"]:
            out.append(f"T {{{device['note']}}} {x + 60} {y - 10} 0 0 0.2 0.2 {{}}")
        row += 1
        if row == 12:
            column, row = column + 1, 0
    return "\n".join(out) + "\n"


def symbol(name, ports):
    height = max(len(ports), 1) * 20 + 20
    out = ["v {xschem version=3.4.8RC file_version=1.2}",
           "G {}",
           f"K {{type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}}",
           "V {}", "S {}", "E {}",
           f"L 4 -100 -10 100 -10 {{}}", f"L 4 -100 {height - 10} 100 {height - 10} {{}}",
           f"L 4 -100 -10 -100 {height - 10} {{}}", f"L 4 100 -10 100 {height - 10} {{}}",
           f"T {{@symname}} -60 -40 0 0 0.3 0.3 {{}}", "T {@name} -60 -60 0 0 0.2 0.2 {}"]
    for index, port in enumerate(ports):
        y = index * 20 + 10
        out.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={port} dir=inout}}")
        out.append(f"L 4 -120 {y} -100 {y} {{}}")
        out.append(f"T {{{port}}} -95 {y - 6} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sources", nargs="+", type=pathlib.Path)
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("xschem"))
    args = parser.parse_args()
    try:
        for source in args.sources:
            name, header, ports, devices = parse(source)
            if name != source.stem:
                raise SourceError(f"{source}: subcircuit {name} must be in {name}.spice")
            (args.out / f"{name}.sch").write_text(schematic(name, header, ports, devices, source.as_posix()))
            (args.out / f"{name}.sym").write_text(symbol(name, ports))
    except (SourceError, KeyError) as error:
        print(f"spice2sch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
