"""A routing channel: horizontal metal 3 tracks that join pins below the channel to pins above it.

Each net has one pin on the channel's floor and one on its ceiling, each reached by a vertical
wire on metal 2 or metal 4. Where the two sides use different metals, the verticals never meet
and any order of tracks will do. Where they share a metal, a vertical rising from the floor must
turn onto its track below every track of another net whose vertical falls from the ceiling
nearby, and the order of tracks follows from that.
"""

from dataclasses import dataclass

from embra import tech
from embra.cells.routing import via_stack
from embra.geometry import Box, centred

TRACK_WIDTH = tech.VIA3_WIDTH + 2 * tech.MET3_OVER_VIA3_END
TRACK_PITCH = 700
EDGE_GAP = 500
WIDTHS = {tech.MET2: 320, tech.MET4: tech.VIA3_WIDTH + 2 * tech.MET4_OVER_VIA3}
SPACES = {tech.MET2: tech.MET2_SPACE, tech.MET4: tech.MET4_SPACE}


class ChannelError(ValueError):
    pass


@dataclass(frozen=True)
class Net:
    name: str
    low: int
    high: int


def reach(layer):
    """Least distance between the centres of two verticals on layer that may run side by side."""
    return WIDTHS[layer] + SPACES[layer]


def order(nets, low_layer, high_layer):
    """Track of each net, 0 at the floor: left-edge packing under the verticals' constraints."""
    names = [net.name for net in nets]
    if len(set(names)) != len(names):
        raise ChannelError(f"a net stands twice in the channel: {sorted(name for name in names if names.count(name) > 1)}")

    for side, layer in (("low", low_layer), ("high", high_layer)):
        places = sorted((getattr(net, side), net.name) for net in nets)
        for (x, name), (next_x, next_name) in zip(places, places[1:]):
            if next_x - x < reach(layer):
                raise ChannelError(f"the {side} pins of {name} and {next_name} stand {(next_x - x) / 1000} um apart, "
                                   f"under the {reach(layer) / 1000} um that two verticals on {layer} need")

    # a rising vertical near a falling one of another net must turn first
    below = {net.name: set() for net in nets}
    if low_layer == high_layer:
        for rising in nets:
            for falling in nets:
                if rising is not falling and abs(rising.low - falling.high) < reach(low_layer):
                    below[falling.name].add(rising.name)

    spans = {net.name: (min(net.low, net.high) - TRACK_WIDTH // 2, max(net.low, net.high) + TRACK_WIDTH // 2) for net in nets}
    tracks, ends, placed = {}, [], set()
    while len(placed) < len(nets):
        ready = [net for net in nets if net.name not in placed and below[net.name] <= placed]
        if not ready:
            raise ChannelError("the channel's verticals cross in a cycle: " + " ".join(sorted(set(names) - placed)))
        ready.sort(key=lambda net: (spans[net.name][0], net.name))

        # one new track a round, filled left to right with the nets that are free to take it
        ends.append(None)
        track = len(ends) - 1
        for net in ready:
            left, right = spans[net.name]
            if ends[track] is None or left - ends[track] >= tech.MET3_SPACE:
                tracks[net.name] = track
                ends[track] = right
        placed |= {name for name, taken in tracks.items() if taken == track}
    return tracks


def height(count):
    return 2 * EDGE_GAP + max(count - 1, 0) * TRACK_PITCH + TRACK_WIDTH


def draw(cell, nets, floor, low_layer, high_layer):
    """Tracks, verticals and vias of the nets from floor up; returns the channel's ceiling."""
    tracks = order(nets, low_layer, high_layer)
    count = max(tracks.values(), default=-1) + 1
    ceiling = floor + height(count)
    for net in nets:
        y = floor + EDGE_GAP + TRACK_WIDTH // 2 + tracks[net.name] * TRACK_PITCH
        half = TRACK_WIDTH // 2
        cell.add(tech.MET3, Box(min(net.low, net.high) - half, y - half, max(net.low, net.high) + half, y + half))
        for x, layer, y0, y1 in ((net.low, low_layer, floor, y + half), (net.high, high_layer, y - half, ceiling)):
            width = WIDTHS[layer]
            cell.add(layer, Box(x - width // 2, y0, x + width // 2, y1))
            # The metal 2 vertical is wide enough to be the via2's own pad, so verticals may stand closer.
            if layer == tech.MET2:
                cell.add(tech.VIA2, centred(x, y, tech.VIA2_WIDTH, tech.VIA2_WIDTH))
            else:
                via_stack(cell, x, y, tech.MET3, tech.MET4)
    return ceiling
