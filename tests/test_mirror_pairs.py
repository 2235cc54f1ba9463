import itertools
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from eisbufferlib import DesignRuleError, cells, tech
from eisbufferlib.connectivity import extractor
from eisbufferlib.devices.mos import row_geometry
from eisbufferlib.layout import new_layout
from eisbufferlib.primitives.current_mirror import interdigitate, plan_mirror
from eisbufferlib.primitives.device_array import array_subckt, draw_array, ring_plan
from eisbufferlib.primitives.pairs import plan_differential_pair, plan_matched_pair

CASES = Path(__file__).parent / "cases"


def mirror(kind, w, l, **extra):
    return plan_mirror("dut", kind, w, l, (1, 2), **extra)


def differential(kind, w, l, **extra):
    return plan_differential_pair("dut", kind, w, l, **extra)


def matched(kind, w, l, **extra):
    return plan_matched_pair("dut", kind, w, l, **extra)


PLANNERS = {"mirror": mirror, "differential": differential, "matched": matched}


def devices(text):
    """(drain, gate, source, body) of each device line."""
    return [tuple(line.split()[1:5]) for line in text.splitlines() if line.startswith("XM")]


def channel_count(text, net):
    return sum(net in (drain, source) for drain, _, source, _ in devices(text))


def gate_count(text, net):
    return sum(gate == net for _, gate, _, _ in devices(text))


def centroids(plan):
    """Mean x of the drain contacts of each drain net, from the drawn row's geometry."""
    geometry = row_geometry(plan.row)
    found = {}
    for x, net in zip(geometry.contact_x, plan.row.diffusions):
        found.setdefault(net, []).append(x)
    return {net: Fraction(sum(xs), len(xs)) for net, xs in found.items() if net in plan.order}


# Ports and devices

@pytest.mark.parametrize("name, ports", [
    ("eis_nmirror_1_2_10", "ref out1 out2 s vss"),
    ("eis_pmirror_1_1", "ref out1 s vss"),
    ("eis_nfet_diffpair", "ga gb da db tail vss"),
    ("eis_pfet_matched_pair", "ga gb da db s vss"),
])
def test_ports(name, ports):
    _, _, drawn, text = cells.generate(name)
    assert text.splitlines()[0] == f".subckt {name} {ports}"
    assert set(drawn.names()) == set(ports.split())
    assert " m=" not in text


@pytest.mark.parametrize("name, channels, gates, body", [
    ("eis_nmirror_1_2_10", {"ref": 2, "out1": 4, "out2": 20, "s": 28}, {"ref": 26, "vss": 2}, "vss"),
    ("eis_pmirror_1_1", {"ref": 4, "out1": 4, "s": 10}, {"ref": 8, "s": 2}, "s"),
    ("eis_nfet_diffpair", {"da": 4, "db": 4, "tail": 10}, {"ga": 4, "gb": 4, "vss": 2}, "vss"),
    ("eis_pfet_matched_pair", {"da": 4, "db": 4, "s": 10}, {"ga": 4, "gb": 4, "s": 2}, "s"),
])
def test_device_counts_per_port(name, channels, gates, body):
    _, _, _, text = cells.generate(name)
    for net, count in channels.items():
        assert channel_count(text, net) == count, net
    for net, count in gates.items():
        assert gate_count(text, net) == count, net
    assert all(device[3] == body for device in devices(text))


def test_pmirror_subckt_matches_hand_written_case():
    _, _, _, text = cells.generate("eis_pmirror_1_1")
    assert text == (CASES / "eis_pmirror_1_1.spice").read_text()


def test_cell_sizes():
    mirror = cells.plan("eis_nmirror_1_2_10")
    assert (mirror.row.w, mirror.row.l) == (2, 6)
    assert sum(gate == "ref" for gate in mirror.row.gates) * mirror.row.w == 13 * 4
    pmirror = cells.plan("eis_pmirror_1_1")
    assert (pmirror.row.w, pmirror.row.l) == (2, 8)
    for name, length in (("eis_nfet_diffpair", 1), ("eis_pfet_matched_pair", 2)):
        plan = cells.plan(name)
        assert sum(gate == "ga" for gate in plan.row.gates) * plan.row.w == 16
        assert plan.row.l == length


@pytest.mark.parametrize("name", ["eis_nmirror_1_2_10", "eis_pmirror_1_1", "eis_nfet_diffpair", "eis_pfet_matched_pair"])
def test_dummies_at_both_ends(name):
    row = cells.plan(name).row
    assert row.gates[0] is None and row.gates[-1] is None
    assert all(gate is not None for gate in row.gates[1:-1])


