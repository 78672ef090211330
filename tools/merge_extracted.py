#!/usr/bin/env python3
"""Shorten the extracted bgr_core netlist for simulation, keeping every wire resistor and capacitor as extracted.

With resistance extracted (parasitics = "rc"), a net is split into pieces joined by wire resistors
(R lines); these and the capacitors pass through unchanged, so the wiring that the ladder's
steps depend on stays in. Parallel MOS fingers of one device (same nets, model and size) become
one instance with m, which the kit's MOS subcircuits pass to the model and to its mismatch
(sigma over sqrt(m w l)); fingers on different pieces of a net stay apart, because the wire
between them is real. Dummies, whose terminals all sit on one net (an rppd's two ends, whatever
its body), counting the pieces that wire resistors join as one net, are dropped: they carry no
current, and a dummy rppd would read as a silent resistor in the noise bench. Each npn13G2 gets
selft=0, as in the schematic, because self-heating stalls the temperature sweeps at -40 C. The
npn units and rppd units stay one instance each, so that each keeps its own mismatch draw. A net
left with no device once its dummy is dropped (a shorted end dummy of the resistor row) gets
1 TOhm to VSS, as Magic gives a floating node, so the simulator's matrix stays regular.
"""

import argparse
import pathlib
import sys

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd", "rhigh", "rsil")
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


def resistance(word):
    """A resistor's value in Ohm, 0 where it cannot be read."""
    try:
        return float(word.lower().rstrip("ohm").replace("meg", "e6").replace("k", "e3"))
    except ValueError:
        return 0.0


def wire_nets(lines):
    """Each net's piece to one name for its whole net: pieces joined by wire resistors (R lines) are one net.

    A resistor to ground of 1 TOhm or more (Magic's Rfloat on a floating node) joins nothing."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for line in lines:
        words = line.split()
        if len(words) < 4 or not line.startswith(("R", "r")):
            continue
        if resistance(words[3]) >= 1e12:
            continue
        parent[find(words[1])] = find(words[2])
    return find


def merge(text):
    lines = joined(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    whole = wire_nets(lines)
    out, groups, order = [], {}, []
    dropped = merged = 0
    for line in lines:
        if not line.startswith(("X", "x")):
            out.append(line)
            continue
        name, nets, model, params = split_device(line)
        kind = model.lower()
        if len({whole(net) for net in nets}) == 1 or (kind in RESISTORS and whole(nets[0]) == whole(nets[1])):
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
    kept = {whole(net) for item in out if isinstance(item, tuple) for net in groups[item][1]}
    for line in out:
        if not isinstance(line, tuple) and line.startswith(("X", "x")):
            kept.update(whole(net) for net in split_device(line)[1])
        elif not isinstance(line, tuple) and line.lower().startswith(".subckt"):
            kept.update(whole(net) for net in line.split()[2:] if "=" not in net)
    floating, tied = {}, set()
    for line in out:
        if not isinstance(line, tuple) and line.startswith(("R", "r")):
            words = line.split()
            if resistance(words[3]) >= 1e12:
                tied.update(whole(net) for net in words[1:3])
                continue
            for net in words[1:3]:
                if whole(net) not in kept:
                    floating.setdefault(whole(net), net)
    floating = {island: net for island, net in floating.items() if island not in tied}
    ends = next((n for n, line in enumerate(out) if not isinstance(line, tuple) and line.lower().startswith(".ends")),
                len(out))
    out[ends:ends] = [f"Rfloat_dummy{n} {net} VSS 1e12" for n, net in enumerate(sorted(floating.values()))]
    text_out = []
    for item in out:
        if isinstance(item, tuple):
            name, nets, model, rest, count = groups[item]
            text_out.append(" ".join([name] + nets + [model] + rest + [f"m={count}"]))
        else:
            text_out.append(item)
    return "\n".join(in_device_order(text_out)) + "\n", dropped, merged


def in_device_order(lines):
    """Each subcircuit's body with the npn first, then MOS, other devices, wire resistors and capacitors.

    Magic lists devices in layout order. With the npn units after hundreds of MOS fingers and rppd
    units, KLU lost the whole circuit's operating point at 27 C on the extraction with resistance,
    and in this order the same deck swept -40 to 125 C on both ranges in 90 s."""
    def rank(line):
        if line.startswith(("X", "x")):
            model = split_device(line)[2].lower()
            return 0 if model == NPN else 1 if model in MOS else 2
        return 3 if line.startswith(("R", "r")) else 4

    ordered, body, inside = [], [], False
    for line in lines:
        low = line.lower()
        if low.startswith(".subckt"):
            ordered.append(line)
            inside = True
        elif low.startswith(".ends"):
            ordered += sorted(body, key=rank) + [line]
            body, inside = [], False
        elif inside:
            body.append(line)
        else:
            ordered.append(line)
    return ordered + body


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
