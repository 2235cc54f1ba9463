import klayout.db as db
import pytest

from eisbufferlib import tech
from eisbufferlib.connectivity import extractor
from eisbufferlib.devices import mos
from eisbufferlib.layout import new_layout


def _metal_net(layout, cell, box):
    l2n, layers = extractor(layout, cell, [("poly", tech.POLY), ("licon", tech.LICON1), ("li", tech.LI1),
                                           ("mcon", tech.MCON), ("met1", tech.MET1)])
    l2n.extract_netlist()
    middle = db.DPoint((box[0] + box[2]) / 2000, (box[1] + box[3]) / 2000)
    return l2n.probe_net(layers["met1"], middle).cluster_id


def test_each_net_gets_one_track_per_side():
    plan = mos.plan_row("nfet_01v8", 1, 0.5, ["a", "b", "a"], ["s", "d", "d", "s"])
    _, ports, _ = mos.draw_row(new_layout(), "row", plan)
    assert [port.name for port in ports.items] == ["s", "d", "a", "b"]
    gate_tracks = [port.box for port in ports.items if port.name in "ab"]
    assert all(box[3] < 0 for box in gate_tracks)
    assert all(port.box[1] > 1000 for port in ports.items if port.name in "sd")


def test_tracks_of_different_nets_are_apart():
    plan = mos.plan_row("nfet_01v8", 1, 0.5, ["a", "b", "a"], ["s", "d", "d", "s"])
    layout = new_layout()
    cell, ports, _ = mos.draw_row(layout, "row", plan)
    nets = {port.name: _metal_net(layout, cell, port.box) for port in ports.items}
    assert len(set(nets.values())) == 4


@pytest.mark.xfail(strict=True, reason="listed miss: diode-connected rows leave two tracks of one net apart")
def test_diode_connected_row_joins_its_tracks():
    plan = mos.plan_row("nfet_01v8", 1, 0.5, ["d", "d"], ["s", "d", "s"])
    layout = new_layout()
    cell, ports, _ = mos.draw_row(layout, "row", plan)
    tracks = ports.named("d")
    assert len(tracks) == 2
    assert _metal_net(layout, cell, tracks[0].box) == _metal_net(layout, cell, tracks[1].box)
