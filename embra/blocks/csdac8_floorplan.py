"""The floorplan of embra_csdac8: the logic row at the bottom, the switch-drive channel, the switch
row, the drain channel, the bias strip beside the drain lines, and the source array on top.

The array's drain pins sit bunched at its bottom right. The drain lines run straight down past the
bias strip on metal 2 and spread out to the heads' NS pins in a channel of metal 3 tracks above the
switch row. The logic row's outputs leave its top edge on metal 4 and meet the heads' switch pins,
which face down on metal 2, in a second channel. VSS and VDDA run in spines along the left edge, and
VSS of the array and of the logic row meet only on the VSS spine, near its pin at the bottom.
"""

from dataclasses import dataclass

from embra import tech
from embra.cells import channel
from embra.cells.routing import ORDER, via_stack
from embra.geometry import Box, Cell

PART_GAP = 2000
BUNDLE_GAP = 1500
SPINE_GAP = 1500
VSS_SPINE = 3000
VDDA_SPINE = 1500
STRAP = 2000
PIN = 500


class FloorplanError(ValueError):
    pass


@dataclass
class Placed:
    cell: Cell
    x: int
    y: int

    @property
    def box(self):
        return self.cell.bbox().moved(self.x, self.y)

    def ports(self, net):
        return [(label.layer, label.box.moved(self.x, self.y)) for label in self.cell.labels if label.text == net and label.port]

    def port(self, net, layer=None):
        found = [(found_layer, box) for found_layer, box in self.ports(net) if layer is None or found_layer == layer]
        if not found:
            raise FloorplanError(f"{self.cell.name} has no port {net}" + (f" on {layer}" if layer else ""))
        return found[0]


def centre_x(box):
    return (box.x0 + box.x1) // 2


