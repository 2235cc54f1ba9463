import math
import re

import klayout.db as db
import pytest

import decks
from conftest import labels, shapes
from eisbufferlib import DesignRuleError, tech
from eisbufferlib.checks.rings import check_file
from eisbufferlib.connectivity import tap_nets
from eisbufferlib.layout import new_layout, write_gds
from eisbufferlib.primitives.pnp import PNP_RINGS, pnp_05v5, pnp_subckt

MODEL = "sky130_fd_pr__pnp_05v5_W0p68L0p68"


def build(folder, name="eis_pnp", **parameters):
    layout = new_layout()
    cell, ports = pnp_05v5(layout, name, **parameters)
    write_gds(layout, cell, folder / f"{name}.gds")
    (folder / f"{name}.spice").write_text(pnp_subckt(name, **parameters).text())
    return layout, cell, ports


def kit_subckt(model):
    path = decks.library().parent / "continuous" / "models_bjt.spice"
    found = re.search(rf"^\.subckt\s+{model}\s.*?^\.ends {model}", path.read_text(), re.MULTILINE | re.DOTALL)
    assert found, f"{path} has no subcircuit {model}"
    return found.group(0)


def test_ports_on_met1(tmp_path):
    layout, cell, ports = build(tmp_path)
    assert ports.names() == ["e", "b", "c"]
    assert sorted(labels(cell)) == ["b", "c", "e"]
    assert all(port.layer == tech.MET1 for port in ports.items)
    taps = tap_nets(layout, cell)
    assert sorted(taps) == ["b", "c"]
    assert [kind for kind, _ in taps["b"]] == ["n"]
    assert [kind for kind, _ in taps["c"]] == ["p"]


def test_emitter_is_the_only_diffusion():
    layout = new_layout()
    cell, _ = pnp_05v5(layout, "eis_pnp")
    assert [polygon.bbox() for polygon in shapes(cell, tech.DIFF)] == [db.Box(0, 0, 680, 680)]
    well = db.Region(shapes(cell, tech.NWELL))
    marker = db.Region(shapes(cell, tech.PNPID))
    assert (well - marker).is_empty()


def test_subckt():
    assert pnp_subckt("eis_pnp").text() == f".subckt eis_pnp c b e\nXQ0 c b e {MODEL}\n.ends eis_pnp\n"


@pytest.mark.parametrize("emitter, model", [(0.68, MODEL), (3.4, "sky130_fd_pr__pnp_05v5_W3p40L3p40")])
def test_subckt_follows_the_kit_terminal_order(emitter, model):
    kit_ports = kit_subckt(model).split("\n")[0].split()[2:5]
    ours = pnp_subckt("eis_pnp", emitter).text().splitlines()[1].split()
    assert ours[1:4] == kit_ports == ["c", "b", "e"]
    assert ours[4] == model


@pytest.mark.parametrize("emitter", [0.675, 0.685, 1.0, 3.395, 3.405])
def test_emitter_the_kit_does_not_model(tmp_path, emitter):
    with pytest.raises(DesignRuleError, match="0.68 x 0.68 and 3.40 x 3.40 um only") as error:
        build(tmp_path, emitter=emitter)
    assert error.value.rule == "pnp.emitter"
    assert error.value.value == emitter
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("emitter, rule", [(0.681, "grid"), ("0.68", "value"), (None, "value")])
def test_garbled_emitter(tmp_path, emitter, rule):
    with pytest.raises(DesignRuleError) as error:
        build(tmp_path, emitter=emitter)
    assert error.value.rule == rule
    assert list(tmp_path.iterdir()) == []


def test_unknown_kit_draws_nothing(tmp_path):
    layout = new_layout()
    with pytest.raises(DesignRuleError, match="unknown kit") as error:
        pnp_05v5(layout, "eis_pnp", kit="nokit")
    assert error.value.value == "nokit"
    assert layout.cells() == 0
    with pytest.raises(DesignRuleError, match="unknown kit"):
        build(tmp_path, kit="nokit")
    with pytest.raises(DesignRuleError, match="unknown kit"):
        pnp_subckt("eis_pnp", kit="nokit")
    assert list(tmp_path.iterdir()) == []


def test_same_parameters_same_bytes(tmp_path):
    for folder in ("first", "second"):
        (tmp_path / folder).mkdir()
        build(tmp_path / folder)
    for suffix in (".gds", ".spice"):
        first = (tmp_path / "first" / f"eis_pnp{suffix}").read_bytes()
        assert first == (tmp_path / "second" / f"eis_pnp{suffix}").read_bytes()


@pytest.mark.parametrize("emitter", [0.68, 3.4])
def test_ring_plan_passes(tmp_path, emitter):
    build(tmp_path, emitter=emitter)
    found = check_file(tmp_path / "eis_pnp.gds", "eis_pnp", PNP_RINGS)
    assert [(result.plan.kind, result.plan.net) for result in found] == [("n", "b"), ("p", "c")]
    assert all(result.passed for result in found), [result.line() for result in found]
    assert "holds the diffusion and n-tap ring" in found[1].line()


