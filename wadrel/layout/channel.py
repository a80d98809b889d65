"""Routing of a block through one horizontal channel: metal3 stubs, one metal2 track a net."""

from dataclasses import dataclass, field

from wadrel.layout.magic import Rect

# Internal units (5 nm)
STUB = 80           # metal3 stub width, covers a via2's metal3
SPACE = 60          # metal3 to metal3 of another net, 0.3 um (met3.2)
WIDE_SPACE = 80     # to metal3 drawn before routing, which may be over 3 um wide (met3.3d)
TRACK = 80          # metal2 track height, covers a via2's metal2
TRACK_PITCH = 140
LANE_STEP = 10


class RoutingError(RuntimeError):
    pass


@dataclass
class Port:
    """A point that a stub joins to its net's track.

    The stub leaves from y towards the channel (facing 'up' or 'down') at a
    lane x between x1 and x2; with x1 == x2 the lane is fixed.
    """
    net: str
    x1: int
    x2: int
    y: int
    facing: str
    where: str = ""
    landing: bool = False   # a metal2 band under the port, joined by a via2 at the lane


@dataclass
class Channel:
    """Tracks from y1 upwards, in the order of nets."""
    y1: int
    nets: list
    tracks: dict = field(default_factory=dict)

    def __post_init__(self):
        if len(set(self.nets)) != len(self.nets):
            raise RoutingError("a net has two tracks")
        for index, net in enumerate(self.nets):
            low = self.y1 + index * TRACK_PITCH
            self.tracks[net] = (low, low + TRACK)

    @property
    def y2(self):
        return self.y1 + len(self.nets) * TRACK_PITCH - (TRACK_PITCH - TRACK)


def order_tracks(ports):
    """Tracks from the bottom up: nets that only the lower side reaches, then those of both sides, then the rest.

    Stubs from one side then never cross the tracks of nets that only the
    other side uses. Where a fixed lane from below and one from above of
    another net meet in x, the net from below must have the lower track, or
    the two stubs would overlap; the nets of both sides are put in an order
    that keeps every such pair, sorted by name where free. An order that
    cannot keep them all is refused.
    """
    sides = {}
    for port in ports:
        sides.setdefault(port.net, set()).add(port.facing)
    lower = sorted(n for n, s in sides.items() if s == {"up"})
    both = sorted(n for n, s in sides.items() if s == {"up", "down"})
    upper = sorted(n for n, s in sides.items() if s == {"down"})
    below = {net: set() for net in both}
    fixed = [p for p in ports if p.x1 == p.x2]
    for rising in fixed:
        for falling in fixed:
            if rising.facing != "up" or falling.facing != "down" or rising.net == falling.net:
                continue
            if abs(rising.x1 - falling.x1) < STUB + SPACE and rising.net in below and falling.net in below:
                below[falling.net].add(rising.net)
    ordered = []
    while below:
        ready = sorted(net for net, under in below.items() if not under)
        if not ready:
            raise RoutingError(f"no order of the tracks of {', '.join(sorted(below))} keeps every fixed lane clear")
        net = ready[0]
        ordered.append(net)
        del below[net]
        for under in below.values():
            under.discard(net)
    return lower + ordered + upper


def touching(first, second):
    return first.x1 <= second.x2 and first.x2 >= second.x1 and first.y1 <= second.y2 and first.y2 >= second.y1


def merged(shapes):
    """(Rect, net) pairs with the touching rectangles of each net replaced by their bounding box.

    Magic stores a trunk as many tiles, some of which a stub going on from the
    trunk does not touch; as one box the trunk is met by the stub.
    """
    groups = []
    for rect, net in shapes:
        if net is None:
            groups.append([rect, net])
            continue
        joined = [group for group in groups if group[1] == net and touching(group[0], rect)]
        for group in joined:
            groups.remove(group)
            rect = rect.union(group[0])
        groups.append([rect, net])
    out = [(rect, net) for rect, net in groups]
    if len(out) < len(shapes) and any(net is not None for _, net in out):
        return merged(out)
    return out