def test_ring_plans():
    assert [(ring.kind, ring.net) for ring in cells.rings("eis_nmirror_1_2_10")] == [("p", "vss")]
    assert [(ring.kind, ring.net) for ring in cells.rings("eis_pmirror_1_1")] == [("n", "s"), ("p", "vss")]
    assert [(ring.kind, ring.net) for ring in cells.rings("eis_nfet_diffpair")] == [("p", "vss")]
    assert [(ring.kind, ring.net) for ring in cells.rings("eis_pfet_matched_pair")] == [("n", "s"), ("p", "vss")]
    tail = plan_differential_pair("dut", "pfet_01v8", 1, 0.5)
    assert [(ring.kind, ring.net) for ring in ring_plan(tail)] == [("n", "tail"), ("p", "vss")]


@pytest.mark.parametrize("name", ["eis_nmirror_1_2_10", "eis_pmirror_1_1"])
def test_diode_joins_the_two_ref_tracks(name):
    layout, cell, ports, _ = cells.generate(name)
    l2n, layers = extractor(layout, cell, [("poly", tech.POLY), ("licon", tech.LICON1), ("li", tech.LI1),
                                           ("mcon", tech.MCON), ("met1", tech.MET1), ("via", tech.VIA),
                                           ("met2", tech.MET2)])
    l2n.extract_netlist()

    def net(box):
        return l2n.probe_net(layers["met1"], db.DPoint((box[0] + box[2]) / 2000, (box[1] + box[3]) / 2000)).cluster_id

    tracks = ports.named("ref")
    assert len(tracks) == 2
    assert net(tracks[0].box) == net(tracks[1].box)
    assert net(ports.first("s").box) != net(tracks[0].box)


# Unit order

def test_mirror_1_2_10_centroids_meet():
    plan = cells.plan("eis_nmirror_1_2_10")
    assert len(plan.order) == 13
    assert [plan.order.count(net) for net in ("ref", "out1", "out2")] == [1, 2, 10]
    assert plan.order[6] == "ref"
    found = centroids(plan)
    assert found["out1"] == found["ref"] and found["out2"] == found["ref"]


def test_mirror_1_1_is_r_o_o_r():
    plan = cells.plan("eis_pmirror_1_1")
    assert plan.order == ("ref", "out1", "out1", "ref")
    found = centroids(plan)
    assert found["out1"] == found["ref"]


def test_pair_orders():
    assert cells.plan("eis_nfet_diffpair").order == ("da", "db", "db", "da")
    assert plan_differential_pair("dut", "nfet_01v8", 1, 0.5, units=4).order == ("da", "db", "db", "da") * 2
    assert cells.plan("eis_pfet_matched_pair").order == ("da", "db", "da", "db")
    found = centroids(plan_differential_pair("dut", "nfet_01v8", 1, 0.5, units=4))
    assert found["da"] == found["db"]


# every order of counts with at most one odd one, the odd one first or not
@pytest.mark.parametrize("counts", sorted(set(itertools.permutations((1, 2, 10))) | set(itertools.permutations((3, 4, 6)))
                                          | {(2, 2), (4, 2), (2, 4), (2, 2, 2, 2), (5, 8)}))
def test_interdigitate_meets_centroids(counts):
    order = interdigitate(list(counts))
    assert sorted(order) == sorted(index for index, count in enumerate(counts) for _ in range(count))
    middle = Fraction(len(order) - 1, 2)
    for index in range(len(counts)):
        slots = [slot for slot, chosen in enumerate(order) if chosen == index]
        assert Fraction(sum(slots), len(slots)) == middle, (counts, order)


def test_interdigitate_two_odd_counts_stays_within_one_unit():
    order = interdigitate([1, 1])
    assert order == [0, 1]
    order = interdigitate([3, 1, 1])
    assert order[2] == 0
    assert sorted(order) == [0, 0, 0, 1, 2]


# Parameters

@pytest.mark.parametrize("ratios", [(1, 0), (0, 1), (1, -2), (1, 1.5), (1, 2.0), (1, True), (1, "2"), (1,), (),
                                    None, "12", 3])
def test_bad_ratios(ratios):
    with pytest.raises(DesignRuleError) as error:
        plan_mirror("dut", "nfet_01v8", 1, 0.5, ratios)
    assert error.value.rule == "ratios"


def test_ratio_messages():
    with pytest.raises(DesignRuleError, match="at least 1 .got 0"):
        plan_mirror("dut", "nfet_01v8", 1, 0.5, (1, 0))
    with pytest.raises(DesignRuleError, match="whole number .got 1.5"):
        plan_mirror("dut", "nfet_01v8", 1, 0.5, (1, 1.5))
    with pytest.raises(DesignRuleError, match="a reference and at least one output"):
        plan_mirror("dut", "nfet_01v8", 1, 0.5, (4,))


def test_smallest_ratios_plan():
    plan = plan_mirror("dut", "nfet_01v8", 1, 0.5, (1, 1))
    assert plan.order == ("ref", "out1")