@pytest.mark.parametrize("ring, net", [("n", "b"), ("p", "c")])
def test_ring_with_its_top_bar_removed_fails(tmp_path, ring, net):
    layout, cell, _ = build(tmp_path)
    implant = db.Region(shapes(cell, tech.NSDM if ring == "n" else tech.PSDM))
    taps = cell.shapes(layout.layer(*tech.TAP))
    bars = [shape for shape in taps.each() if (db.Region(shape.box) - implant).is_empty()]
    assert len(bars) == 4
    taps.erase(max(bars, key=lambda shape: shape.box.bottom))
    write_gds(layout, cell, tmp_path / "eis_pnp.gds")
    found = {result.plan.net: result for result in check_file(tmp_path / "eis_pnp.gds", "eis_pnp", PNP_RINGS)}
    assert f"FAIL eis_pnp {ring}-tap ring ({net}): no closed loop of tap on {net}" in found[net].line()


# Model card of the W0p68L0p68 device in the kit's combined library, tt section, where
# sw_func_rdp and sw_nw_rs_mult are 1. The fragments tie each value to the card's text.
CARD = {
    "dkispp": (0.9284, "dkispp = 9.2840e-01"),
    "dkbfpp": (0.95154, "dkbfpp = 9.5154e-01"),
    "is": (1.5075e-18, "is = '1.5075e-018*dkispp"),
    "bf": (19.35, "bf = '19.35*dkbfpp"),
    "nf": (1.028, "nf = '1.028'"),
    "tref": (30.0, "tref = 30"),
    "xti": (1.1, "xti = {1.1*"),
    "eg": (1.2, "eg = 1.2"),
    "xtb": (2.2132, "xtb = 2.2132"),
    "var": (4.3, "var = 4.3"),
    "ikf": (3.3057e-5, "ikf = 3.3057e-005"),
    "tikf1": (-0.0037823, "tikf1 = -0.0037823"),
    "re": (219.0, "re = 219"),
}


def hand_vbe(current, temp=27.0):
    """Emitter-base voltage of the diode-connected device from the Gummel-Poon equations.

    Vbe = nf Vt ln(I / Is) alone comes out 4 mV low at 1 uA: the reverse Early voltage of
    4.3 V lifts qb by a fifth at Vbc = 0, and a base current of Ic / 18 leaves the collector."""
    value = {name: number for name, (number, _) in CARD.items()}
    kelvin, nominal = temp + 273.15, value["tref"] + 273.15
    vt = 8.617333262e-5 * kelvin
    ratlog = math.log(kelvin / nominal)
    saturation = (value["is"] * value["dkispp"]
                  * math.exp((kelvin / nominal - 1) * value["eg"] / vt + value["xti"] * ratlog))
    beta = value["bf"] * value["dkbfpp"] * math.exp(value["xtb"] * ratlog)
    knee = value["ikf"] * (1 + value["tikf1"] * (kelvin - nominal))
    forward = current
    for _ in range(50):
        junction = value["nf"] * vt * math.log(forward / saturation + 1)
        q1 = 1 / (1 - junction / value["var"])
        qb = q1 * (1 + math.sqrt(1 + 4 * forward / knee)) / 2
        forward = current / (1 / qb + 1 / beta)
    return value["nf"] * vt * math.log(forward / saturation + 1) + value["re"] * current


TOLERANCE = 1e-3


def bench_vbe(tmp_path, text):
    cells = tmp_path / "eis_pnp.spice"
    cells.write_text(text)
    found = decks.run(tmp_path / "run", decks.deck("primitives/pnp.sp", cells, "tt", 27, dict(vdd=1.8)))
    assert len(found.get("vbe", [])) == 1, found
    return found["vbe"][0]


def test_card_values_are_the_kit_ones():
    card = kit_subckt(MODEL)
    missing = [text for _, text in CARD.values() if text not in card]
    assert not missing, f"not in the kit's card: {missing}"


def test_tolerance_catches_twice_the_current():
    assert hand_vbe(2e-6) - hand_vbe(1e-6) > 10 * TOLERANCE
    assert hand_vbe(1e-6) - hand_vbe(0.5e-6) > 10 * TOLERANCE


def test_bench_vbe_matches_the_hand_figure(tmp_path):
    assert bench_vbe(tmp_path, pnp_subckt("eis_pnp").text()) == pytest.approx(hand_vbe(1e-6), abs=TOLERANCE)


# Base and collector are both grounded in the bench, so only the subcircuit test above sees
# those two exchanged.
@pytest.mark.parametrize("nets", ["e b c", "c e b"])
def test_bench_vbe_of_swapped_terminals_is_off(tmp_path, nets):
    text = f".subckt eis_pnp c b e\nXQ0 {nets} {MODEL}\n.ends eis_pnp\n"
    assert abs(bench_vbe(tmp_path, text) - hand_vbe(1e-6)) > 10 * TOLERANCE
