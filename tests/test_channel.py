import pytest

from embra import tech
from embra.cells import channel
from embra.geometry import Cell

M2, M4 = tech.MET2, tech.MET4


def test_nets_whose_spans_do_not_meet_share_a_track():
    nets = [channel.Net("A", 0, 2000), channel.Net("B", 3000, 5000), channel.Net("C", 1000, 4000)]
    assert channel.order(nets, M4, M2) == {"A": 0, "B": 0, "C": 1}


def test_spans_just_closer_than_the_metal_3_space_take_two_tracks():
    width = channel.TRACK_WIDTH
    apart = [channel.Net("A", 0, 1000), channel.Net("B", 1000 + width + tech.MET3_SPACE, 3000)]
    close = [channel.Net("A", 0, 1000), channel.Net("B", 1000 + width + tech.MET3_SPACE - 5, 3000)]
    assert set(channel.order(apart, M4, M2).values()) == {0}
    assert set(channel.order(close, M4, M2).values()) == {0, 1}


@pytest.mark.parametrize("names", [("A", "B"), ("B", "A")])
def test_a_rising_vertical_turns_below_a_falling_one_of_the_same_metal(names):
    rising, falling = names
    nets = [channel.Net(rising, 0, 5000), channel.Net(falling, 9000, 200)]
    tracks = channel.order(nets, M2, M2)
    assert tracks[rising] < tracks[falling]


def test_verticals_on_two_metals_need_no_order():
    nets = [channel.Net("A", 0, 5000), channel.Net("B", 9000, 200)]
    assert channel.order(nets, M4, M2) == {"A": 0, "B": 1}


def test_verticals_that_must_cross_in_a_cycle_fail():
    nets = [channel.Net("A", 0, 1000), channel.Net("B", 1000, 0)]
    with pytest.raises(channel.ChannelError, match="cycle"):
        channel.order(nets, M2, M2)


def test_pins_of_one_side_just_too_close_fail():
    least = channel.reach(M2)
    channel.order([channel.Net("A", 0, 0), channel.Net("B", least, 5000)], M2, M4)
    with pytest.raises(channel.ChannelError, match="low pins of A and B"):
        channel.order([channel.Net("A", 0, 0), channel.Net("B", least - 5, 5000)], M2, M4)


def test_a_net_named_twice_fails():
    with pytest.raises(channel.ChannelError, match="twice"):
        channel.order([channel.Net("A", 0, 0), channel.Net("A", 3000, 3000)], M4, M2)


def test_the_drawn_channel_is_as_high_as_its_tracks():
    cell = Cell("channel")
    nets = [channel.Net("A", 0, 4000), channel.Net("B", 2000, 6000)]
    ceiling = channel.draw(cell, nets, 1000, M4, M2)
    assert ceiling == 1000 + channel.height(2)
    tracks = [box for layer, box in cell.shapes if layer == tech.MET3 and box.width > channel.TRACK_WIDTH + 100]
    assert sorted((box.x0, box.x1) for box in tracks) == [(-190, 4190), (1810, 6190)]
    assert {layer for layer, _ in cell.shapes} >= {M2, M4, tech.VIA2, tech.VIA3}
