import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oscvsl import grid  # noqa: E402
from oscvsl import template as tp  # noqa: E402
from oscvsl.cells import fa_cvsl_1  # noqa: E402
from oscvsl.layout import DBU, CellBuilder, CellPlan, Device, Pin, Strip  # noqa: E402


def nand2(over=(0, 1)):
    return CellPlan(
        name="nand2_case",
        strips=[Strip("n", 0.5, [Device("MN1", "A", "Y", "n1"), Device("MN2", "B", "n1", "VSS")]),
                Strip("p", 0.5, [Device("MP1", "A", "Y", "VDD"), Device("MP2", "B", "VDD", "Y")], over=over)],
        pins=[Pin("A", None, None), Pin("B", None, None), Pin("Y", None, None)],
        width_sites=5,
        layers=("GatPoly", "Metal1", "Metal2", "Metal3"),
        align=True,
    )


def boxes(builder, layer):
    index = builder.index[layer]
    return [tuple(v * DBU for v in (s.bbox().left, s.bbox().bottom, s.bbox().right, s.bbox().top))
            for s in builder.cell.shapes(index).each()]


# ALIGNMENT
def test_aligned_columns_take_a_via1_from_a_track():
    plan = fa_cvsl_1.grid_plan(0.8)
    builder = CellBuilder(plan.name)
    builder.place_strips(plan)
    tracks = tp.tracks_x(builder.width)
    for (strip, column), x in builder.strap_x.items():
        if plan.strips[strip].kind == "n":
            assert min(abs(t - x) for t in tracks) <= 0.185 + 1e-9


def test_strip_that_cannot_reach_tracks_fails():
    # eleven columns off the rails between two neighbours drift 0.30 um against the tracks
    devices = [Device(f"M{k}", "G", f"n{k}", f"n{k + 1}") for k in range(10)]
    plan = CellPlan(name="long_case", strips=[Strip("n", 0.5, devices)], align=True)
    builder = CellBuilder(plan.name)
    with pytest.raises(ValueError, match="near tracks"):
        builder.aligned(plan.strips[0], 1.0, 0.5, False)


# WIRING ON THE GRID
@pytest.fixture(scope="module")
def wired():
    builder, router = grid.wire(nand2())
    return builder, router


def test_wiring_from_the_order_it_ended_with_gives_the_same_cell(wired):
    builder, router = wired
    again, _ = grid.wire(nand2(), attempts=1, order=router.order)
    assert sorted(router.order) == ["A", "B", "Y", "n1"]
    assert boxes(again, "Metal1") == boxes(builder, "Metal1") and boxes(again, "Via1") == boxes(builder, "Via1")


def test_an_order_short_of_a_net_fails():
    with pytest.raises(grid.WiringError, match="not the plan's nets"):
        grid.wire(nand2(), attempts=1, order=["A", "B", "Y"])


def test_small_cell_wires_on_the_grid(wired):
    builder, _ = wired
    tracks = tp.tracks_x(builder.width)
    for x0, y0, x1, y1 in boxes(builder, "Metal2"):
        assert any(abs((x0 + x1) / 2 - t) < 1e-6 for t in tracks) and x1 - x0 <= tp.METAL2_LANE + 1e-6
        assert y0 >= tp.RAIL_KEEPOUT - 1e-6 and y1 <= tp.HEIGHT - tp.RAIL_KEEPOUT + 1e-6
    for x0, y0, x1, y1 in boxes(builder, "Metal3"):
        assert any(abs((y0 + y1) / 2 - t) < 1e-6 for t in tp.METAL3_TRACKS) and y1 - y0 <= tp.METAL3_LANE + 1e-6
    assert set(grid.metal3_tracks(builder)) <= set(tp.METAL3_TRACKS)


def test_every_pin_holds_two_crossings(wired):
    builder, router = wired
    for pin, _ in builder.pin_boxes:
        crossings = router.crossings[pin.net]
        assert len(set(crossings)) == grid.ACCESS
        assert all(router.crossing_holds(pin.net, x, y) is not None for x, y in crossings)


@pytest.mark.xfail(strict=True, raises=grid.WiringError,
                   reason="with each PMOS straight above the NMOS of its gate the nets of this two-input cell "
                   "stay in conflict; one column to the side they wire")
def test_pmos_above_its_nmos_wires(monkeypatch):
    monkeypatch.setattr(grid.GridRouter, "ROUNDS", 30)
    grid.wire(nand2(over=(0, 0)), attempts=1)


def test_crossing_next_to_another_net_is_not_free(wired):
    builder, router = wired
    pad = next(b for layer, b, net in builder.net_shapes if layer == "Metal1" and net == "n1")
    x = min(tp.tracks_x(builder.width), key=lambda t: abs(t - pad.center().x * DBU))
    y = pad.center().y * DBU
    assert router.crossing_holds("Y", x, y) is None


# SIZING VERDICT
def test_long_pmos_is_not_drawn():
    verdict = fa_cvsl_1.layout_verdict(0.8, 0.3, 0.18)
    assert not verdict["wired"] and "L = 0.18" in verdict["why"] and verdict["area_um2"] > 0


def test_wiring_failure_is_reported(monkeypatch):
    def refuse(plan, attempts=3):
        raise grid.WiringError("fa_cvsl_1: 3 of 17 nets still in conflict")
    monkeypatch.setattr(grid, "wire", refuse)
    verdict = fa_cvsl_1.layout_verdict(0.8, 0.3, 0.13)
    assert verdict["wired"] is False and "3 of 17 nets" in verdict["why"] and verdict["tracks"] == []


def test_generator_failure_is_not_wired(monkeypatch):
    def crash(plan, attempts=3):
        raise RuntimeError("fa_cvsl_1: terminal of CO has no legal grid node")
    monkeypatch.setattr(grid, "wire", crash)
    verdict = fa_cvsl_1.layout_verdict(0.8, 0.15, 0.13)
    assert verdict["wired"] is False and verdict["why"].startswith("the generator fails: ")
