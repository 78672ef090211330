#!/usr/bin/env python3
"""Shorten the extracted bgr_core netlist for simulation, keeping its wire resistors and capacitors.

With resistance extracted (parasitics = "rc"), a net is split into pieces joined by wire resistors
(R lines). These and the capacitors pass through, so the wiring that the ladder's steps depend on
stays in, with two exceptions that change no DC solution. A wire under 0.1 Ohm joins its two
pieces into one node: Magic's 2 to 100 mOhm links between via pieces made singular pivots at the
G lines, and the largest of them, carrying the ladder's 24 uA, drops 2.4 nV. A piece or group of
pieces that only capacitors and Magic's 1 POhm floating-node ties reach (the rppd bodies, and a
net whose dummy was dropped) is tied into the node that holds most of its capacitance, or VSS, as
no capacitor carries DC current.

Parallel MOS fingers of one device (same nets, model and size) become one instance with m, which
the kit's MOS subcircuits pass to the model and to its mismatch (sigma over sqrt(m w l)); fingers
on different pieces of a net stay apart, because the wire between them is real. Dummies, whose
terminals all sit on one net (an rppd's two ends, whatever its body), counting the pieces that wire
resistors join as one net, are dropped: they carry no current, and a dummy rppd would read as a
silent resistor in the noise bench. Each npn13G2 gets selft=0, as in the schematic, because
self-heating stalls the temperature sweeps at -40 C. The npn units and rppd units stay one
instance each, so that each keeps its own mismatch draw.
"""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from wires import Nets, port_first  # noqa: E402

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd", "rhigh", "rsil")
NPN = "npn13g2"
# wires under SHORT_OHM join their pieces; a resistor of OPEN_OHM or more (Magic's tie of a floating
# node to ground) joins nothing
SHORT_OHM = 0.1
OPEN_OHM = 1e12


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


def value(word, line):
    """A resistor's or capacitor's value, with SPICE's scale suffixes."""
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    low = word.lower()
    if low.endswith("ohm"):
        low = low[:-3]
    for suffix in sorted(scale, key=len, reverse=True):
        if low.endswith(suffix):
            try:
                return float(low[:-len(suffix)]) * scale[suffix]
            except ValueError:
                break
    try:
        return float(low)
    except ValueError:
        raise NetlistError(f"unreadable value {word!r} in: {line}") from None


def two_terminal(line):
    """Name, the two nets and the value of an R or C line."""
    words = line.split()
    if len(words) < 4:
        raise NetlistError(f"R or C line without two nets and a value: {line}")
    return words[0], words[1], words[2], value(words[3], line)


def is_wire(line):
    return line.startswith(("R", "r", "C", "c"))


def wire_nets(lines):
    """Each net's pieces to one name for the whole net: pieces joined by wire resistors are one net."""
    nets = Nets()
    for line in lines:
        if line.startswith(("R", "r")):
            _, first, second, ohm = two_terminal(line)
            if ohm < OPEN_OHM:
                nets.join(first, second)
    return nets


def renamed(line, rename):
    """An element line with its nets renamed; None where an R or C line ends on one node."""
    if is_wire(line):
        words = line.split()
        words[1:3] = [rename(words[1]), rename(words[2])]
        return None if words[1] == words[2] else " ".join(words)
    name, nets, model, params = split_device(line)
    return " ".join([name] + [rename(net) for net in nets] + [model] + params)


def short_wires(body, ports, short):
    """The body with every wire under short ohms joined into one node; returns it and the count."""
    nets = Nets(port_first(ports))
    count = 0
    for line in body:
        if line.startswith(("R", "r")):
            _, first, second, ohm = two_terminal(line)
            if ohm < short:
                nets.join(first, second)
                count += 1
    out = [renamed(line, nets) for line in body]
    return [line for line in out if line is not None], count


def tie_islands(body, ports):
    """The body with every island (pieces that no device, port or wire under OPEN_OHM reaches) tied
    into the node of its largest capacitance outside islands, else VSS; returns it and the count."""
    nets = wire_nets(body)
    anchored = {nets("0")} | {nets(port) for port in ports}
    for line in body:
        if line.startswith(("X", "x")):
            anchored.update(nets(net) for net in split_device(line)[1])
    seen = set()
    for line in body:
        if is_wire(line):
            seen.update(line.split()[1:3])
    islands = {nets(net) for net in seen} - anchored
    ground = "VSS" if "VSS" in ports else "0"
    coupling = {}
    for line in body:
        if line.startswith(("C", "c")):
            _, first, second, farad = two_terminal(line)
            for inside, outside in ((first, second), (second, first)):
                if nets(inside) in islands and nets(outside) not in islands:
                    by_piece = coupling.setdefault(nets(inside), {})
                    by_piece[outside] = by_piece.get(outside, 0.0) + farad
    target = {island: max(sorted(coupling[island]), key=coupling[island].get) if island in coupling else ground
              for island in islands}
    out = []
    for line in body:
        if line.startswith(("R", "r")):
            _, first, second, ohm = two_terminal(line)
            if ohm >= OPEN_OHM and (nets(first) in islands or nets(second) in islands):
                continue
        line = renamed(line, lambda net: target.get(nets(net), net))
        if line is not None:
            out.append(line)
    return out, len(islands)


def merge(text, short=SHORT_OHM):
    """The shortened netlist and the counts of dropped dummies, merged fingers, joined wires and tied
    islands."""
    lines = joined(text)
    starts = [n for n, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(starts) != 1:
        raise NetlistError(f"{len(starts)} .subckt lines in the netlist, not one")
    ends = next((n for n, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if ends is None or ends < starts[0]:
        raise NetlistError("no .ends after the .subckt line")
    head, body, tail = lines[:starts[0] + 1], lines[starts[0] + 1:ends], lines[ends:]
    ports = [word for word in head[-1].split()[2:] if "=" not in word]
    body = [line for line in body if line.strip() and not line.startswith("*")]
    for line in body:
        if not line.startswith(("X", "x", "R", "r", "C", "c")):
            raise NetlistError(f"unexpected line in the cell: {line}")
    body, shorted = short_wires(body, ports, short)

    whole = wire_nets(body)
    out, groups = [], {}
    dropped = merged = 0
    for line in body:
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
                key, _, number = param.partition("=")
                if key.lower() == "m":
                    multiplier = int(float(number))
                else:
                    rest.append(param)
            key = (tuple(nets), kind, tuple(sorted(p.lower() for p in rest)))
            if key not in groups:
                groups[key] = [name, nets, model, rest, 0]
                out.append(key)
            else:
                merged += 1
            groups[key][4] += multiplier
        else:
            out.append(line)
    devices = []
    for item in out:
        if isinstance(item, tuple):
            name, nets, model, rest, count = groups[item]
            devices.append(" ".join([name] + nets + [model] + rest + [f"m={count}"]))
        else:
            devices.append(item)
    devices, tied = tie_islands(devices, ports)
    text_out = head[:-1] + in_device_order([head[-1]] + devices + [tail[0]]) + tail[1:]
    return "\n".join(text_out) + "\n", {"dropped": dropped, "merged": merged, "shorted": shorted, "tied": tied}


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
        text, counts = merge(args.source.read_text())
    except (NetlistError, OSError, ValueError) as error:
        print(f"merge_extracted: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"merge_extracted: {counts['merged']} parallel fingers merged, {counts['dropped']} dummies dropped, "
          f"{counts['shorted']} wires under {SHORT_OHM} Ohm joined, {counts['tied']} capacitor-only islands tied, "
          f"written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
