#!/usr/bin/env python3
"""Shorten the extracted bgr_core netlist for simulation, with every net and capacitor kept.

Parallel MOS fingers of one device (same nets, model and size) become one instance with m,
which the kit's MOS subcircuits pass to the model and to its mismatch (sigma over
sqrt(m w l)). Dummies (npn, MOS and rppd), whose terminals all sit on one net, are dropped:
they carry no current, and a dummy rppd would read as a silent resistor in the noise bench. Each npn13G2 gets
selft=0, as in the schematic, because self-heating stalls the temperature sweeps at -40 C.
The npn units and rppd units stay one instance each, so that each keeps its own mismatch draw.
"""

import argparse
import pathlib
import sys

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
NPN = "npn13g2"


class NetlistError(Exception):
    pass


def joined(text):
    """The netlist's lines with '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def split_device(line):
    """Name, nets, model and parameters of an X line."""
    words = line.split()
    plain = [word for word in words[1:] if "=" not in word]
    params = [word for word in words[1:] if "=" in word]
    if len(plain) < 2:
        raise NetlistError(f"device without nets or model: {line}")
    return words[0], plain[:-1], plain[-1], params


def merge(text):
    lines = joined(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    out, groups, order = [], {}, []
    dropped = merged = 0
    for line in lines:
        if not line.startswith(("X", "x")):
            out.append(line)
            continue
        name, nets, model, params = split_device(line)
        kind = model.lower()
        if len(set(nets)) == 1:
            dropped += 1
            continue
        if kind == NPN:
            params = [p for p in params if not p.lower().startswith("selft=")] + ["selft=0"]
            out.append(" ".join([name] + nets + [model] + params))
        elif kind in MOS:
            multiplier = 1
            rest = []
            for param in params:
                key, _, value = param.partition("=")
                if key.lower() == "m":
                    multiplier = int(float(value))
                else:
                    rest.append(param)
            key = (tuple(nets), kind, tuple(sorted(p.lower() for p in rest)))
            if key not in groups:
                groups[key] = [name, nets, model, rest, 0]
                order.append(key)
                out.append(key)
            else:
                merged += 1
            groups[key][4] += multiplier
        else:
            out.append(line)
    text_out = []
    for item in out:
        if isinstance(item, tuple):
            name, nets, model, rest, count = groups[item]
            text_out.append(" ".join([name] + nets + [model] + rest + [f"m={count}"]))
        else:
            text_out.append(item)
    return "\n".join(text_out) + "\n", dropped, merged


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source", type=pathlib.Path)
    parser.add_argument("out", type=pathlib.Path)
    args = parser.parse_args()
    try:
        text, dropped, merged = merge(args.source.read_text())
    except (NetlistError, OSError, ValueError) as error:
        print(f"merge_extracted: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"merge_extracted: {merged} parallel fingers merged, {dropped} dummies dropped, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
