"""Nets joined into classes through an extraction's wire resistors."""


class Nets:
    """Disjoint sets of net names. Each class is named by its member with the highest rank(net);
    between equal ranks the first one joined keeps the name."""

    def __init__(self, rank=None):
        self.parent = {}
        self.rank = rank or (lambda net: 0)

    def find(self, net):
        self.parent.setdefault(net, net)
        root = net
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[net] != root:
            self.parent[net], net = root, self.parent[net]
        return root

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            keep, drop = (first, second) if self.rank(first) >= self.rank(second) else (second, first)
            self.parent[drop] = keep
        return self.find(first)

    def __call__(self, net):
        return self.find(net)


def port_first(ports):
    """A rank that keeps a port's name, then a net named in the schematic (no __ piece suffix)."""
    ports = set(ports)
    return lambda net: (net in ports, "__" not in net)
