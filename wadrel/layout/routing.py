"""Metal2 tracks out to vertical metal3 trunks, with their vias and port labels."""

from wadrel.layout.magic import Rect

MIN_TRUNK = 300  # metal3 minimum area is 0.24 um2


class Trunks:
    def __init__(self, script, columns):
        self.script = script
        self.columns = columns
        self.span = {net: [] for net in columns}
        self.crossings = []

    def track(self, x1, x2, y1, y2, trunk):
        """A metal2 track from x1 to x2, tied by a via2 to the trunk it reaches."""
        self.script.paint("metal2", Rect(x1, y1, x2, y2))
        t1, t2 = self.columns[trunk]
        self.crossings.append(Rect(t1 + 10, y1 + 10, t2 - 10, y2 - 10))
        self.span[trunk] += [y1, y2]

    def middle(self, net):
        return (min(self.span[net]) + max(self.span[net])) // 2

    def finish(self, ports):
        """Paint every trunk over the tracks it meets, the via2s, and label ports on the trunks from index 1."""
        for net, (t1, t2) in self.columns.items():
            if not self.span[net]:
                raise RuntimeError(f"trunk {net} meets no track")
            low, high = min(self.span[net]), max(self.span[net])
            half = max((high - low) // 2, MIN_TRUNK // 2)
            self.script.paint("metal3", Rect(t1, self.middle(net) - half, t2, self.middle(net) + half))
        for cut in self.crossings:
            self.script.via_area("via2", cut)
        for index, net in enumerate(ports, start=1):
            t1, t2 = self.columns[net]
            self.script.port(net, "metal3", Rect(t1 + 10, self.middle(net) - 40, t2 - 10, self.middle(net) + 40), index)
