import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oscvsl import template as tp  # noqa: E402
from oscvsl.layout import (CONT_TO_ACTIV, DBU, POLY_TO_ACTIV, SPACE, CellBuilder, CellPlan, Device,  # noqa: E402
                           Strip, tie_column, um)


def region(builder, layer):
    return db.Region(builder.cell.shapes(builder.index[layer])).merged()


def drawn(plan):
    builder = CellBuilder(plan.name)
    builder.place_strips(plan)
    builder.gate_columns(plan)
    builder.rails_and_wells()
    builder.rail_taps()
    return builder


def diodes(width=0.15):
    return CellPlan(name="diode_case", strips=[
        Strip("n", width, [Device("MD1", "VDD", "a", "VDD"), Device("MD2", "VDD", "VDD", "b")], x=1.0),
    ], width_sites=8)


# TIE COLUMN
@pytest.mark.parametrize("device, column", [(Device("MD", "VDD", "VDD", "r"), 0),
                                            (Device("MD", "VDD", "r", "VDD"), 1)])
def test_gate_meets_the_rail_diffusion_on_either_side(device, column):
    assert tie_column(Strip("n", 0.15, [device]), 0) == column


def test_two_diodes_meet_their_shared_diffusion():
    strip = diodes().strips[0]
    assert [tie_column(strip, k) for k in range(2)] == [1, 1]


@pytest.mark.parametrize("gate, column", [("VDD", 1), ("g", None)])
def test_gate_of_another_net_beyond_the_column_stops_the_tie(gate, column):
    strip = Strip("n", 0.5, [Device("MN", gate, "a", "VDD"), Device("MD", "VDD", "VDD", "b")])
    assert tie_column(strip, 1) == column


@pytest.mark.parametrize("kind, gate, column", [("n", "VDD", 0), ("n", "VSS", None),
                                                ("p", "VSS", 0), ("p", "VDD", None)])
def test_tie_only_toward_the_rail_its_strap_runs_to(kind, gate, column):
    assert tie_column(Strip(kind, 0.3, [Device("M", gate, gate, "r")]), 0) == column


def test_gate_on_a_rail_without_that_rail_diffusion_has_no_tie():
    assert tie_column(Strip("n", 0.3, [Device("M", "VDD", "a", "VSS")]), 0) is None


def test_gate_that_cannot_be_tied_is_not_drawn():
    plan = CellPlan(name="leaker_case", strips=[Strip("n", 0.15, [Device("ML", "VSS", "r", "VSS")], x=1.0)],
                    width_sites=5)
    builder = CellBuilder(plan.name)
    builder.place_strips(plan)
    with pytest.raises(ValueError, match="gate of ML on VSS has no strap"):
        builder.gate_columns(plan)


# DRAWN TIE
@pytest.fixture(scope="module")
def tied():
    return drawn(diodes())


def test_tied_gates_are_no_router_terminals(tied):
    assert "VDD" not in tied.terminals and sorted(tied.terminals) == ["a", "b"]
    assert {net for _, _, net in tied.poly_shapes} == {"VDD"}


def test_tie_contact_sits_on_the_vdd_strap(tied):
    contacts = [c for c in region(tied, "Cont").each() if c.bbox().bottom * DBU > 0.63]
    assert len(contacts) == 1 and contacts[0].is_box()
    contact = contacts[0].bbox()
    assert contact.width() == contact.height() == um(0.16)
    strap = [shape for layer, shape, net in tied.net_shapes if layer == "Metal1" and net == "VDD"
             and shape.left <= contact.left and shape.right >= contact.right]
    assert (db.Region(contact) - db.Region(strap)).is_empty()
    assert abs(contact.center().x * DBU - tied.strap_x[(0, 1)]) < 1e-9


def test_tie_joins_both_gates_and_its_contact_in_one_poly(tied):
    poly = region(tied, "GatPoly")
    contact = next(c for c in region(tied, "Cont").each() if c.bbox().bottom * DBU > 0.63)
    pieces = [p for p in poly.each() if (db.Region(contact) - db.Region(p)).is_empty()]
    assert len(pieces) == 1
    for name in ("MD1", "MD2"):
        _, gx, _, _ = tied.gate_x[name]
        assert pieces[0].bbox().left * DBU <= gx <= pieces[0].bbox().right * DBU


def test_tie_keeps_poly_rules_to_diffusion_and_itself(tied):
    poly = region(tied, "GatPoly")
    active = region(tied, "Activ")
    contact = db.Region([c for c in region(tied, "Cont").each() if c.bbox().bottom * DBU > 0.63])
    assert poly.space_check(um(SPACE["GatPoly"])).is_empty()
    assert contact.separation_check(active, um(CONT_TO_ACTIV)).is_empty()
    assert (poly - poly.interacting(active)).separation_check(active, um(POLY_TO_ACTIV)).is_empty()
    head = poly - (poly & db.Region(db.Box(0, 0, um(10), active.bbox().top)))
    assert head.separation_check(active, um(POLY_TO_ACTIV)).is_empty()


# NARROW DEVICES
@pytest.mark.parametrize("width, pitch, gate", [(0.29, 0.57, 0.435), (0.30, 0.51, 0.405)])
def test_footprint_follows_the_pcell(width, pitch, gate):
    builder = CellBuilder("footprint_case")
    assert builder.footprint("n", width) == (pitch, gate, 0.30)


def test_narrow_neighbours_keep_their_contacts_apart(tied):
    contacts = [c.bbox() for c in region(tied, "Cont").each() if c.bbox().top * DBU < 0.63]
    assert len(contacts) == 3 and all(c.width() == c.height() == um(0.16) for c in contacts)
    metal1 = region(tied, "Metal1")
    assert all((db.Region(c) - metal1).is_empty() for c in contacts)


# STRIPS BESIDE A GAP
def long_row(gap_before, gap_after):
    """A strip of eleven columns between two single devices."""
    devices = [Device(f"M{k}", "G", f"n{k}", f"n{k + 1}") for k in range(10)]
    return CellPlan(name="long_case", strips=[
        Strip("n", 0.5, [Device("MA", "G", "a", "n0")], x=1.0),
        Strip("n", 0.5, devices, gap=gap_before),
        Strip("n", 0.5, [Device("MB", "G", "n10", "b")], gap=gap_after),
    ], align=True)


@pytest.mark.parametrize("gap_before, gap_after", [(tp.TRACK_PITCH_X, 0.0), (0.0, tp.TRACK_PITCH_X)])
def test_strip_beside_a_gap_of_a_track_pitch_is_placed(gap_before, gap_after):
    builder = CellBuilder("long_case")
    builder.place_strips(long_row(gap_before, gap_after))
    assert builder.strap_x[(2, 1)] > builder.strap_x[(1, 10)] > builder.strap_x[(0, 0)]


@pytest.mark.parametrize("gap_before, gap_after", [(0.47, 0.0), (0.0, 0.47)])
def test_strip_beside_a_narrower_gap_is_not_placed(gap_before, gap_after):
    builder = CellBuilder("long_case")
    with pytest.raises(ValueError, match="near tracks"):
        builder.place_strips(long_row(gap_before, gap_after))