def clear(rect, net, shapes):
    """Whether a stub keeps its spacing from the metal3 of other nets and from the stubs of its own net on other lanes.

    shapes are (Rect, net, lane) with lane None for metal3 drawn before routing,
    such as a trunk that the stub goes on from, which a stub of its net may touch. Two stubs of one net a little apart
    would leave a gap under the spacing rule and put their via2s too close, so
    they share a lane or keep apart like any other two.
    """
    for other, other_net, lane in shapes:
        if other_net == net and other_net is not None:
            if lane is None and touching(rect, other):
                continue
            if lane is not None and (other.x1, other.x2) == (rect.x1, rect.x2):
                continue
        grown = rect.grown(WIDE_SPACE if lane is None else SPACE)
        if grown.x1 < other.x2 and grown.x2 > other.x1 and grown.y1 < other.y2 and grown.y2 > other.y1:
            return False
    return True


def stub_rect(port, lane, channel):
    low, high = channel.tracks[port.net]
    half = STUB // 2
    if port.facing == "up":
        if port.y - 40 >= high:
            raise RoutingError(f"{port.where}: port of {port.net} at y {port.y} lies above its track")
        return Rect(lane - half, port.y - 40, lane + half, high)
    if port.y + 40 <= low:
        raise RoutingError(f"{port.where}: port of {port.net} at y {port.y} lies below its track")
    return Rect(lane - half, low, lane + half, port.y + 40)


def lanes(port):
    """Lanes of a port from the middle of its range outwards, on the lane step."""
    if port.x1 == port.x2:
        return [port.x1]
    middle = (port.x1 + port.x2) // 2 // LANE_STEP * LANE_STEP
    out = []
    step = 0
    while True:
        added = False
        for lane in ((middle - step, middle + step) if step else (middle,)):
            if port.x1 <= lane <= port.x2:
                out.append(lane)
                added = True
        if not added and middle - step < port.x1 and middle + step > port.x2:
            return out
        step += LANE_STEP


def route(ports, channel, obstacles, attempts=200):
    """Give every port a lane clear of the obstacles and of the stubs of other nets.

    obstacles are (Rect, net) pairs of metal3 already drawn, net None for metal3
    that no stub may come near. Ports with a fixed lane go first, then the
    others in order; one that finds no lane moves to the front of the others
    and the routing starts again, up to attempts times.
    Returns the ports in the order routed and their stubs as (Rect, net, lane).
    """
    order = [p for p in ports if p.x1 == p.x2] + [p for p in ports if p.x1 != p.x2]
    solid = merged(obstacles)
    for _ in range(attempts):
        shapes = [(rect, net, None) for rect, net in solid]
        stubs = []
        failed = None
        for index, port in enumerate(order):
            for lane in lanes(port):
                rect = stub_rect(port, lane, channel)
                if clear(rect, port.net, shapes):
                    break
            else:
                failed = index
                break
            shapes.append((rect, port.net, lane))
            stubs.append((rect, port.net, lane))
        if failed is None:
            return order, stubs
        port = order[failed]
        first = sum(1 for p in order if p.x1 == p.x2)
        if port.x1 == port.x2 or failed == first:
            break
        order.insert(first, order.pop(failed))
    raise RoutingError(f"{port.where}: no clear lane for {port.net} between x {port.x1} and {port.x2}")


def draw(script, channel, ports, stubs, x_ends):
    """Paint stubs, tracks and the via2 where each stub meets its own track.

    x_ends holds extra x that a net's track must reach, such as a pin at the edge.
    """
    reach = {}
    for (rect, net, lane), port in zip(stubs, ports):
        script.paint("metal3", rect)
        reach.setdefault(net, []).append(lane)
        if port.landing:
            script.via("via2", lane, port.y)
    for net, xs in x_ends.items():
        reach.setdefault(net, []).extend(xs)
    for net in channel.nets:
        xs = reach.get(net, [])
        if len(xs) < 2:
            raise RoutingError(f"net {net} has a track but reaches it only {len(xs)} time(s)")
        low, high = channel.tracks[net]
        script.paint("metal2", Rect(min(xs) - STUB // 2, low, max(xs) + STUB // 2, high))
    for rect, net, lane in stubs:
        low, high = channel.tracks[net]
        script.via("via2", lane, (low + high) // 2)