def assemble(name, ports, array, bias, row, logic, drains, segments):
    """The block's top cell. drains are the array's drain nets that the heads take, in the row's order;
    segments count the switch pairs."""
    cell = Cell(name, ports=list(ports))
    switches = [f"SW{side}{segment}" for segment in range(segments) for side in "PN"]

    # logic row, then the switch-drive channel and the switch row above it
    row_box = row.bbox()
    logic_box = logic.bbox()
    logic_x = (row_box.x0 + row_box.x1) // 2 - (logic_box.x0 + logic_box.x1) // 2
    logic_x -= logic_x % 5
    low = Placed(logic, logic_x, -logic_box.y0)
    floor = low.box.y1
    row_placed = Placed(row, 0, 0)
    nets = [channel.Net(net, centre_x(low.port(net, tech.MET4)[1]), centre_x(row_placed.port(net, tech.MET2)[1])) for net in switches]
    ceiling = channel.draw(cell, nets, floor, tech.MET4, tech.MET2)
    upper = Placed(row, 0, ceiling - row_box.y0)

    # bias and array x: the array at x = 0, the bias's right edge clear of the drain lines
    array_box = array.bbox()
    bundle = [Placed(array, 0, 0).port(net, tech.MET2)[1] for net in drains + ["VBN", "NR"]]
    bundle_left = min(box.x0 for box in bundle)
    bias_box = bias.bbox()
    bias_x = bundle_left - BUNDLE_GAP - bias_box.x1
    bias_x -= bias_x % 5

    # drain channel over the switch row: NS pins and VBC below, drain lines and the bias's VBC above
    floor = upper.box.y1
    vbc_spine = Placed(bias, bias_x, 0).port("VBC", tech.MET3)[1]
    nets = [channel.Net(net, centre_x(upper.port(net, tech.MET2)[1]), centre_x(Placed(array, 0, 0).port(net, tech.MET2)[1]))
            for net in drains]
    nets.append(channel.Net("VBC", centre_x(upper.port("VBC", tech.MET2)[1]), centre_x(vbc_spine)))
    ceiling = channel.draw(cell, nets, floor, tech.MET2, tech.MET2)

    top_bias = Placed(bias, bias_x, ceiling + PART_GAP - bias_box.y0)
    top_array = Placed(array, 0, top_bias.box.y1 + PART_GAP - array_box.y0)

    # drain lines from the array's pins down to the channel
    for net in drains:
        pin = top_array.port(net, tech.MET2)[1]
        cell.add(tech.MET2, Box(centre_x(pin) - channel.WIDTHS[tech.MET2] // 2, ceiling, centre_x(pin) + channel.WIDTHS[tech.MET2] // 2, pin.y1))

    # VBC from the bottom of the bias's spine down to the channel
    spine = top_bias.port("VBC", tech.MET3)[1]
    x = centre_x(spine)
    via_stack(cell, x, spine.y0 + channel.TRACK_WIDTH // 2, tech.MET2, tech.MET3)
    cell.add(tech.MET2, Box(x - channel.WIDTHS[tech.MET2] // 2, ceiling, x + channel.WIDTHS[tech.MET2] // 2, spine.y0 + channel.TRACK_WIDTH))

    # VBN and NR across to the bias's spines on metal 4; VBN goes on to the IREF pin at the right edge
    right = max(array_box.x1, row_box.x1) + PIN
    for net, pin_name in (("VBN", "IREF"), ("NR", None)):
        pin = top_array.port(net, tech.MET2)[1]
        spine = top_bias.port(net, tech.MET3)[1]
        x, spine_x = centre_x(pin), centre_x(spine)
        y = (spine.y0 + spine.y1) // 2 + (channel.TRACK_PITCH if net == "NR" else -channel.TRACK_PITCH)
        y -= y % 5
        cell.add(tech.MET2, Box(x - channel.WIDTHS[tech.MET2] // 2, y - channel.TRACK_WIDTH // 2, x + channel.WIDTHS[tech.MET2] // 2, pin.y1))
        via_stack(cell, x, y, tech.MET2, tech.MET4)
        via_stack(cell, spine_x, y, tech.MET3, tech.MET4)
        end = right if pin_name else x
        half = channel.WIDTHS[tech.MET4] // 2
        cell.add(tech.MET4, Box(spine_x - half, y - half, end + half, y + half))
        if pin_name:
            cell.label(pin_name, tech.MET4, Box(end - PIN, y - half, end + half, y + half), port=True)

    # top-level metal over every pin that a channel or a drain line meets, for the own extraction
    for net in switches:
        cover(cell, low, net, tech.MET4)
        cover(cell, upper, net, tech.MET2)
    for net in drains + ["VBC"]:
        cover(cell, upper, net, tech.MET2)
    for net in drains + ["VBN", "NR"]:
        cover(cell, top_array, net, tech.MET2)

    for placed, instance in ((low, "logic"), (upper, "switch_row"), (top_bias, "bias"), (top_array, "array")):
        cell.place(placed.cell, instance, placed.x, placed.y)

    supplies(cell, top_array, top_bias, upper, low)
    outputs(cell, upper)
    logic_pins(cell, low)
    return cell


def cover(cell, placed, net, layer):
    cell.add(layer, placed.port(net, layer)[1])


def supplies(cell, array, bias, row, logic):
    """VSS spine on metal 4 and VDDA spine on metal 2 down the left edge, with a strap from each part."""
    left = min(part.box.x0 for part in (array, bias, row, logic))
    vdda_x1 = left - SPINE_GAP
    vdda = Box(vdda_x1 - VDDA_SPINE, 0, vdda_x1, bias.box.y1)
    # The VSS spine ends at the logic row's strap, and the VSS pin is that junction, so the
    # logic row's current shares no metal with the array's on its way to the pin.
    logic_layer, logic_pin = logic.port("VSS")
    logic_y = (logic_pin.y0 + logic_pin.y1) // 2
    logic_y -= logic_y % 5
    vss_x1 = vdda.x0 - SPINE_GAP
    vss = Box(vss_x1 - VSS_SPINE, logic_y - STRAP // 4, vss_x1, array.box.y0 + STRAP)
    cell.add(tech.MET2, vdda)
    cell.add(tech.MET4, vss)
    cell.label("VSS", tech.MET4, Box(vss.x0, vss.y0, vss.x1, vss.y0 + STRAP // 2), port=True)
    cell.label("VDDA", tech.MET2, Box(vdda.x0, 0, vdda.x1, PIN), port=True)

    def strap(layer, spine, x, y, width=STRAP):
        cell.add(layer, Box(spine.x0, y - width // 2, x, y + width // 2))

    # array: its VSS pin on the bottom edge
    layer, pin = array.port("VSS")
    x, y = centre_x(pin), (pin.y0 + pin.y1) // 2
    via_stack(cell, x, y, layer, tech.MET4)
    strap(tech.MET4, vss, x, y)

    # bias: both supplies at its left edge
    for net, spine, spine_layer in (("VSS", vss, tech.MET4), ("VDD", vdda, tech.MET2)):
        layer, pin = bias.port(net)
        x, y = pin.x0 + 200, (pin.y0 + pin.y1) // 2
        if layer != spine_layer:
            via_stack(cell, x, y, *sorted((layer, spine_layer), key=ORDER.index))
        strap(spine_layer, spine, x, y, min(STRAP, pin.y1 - pin.y0))

    # switch row: its rings' labelled patches under its middle, on metal 4 straps over the row's foot
    for net, spine, spine_layer in (("VDD", vdda, tech.MET2), ("VSS", vss, tech.MET4)):
        layer, pin = row.port(net)
        x, y = centre_x(pin), (pin.y0 + pin.y1) // 2
        via_stack(cell, x, y, layer, tech.MET4)
        if spine_layer != tech.MET4:
            via_stack(cell, (spine.x0 + spine.x1) // 2, y, spine_layer, tech.MET4)
        half = channel.WIDTHS[tech.MET4] // 2
        cell.add(tech.MET4, Box(spine.x0, y - half, x + half, y + half))

    # logic row: VSS to the foot of the VSS spine, the one place it meets the array's VSS
    x = centre_x(logic_pin)
    via_stack(cell, x, logic_y, logic_layer, tech.MET4)
    strap(tech.MET4, vss, x, logic_y, STRAP // 2)


def outputs(cell, row):
    """IOUTP and IOUTN on the switch row's metal 3 buses, run out to the block's left edge."""
    for net in ("IOUTP", "IOUTN"):
        layer, pin = row.port(net, tech.MET3)
        edge = cell.bbox().x0
        bus = Box(edge, pin.y0, pin.x1, pin.y1)
        cell.add(tech.MET3, bus)
        cell.label(net, tech.MET3, Box(edge, pin.y0, edge + PIN, pin.y1), port=True)


def logic_pins(cell, logic):
    """The code, clock and VDDD pins, labelled on the logic row's own pins."""
    for net, text in [(f"D{bit}", f"D[{bit}]") for bit in range(8)] + [("CLK", "CLK"), ("VDD", "VDDD")]:
        layer, pin = logic.port(net)
        cell.label(text, layer, pin, port=True)
