from dataclasses import replace

import pytest

from embra import params, tech
from embra.blocks import csdac8, csdac8_floorplan
from embra.cells import channel
from support import PARAMETER_SETS

SETS = ["csdac8", "array_least", "array_fingers"]


@pytest.fixture(scope="module", params=SETS)
def block(request):
    subckts, _, drawn, _ = csdac8.build(params.load(str(PARAMETER_SETS[request.param])))
    return subckts, drawn


def top_cell(block):
    return block[1][-1]


def parts(cell):
    return {instance.name: instance.bbox() for instance in cell.instances}


def test_every_port_of_the_specification_is_labelled_once_on_metal_in_the_top_cell(block):
    cell = top_cell(block)
    labels = [label.text for label in cell.labels if label.port]
    assert sorted(labels) == sorted(csdac8.PORTS)
    assert all(label.layer in tech.PORT_LAYERS for label in cell.labels)


def test_the_parts_stack_from_the_logic_row_up_to_the_array_without_overlap(block):
    boxes = parts(top_cell(block))
    order = ["logic", "switch_row", "bias", "array"]
    assert sorted(boxes, key=lambda name: boxes[name].y0) == order
    for lower, upper in zip(order, order[1:]):
        assert boxes[lower].y1 < boxes[upper].y0


def test_the_bias_strip_keeps_clear_of_the_drain_lines(block):
    cell = top_cell(block)
    array = next(instance for instance in cell.instances if instance.name == "array")
    pins = [label.box.moved(array.x, array.y) for label in array.cell.labels if label.port and label.text != "VSS"]
    assert parts(cell)["bias"].x1 + csdac8_floorplan.BUNDLE_GAP <= min(pin.x0 for pin in pins)


def test_the_block_places_the_switch_row_and_no_head_of_its_own(block):
    top = block[0][-1]
    assert [cell for _, cell, _ in top.instances] == ["csdac8_array", "csdac8_bias", "logic_row", "csdac8_switch_row"]
    row = next(nets for name, _, nets in top.instances if name == "switch_row")
    assert "VDDA" in row and "VDD" not in row


def test_the_vss_pin_is_the_foot_of_the_vss_spine_where_the_logic_row_joins_it(block):
    cell = top_cell(block)
    pin = next(label.box for label in cell.labels if label.text == "VSS")
    spine = [box for layer, box in cell.shapes if layer == tech.MET4 and box.x0 == pin.x0 and box.width == csdac8_floorplan.VSS_SPINE and box.height > pin.height]
    assert len(spine) == 1 and spine[0].y0 == pin.y0
    logic = parts(cell)["logic"]
    assert logic.y0 <= pin.y0 <= logic.y1


def test_a_part_without_a_port_fails_with_its_name():
    dac = params.load(str(PARAMETER_SETS["csdac8"]))
    _, _, drawn, _ = csdac8.build(dac)
    cells = {cell.name: cell for cell in drawn}
    array = cells["csdac8_array"]
    stripped = replace(array, labels=[label for label in array.labels if label.text != "NR"])
    with pytest.raises(csdac8_floorplan.FloorplanError, match="csdac8_array has no port NR on m2"):
        csdac8_floorplan.assemble("top", csdac8.PORTS, stripped, cells["csdac8_bias"], cells["csdac8_switch_row"],
                                  next(instance.cell for instance in drawn[-1].instances if instance.name == "logic"),
                                  [label.text for label in array.labels if label.text.startswith(("NT", "NB"))], 19)


def test_every_drain_and_drive_net_of_the_dac_set_gets_a_track():
    dac = params.load(str(PARAMETER_SETS["csdac8"]))
    _, _, drawn, _ = csdac8.build(dac)
    cell = drawn[-1]
    assert (cell.bbox().width, cell.bbox().height) == (143865, 356360)
    tracks = [box for layer, box in cell.shapes if layer == tech.MET3 and box.height == channel.TRACK_WIDTH
              and box.width > channel.TRACK_WIDTH]
    assert len(tracks) >= 19 + 1 + 38
    row = parts(cell)["switch_row"]
    below = [box for box in tracks if box.y1 < row.y0]
    above = [box for box in tracks if box.y0 > row.y1]
    assert len(below) == 38 and len(above) == 20