@pytest.mark.parametrize("kind", sorted(PLANNERS))
@pytest.mark.parametrize("fingers", [3, 1, 0, -2, 2.0, "2", None])
def test_bad_finger_counts(kind, fingers):
    with pytest.raises(DesignRuleError) as error:
        PLANNERS[kind]("nfet_01v8", 1, 0.5, fingers=fingers)
    assert error.value.rule == "fingers"


@pytest.mark.parametrize("kind", sorted(PLANNERS))
@pytest.mark.parametrize("dummies", [0, -1, 1.0, None])
def test_bad_dummy_counts(kind, dummies):
    with pytest.raises(DesignRuleError) as error:
        PLANNERS[kind]("nfet_01v8", 1, 0.5, dummies=dummies)
    assert error.value.rule == "dummies"


@pytest.mark.parametrize("kind", sorted(PLANNERS))
@pytest.mark.parametrize("units", [0, -2, 2.0, True, None])
def test_bad_unit_counts(kind, units):
    with pytest.raises(DesignRuleError) as error:
        PLANNERS[kind]("nfet_01v8", 1, 0.5, units=units)
    assert error.value.rule == "units"


@pytest.mark.parametrize("units", [1, 3, 5])
def test_differential_pair_needs_even_units(units):
    with pytest.raises(DesignRuleError, match="even unit count") as error:
        plan_differential_pair("dut", "nfet_01v8", 1, 0.5, units=units)
    assert error.value.rule == "units"
    assert error.value.value == units


def test_matched_pair_takes_one_unit():
    assert plan_matched_pair("dut", "pfet_01v8", 1, 0.5, units=1).order == ("da", "db")


@pytest.mark.parametrize("kind", sorted(PLANNERS))
def test_unknown_device_and_kit(kind):
    with pytest.raises(DesignRuleError) as error:
        PLANNERS[kind]("nodevice", 1, 0.5)
    assert error.value.rule == "device"
    assert "nfet_01v8" in str(error.value)
    with pytest.raises(DesignRuleError) as error:
        PLANNERS[kind]("nfet_01v8", 1, 0.5, kit="nokit")
    assert error.value.rule == "kit"
    assert error.value.value == "nokit"


@pytest.mark.parametrize("kind", sorted(PLANNERS))
@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_just_past_minimum_draws(kind, device):
    for w, l in ((0.42, 0.15), (0.425, 0.15), (0.42, 0.155)):
        plan = PLANNERS[kind](device, w, l)
        layout = new_layout()
        cell, ports = draw_array(layout, plan)
        assert set(ports.names()) == set(plan.ports())
        assert cell.bbox().width() > 0
    with pytest.raises(DesignRuleError) as error:
        PLANNERS[kind](device, 0.415, 0.15)
    assert error.value.rule == "difftap.2"
    with pytest.raises(DesignRuleError) as error:
        PLANNERS[kind](device, 0.42, 0.145)
    assert error.value.rule == "poly.1a"


@pytest.mark.parametrize("name, parameters", [
    ("eis_nmirror_1_2_10", dict(ratios=(1, 0))),
    ("eis_nmirror_1_2_10", dict(fingers=3)),
    ("eis_nfet_diffpair", dict(units=3)),
    ("eis_pfet_matched_pair", dict(kind="nodevice")),
])
def test_bad_parameters_write_no_file(tmp_path, monkeypatch, name, parameters):
    kind, given = cells.FIXED[name]
    monkeypatch.setitem(cells.FIXED, name, (kind, dict(given, **parameters)))
    with pytest.raises(DesignRuleError):
        cells.build(name, tmp_path / "x.gds", tmp_path / "x.spice")
    assert list(tmp_path.iterdir()) == []


# Bytes

@pytest.mark.parametrize("name", ["eis_nmirror_1_2_10", "eis_pfet_matched_pair"])
def test_fresh_process_gives_same_gds(tmp_path, name):
    cells.build(name, tmp_path / "here.gds", tmp_path / "here.spice")
    subprocess.run([sys.executable, "-m", "eisbufferlib", "--gds", str(tmp_path / "gds"),
                    "--spice", str(tmp_path / "spice"), name], check=True, capture_output=True)
    assert (tmp_path / "here.gds").read_bytes() == (tmp_path / "gds" / f"{name}.gds").read_bytes()
    assert (tmp_path / "here.spice").read_bytes() == (tmp_path / "spice" / f"{name}.spice").read_bytes()


def test_subckt_comes_from_the_plan():
    plan = cells.plan("eis_nfet_diffpair")
    _, _, _, text = cells.generate("eis_nfet_diffpair")
    assert array_subckt(plan).text() == text
    assert tech.DEVICES["nfet_01v8"]["model"] in text
