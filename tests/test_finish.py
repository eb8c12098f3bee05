"""Finish step tests."""

import gdstk
import klayout.db as kdb
import pytest

from anshift import rules
from anshift.layout import finish
from anshift.layout.geometry import Geometry, LayoutError

NPC = (95, 20)


@pytest.fixture(scope="module")
def geometry():
    return Geometry(rules.load(), "hd")


def contact(x, y):
    """Return a 0.17 um contact's corners centred at (x, y) um."""
    return ((x - 0.085, y - 0.085), (x + 0.085, y + 0.085))


def covered(polygons, box):
    (x0, y0), (x1, y1) = box
    return bool(gdstk.boolean(polygons, [gdstk.rectangle((x0, y0), (x1, y1))], "and", precision=1e-4))


def test_npc_joins_contacts_at_different_heights_clear_of_diffusion(geometry):
    # Two poly contacts one gate apart at different heights, a diffusion contact above the first
    poly_contacts = [contact(0.69, 1.06), contact(1.15, 1.40)]
    diffusion = [contact(0.46, 1.66)]
    print("npc: poly contacts at 1.06 and 1.40 um, a diffusion contact at (0.46, 1.66) um")
    polygons = finish._npc(geometry, poly_contacts, diffusion, NPC)
    keep = 0.09
    (x0, y0), (x1, y1) = diffusion[0]
    print(f"npc: {len(polygons)} polygon(s), bounding box {gdstk.Polygon(polygons[0].points).bounding_box()}")
    assert len(polygons) == 1, "the close pair is joined"
    assert not covered(polygons, ((x0 - keep, y0 - keep), (x1 + keep, y1 + keep)))
    for box in poly_contacts:
        (x0, y0), (x1, y1) = box
        assert covered(polygons, ((x0 - 0.1, y0 - 0.1), (x1 + 0.1, y1 + 0.1)))


def test_npc_bounding_box_is_kept_where_it_is_clear(geometry):
    poly_contacts = [contact(0.69, 1.06), contact(1.15, 1.40)]
    print("npc: the same pair with no diffusion contact near")
    polygons = finish._npc(geometry, poly_contacts, [contact(0.46, 2.40)], NPC)
    box = polygons[0].bounding_box()
    print(f"npc: {box}")
    assert len(polygons) == 1 and len(polygons[0].points) == 4


def test_npc_pair_that_cannot_be_joined_fails(geometry):
    # A diffusion contact between the two boxes leaves no clear bridge
    poly_contacts = [contact(0.69, 1.06), contact(1.15, 1.40)]
    print("npc: a diffusion contact at (0.92, 1.66) um blocks every bridge")
    with pytest.raises(LayoutError, match="can't be joined clear of diffusion contacts"):
        finish._npc(geometry, poly_contacts, [contact(0.92, 1.66)], NPC)


@pytest.mark.parametrize("width, passes", [(0.27, True), (0.265, False)])
def test_npc_width_limit(geometry, width, passes):
    print(f"npc: a box {width} um wide")
    polygon = gdstk.rectangle((0, 0), (width, 1.0))
    if passes:
        finish._check_npc(geometry, [polygon], [])
    else:
        with pytest.raises(LayoutError, match="npc.1 width"):
            finish._check_npc(geometry, [polygon], [])


@pytest.mark.parametrize("gap, passes", [(0.27, True), (0.265, False)])
def test_npc_spacing_limit(geometry, gap, passes):
    print(f"npc: two boxes {gap} um apart")
    polygons = [gdstk.rectangle((0, 0), (0.4, 0.4)), gdstk.rectangle((0.4 + gap, 0), (0.8 + gap, 0.4))]
    if passes:
        finish._check_npc(geometry, polygons, [])
    else:
        with pytest.raises(LayoutError, match="npc.2 spacing"):
            finish._check_npc(geometry, polygons, [])


@pytest.mark.parametrize("gap, passes", [(0.0, True), (-0.005, False)])
def test_npc_keepout_limit(geometry, gap, passes):
    print(f"npc: a box {gap} um from a diffusion contact's keep-out")
    keepout = [gdstk.rectangle((0.4 + gap, 0), (0.8, 0.4))]
    polygon = gdstk.rectangle((0, 0), (0.4, 0.4))
    if passes:
        finish._check_npc(geometry, [polygon], keepout)
    else:
        with pytest.raises(LayoutError, match="licon.4"):
            finish._check_npc(geometry, [polygon], keepout)


def test_npc_bridge_that_meets_a_third_contact_in_a_neck_is_joined(geometry):
    # Two poly contacts bridged by their bounding box, whose corner a third contact overlaps in a 0.24 um neck
    poly_contacts = [contact(0.69, 1.19), contact(1.38, 1.02), contact(1.15, 1.70)]
    print("npc: poly contacts at (0.69, 1.19), (1.38, 1.02) and (1.15, 1.70) um")
    polygons = finish._npc(geometry, poly_contacts, [contact(1.38, 2.245)], NPC)
    region = kdb.Region()
    for polygon in polygons:
        region.insert(kdb.Polygon([kdb.Point(round(x * 1000), round(y * 1000)) for x, y in polygon.points]))
    width = region.width_check(geometry.rule("npc_width"), False, kdb.Metrics.Euclidian)
    space = region.space_check(geometry.rule("npc_spacing"), False, kdb.Metrics.Euclidian)
    print(f"npc: {len(polygons)} polygon(s), {width.count()} npc.1 and {space.count()} npc.2 errors from KLayout")
    assert width.is_empty() and space.is_empty()
    for box in poly_contacts:
        (x0, y0), (x1, y1) = box
        assert covered(polygons, ((x0 - 0.1, y0 - 0.1), (x1 + 0.1, y1 + 0.1)))
