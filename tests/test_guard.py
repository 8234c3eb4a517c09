import io
import json
import subprocess
import sys

import klayout.db as db
import pytest

from pismo import kit
from pismo.__main__ import write_floorplan
from pismo.catalog import CELLS
from pismo.draw import Drawing
from pismo.ring import bounds, draw_ring
from pismo.rules import Gds, RuleError
from pismo.rules.__main__ import run
from pismo.rules.guard import GuardError, check, main, measure

GROUP = [0, 0, 10, 10]


def ringed(kind="p"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ringed")
    drawing = Drawing(layout, top)
    ring = draw_ring(drawing, kind, db.DBox(*GROUP))
    return layout, top, drawing, ring


def save(tmp_path, layout, top, groups):
    gds = tmp_path / f"{top.name}.gds"
    layout.write(str(gds))
    floorplan = tmp_path / f"{top.name}.json"
    floorplan.write_text(json.dumps({"cell": top.name, "guarded": groups}))
    return floorplan, gds


def entry(group="devices", box=GROUP, kind="p"):
    return {"group": group, "box": box, "kind": kind}


def erase(layout, top, layer, keep=lambda box: False):
    shapes = top.shapes(layout.layer(*layer))
    for shape in [shape for shape in shapes.each() if not keep(shape.dbox)]:
        shapes.erase(shape)


def cut(layout, top, layer, notch):
    index = layout.layer(*layer)
    region = db.Region(top.shapes(index)) - db.Region(notch.to_itype(layout.dbu))
    top.shapes(index).clear()
    top.shapes(index).insert(region)


def only(tmp_path, layout, top, groups=None):
    results = check(*save(tmp_path, layout, top, groups or [entry()]))
    assert len(results) == 1
    return results[0]


# RINGS THAT PASS

def test_group_with_its_ring_passes(tmp_path):
    layout, top, _, _ = ringed()
    result = only(tmp_path, layout, top)
    assert result.passed, result.detail
    assert result.detail == "closed ring, opening (-0.5, -0.5) to (10.5, 10.5)"


def test_n_ring_passes(tmp_path):
    layout, top, _, _ = ringed("n")
    result = only(tmp_path, layout, top, [entry(kind="n")])
    assert result.passed, result.detail


def test_box_on_the_ring_opening_passes(tmp_path):
    layout, top, _, _ = ringed()
    result = only(tmp_path, layout, top, [entry(box=[-0.5, -0.5, 10.5, 10.5])])
    assert result.passed, result.detail


# RINGS THAT FAIL

def test_ring_with_one_side_removed_fails_at_that_side(tmp_path):
    layout, top, _, _ = ringed()
    for layer in (kit.ACTIV, kit.METAL1, kit.CONT, kit.PSD):
        erase(layout, top, layer, keep=lambda box: box.bottom < 10.3)
    result = only(tmp_path, layout, top)
    assert not result.passed
    # The side frames of pSD stop 0.1 um short of the Activ's inner corner, so the tie ends at 10.4.
    assert result.detail == "ring open, gap at (-0.5, 10.4) to (10.5, 10.4)"


def test_notch_in_the_activ_is_a_gap_at_its_place(tmp_path):
    layout, top, _, _ = ringed()
    cut(layout, top, kit.ACTIV, db.DBox(4.5, 10, 5.5, 12))
    result = only(tmp_path, layout, top)
    assert not result.passed
    assert result.detail == "ring open, gap at (4.5, 11.1) to (5.5, 11.1)"


def test_notch_in_the_metal1_fails(tmp_path):
    layout, top, _, _ = ringed()
    cut(layout, top, kit.METAL1, db.DBox(-2, 4.5, 0, 5.5))
    result = only(tmp_path, layout, top)
    assert not result.passed
    assert result.detail == "Metal1 on the ring is open, gap at (-1.1, 4.5) to (-1.1, 5.5)"


def test_ring_without_metal1_fails(tmp_path):
    layout, top, _, _ = ringed()
    erase(layout, top, kit.METAL1)
    result = only(tmp_path, layout, top)
    assert not result.passed
    assert result.detail == "the ring carries no Metal1"


def test_ring_without_contacts_fails(tmp_path):
    layout, top, _, _ = ringed()
    erase(layout, top, kit.CONT)
    result = only(tmp_path, layout, top)
    assert not result.passed
    assert result.detail == "no contacts on the ring's top, bottom, left, right sides"


def test_ring_without_contacts_on_one_side_fails(tmp_path):
    layout, top, _, _ = ringed()
    erase(layout, top, kit.CONT, keep=lambda box: not (box.left < -0.5 and -0.5 < box.bottom < 10.5))
    result = only(tmp_path, layout, top)
    assert not result.passed
    assert result.detail == "no contacts on the ring's left side"


def test_ring_without_implant_fails(tmp_path):
    layout, top, _, _ = ringed()
    erase(layout, top, kit.PSD)
    result = only(tmp_path, layout, top)
    assert not result.passed
    assert result.detail == "an Activ ring holds the box, but none of it is Activ under pSD outside NWell"


def test_ring_with_implant_missing_on_one_side_fails(tmp_path):
    layout, top, _, _ = ringed()
    erase(layout, top, kit.PSD, keep=lambda box: box.bottom < 10.3)
    result = only(tmp_path, layout, top)
    assert not result.passed
    assert result.detail.startswith("the Activ ring is closed, but its Activ under pSD outside NWell is open")


def test_p_group_inside_an_n_ring_fails(tmp_path):
    layout, top, _, _ = ringed("n")
    result = only(tmp_path, layout, top, [entry(kind="p")])
    assert not result.passed
    assert result.detail == "no p+ substrate ring within 10 um of the box"


def test_n_ring_under_pselect_fails(tmp_path):
    layout, top, drawing, ring = ringed("n")
    outer = ring.outer
    drawing.box(kit.PSD, outer.left, outer.bottom, outer.right, outer.top)
    result = only(tmp_path, layout, top, [entry(kind="n")])
    assert not result.passed
    assert "none of it is Activ in NWell outside pSD" in result.detail


def test_box_just_past_the_ring_opening_fails(tmp_path):
    layout, top, _, _ = ringed()
    result = only(tmp_path, layout, top, [entry(box=[-0.5, -0.5, 10.501, 10.5])])
    assert not result.passed
    assert result.detail == ("the box is not inside the ring opening (-0.5, -0.5) to (10.5, 10.5), "
                             "it sticks out by 0.001 um at the right")


def test_box_through_the_ring_fails(tmp_path):
    layout, top, _, _ = ringed()
    result = only(tmp_path, layout, top, [entry(box=[0, -2, 10, 10])])
    assert not result.passed
    assert result.detail.endswith("it sticks out by 1.5 um at the bottom")


def test_group_with_no_ring_fails(tmp_path):
    layout, top, _, _ = ringed()
    result = only(tmp_path, layout, top, [entry(box=[40, 0, 50, 10])])
    assert not result.passed
    assert result.detail == "no p+ substrate ring within 10 um of the box"


@pytest.mark.parametrize("spacing, detail", [
    (10.0, "ring open, gap at (-10, 19.9) to (20, 19.9)"),
    (10.001, "no p+ substrate ring within 10 um of the box"),
])
def test_open_ring_counts_up_to_the_search_distance(tmp_path, spacing, detail):
    layout = db.Layout()
    top = layout.create_cell("far")
    draw_ring(Drawing(layout, top), "p", db.DBox(*GROUP), spacing=spacing)
    for layer in (kit.ACTIV, kit.METAL1, kit.CONT, kit.PSD):
        erase(layout, top, layer, keep=lambda box: box.bottom < 19)
    result = only(tmp_path, layout, top)
    assert not result.passed
    assert result.detail == detail


# SEVERAL GROUPS AND RINGS

@pytest.mark.parametrize("order", [("guarded", "bare"), ("bare", "guarded")])
def test_the_failing_group_is_reported_in_either_order(tmp_path, order):
    layout, top, _, _ = ringed()
    boxes = {"guarded": GROUP, "bare": [40, 0, 50, 10]}
    floorplan, gds = save(tmp_path, layout, top, [entry(name, boxes[name]) for name in order])
    results = {result.group: result for result in check(floorplan, gds)}
    assert results["guarded"].passed
    assert not results["bare"].passed
    assert main([str(floorplan), str(gds)]) == 1


@pytest.mark.parametrize("bare", ["inner", "outer"])
def test_nested_rings_pass_when_either_one_is_whole(tmp_path, bare):
    layout, top, drawing, inner = ringed()
    outer = draw_ring(drawing, "p", bounds(inner))
    ring = inner if bare == "inner" else outer

    def elsewhere(box):
        return ring.inner.contains(box.center()) or not ring.outer.contains(box.center())

    erase(layout, top, kit.CONT, keep=elsewhere)
    result = only(tmp_path, layout, top)
    assert result.passed, result.detail


def test_nested_rings_report_the_inner_ring_when_both_fail(tmp_path):
    layout, top, drawing, inner = ringed()
    draw_ring(drawing, "p", bounds(inner))
    erase(layout, top, kit.CONT, keep=lambda box: not inner.outer.contains(box.center()))
    erase(layout, top, kit.CONT, keep=lambda box: inner.outer.contains(box.center()) or box.right < -1.5)
    result = only(tmp_path, layout, top)
    assert not result.passed
    assert result.detail == "no contacts on the ring's top, bottom, left, right sides"


# INPUTS THAT CANNOT BE CHECKED

def test_missing_layout_fails(tmp_path):
    layout, top, _, _ = ringed()
    floorplan, gds = save(tmp_path, layout, top, [entry()])
    gds.unlink()
    with pytest.raises(RuleError, match="ringed.gds"):
        check(floorplan, gds)
    assert main([str(floorplan), str(gds)]) == 2


def test_garbled_layout_fails(tmp_path):
    layout, top, _, _ = ringed()
    floorplan, gds = save(tmp_path, layout, top, [entry()])
    gds.write_bytes(b"not a layout\n")
    with pytest.raises(RuleError, match="ringed.gds"):
        check(floorplan, gds)


def test_layout_without_the_named_cell_fails(tmp_path):
    layout, top, _, _ = ringed()
    floorplan, gds = save(tmp_path, layout, top, [entry()])
    floorplan.write_text(json.dumps({"cell": "other", "guarded": [entry()]}))
    with pytest.raises(GuardError, match="holds no cell other"):
        check(floorplan, gds)


def test_missing_floorplan_fails(tmp_path):
    layout, top, _, _ = ringed()
    floorplan, gds = save(tmp_path, layout, top, [entry()])
    floorplan.unlink()
    with pytest.raises(GuardError, match="cannot be read"):
        check(floorplan, gds)
    assert main([str(floorplan), str(gds)]) == 2


@pytest.mark.parametrize("text", ['{"cell": "ringed", "guarded": [', "", "[]", '{"guarded": []}',
                                  '{"cell": "ringed"}', '{"cell": "ringed", "guarded": {}}'])
def test_garbled_floorplan_fails(tmp_path, text):
    layout, top, _, _ = ringed()
    floorplan, gds = save(tmp_path, layout, top, [entry()])
    floorplan.write_text(text)
    with pytest.raises(GuardError):
        check(floorplan, gds)
    assert main([str(floorplan), str(gds)]) == 2


@pytest.mark.parametrize("group", [
    entry(box=[0, 0, 10]),
    entry(box=[10, 0, 0, 10]),
    entry(box=[0, 10, 10, 10]),
    entry(box=["0", 0, 10, 10]),
    entry(box=[0, 0, 10, True]),
    entry(box=[0, 0, 10, float("nan")]),
    entry(box=None),
    entry(kind="q"),
    entry(group=""),
    "devices",
])
def test_malformed_group_fails(tmp_path, group):
    layout, top, _, _ = ringed()
    floorplan, gds = save(tmp_path, layout, top, [group])
    with pytest.raises(GuardError):
        check(floorplan, gds)


def test_command_wants_pairs(tmp_path):
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path / "only.json")])
    assert stop.value.code != 0


# CATALOGUE CELLS

def test_catalogue_cell_listing_no_group_fails(tmp_path):
    cell = CELLS["pair_npn"]()
    floorplan, gds = save(tmp_path, cell.layout, cell.top, [])
    with pytest.raises(GuardError, match="lists no group of kind p"):
        check(floorplan, gds)


def test_catalogue_cell_missing_its_n_group_fails(tmp_path):
    cell = CELLS["quad_npn"]()
    substrate = [group for group in cell.properties["guarded"] if group["kind"] == "p"]
    floorplan, gds = save(tmp_path, cell.layout, cell.top, substrate)
    with pytest.raises(GuardError, match="lists no group of kind n"):
        check(floorplan, gds)


@pytest.mark.parametrize("name", list(CELLS))
def test_floorplan_box_holds_every_device(tmp_path, name):
    cell = CELLS[name]()
    write_floorplan(cell, tmp_path / f"{name}.json")
    floorplan = json.loads((tmp_path / f"{name}.json").read_text())
    assert floorplan["cell"] == name
    assert [group["kind"] for group in floorplan["guarded"]] == cell.properties["rings"]
    for group in floorplan["guarded"]:
        # The floorplan keeps its box to 1 nm, so an instance on its edge may sit a rounding step outside.
        box = db.DBox(*group["box"]).enlarged(0.001, 0.001)
        assert all(box.contains(instance.dbbox().p1) and box.contains(instance.dbbox().p2)
                   for instance in cell.top.each_inst())


def test_every_built_cell_passes(tmp_path):
    build = subprocess.run([sys.executable, "-m", "pismo", "build", "--out", str(tmp_path)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    files = []
    for name in CELLS:
        files += [str(tmp_path / "floorplan" / f"{name}.json"), str(tmp_path / "gds" / f"{name}.gds")]
    result = subprocess.run([sys.executable, "-m", "pismo.rules.guard", *files], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = result.stdout.splitlines()[1:]
    assert len(rows) == sum(len(CELLS[name]().properties["rings"]) for name in CELLS)
    assert all(row.split()[3] == "pass" for row in rows)


def patched(name, layers):
    cell = CELLS[name]()
    copy = db.Layout()
    copy.assign(cell.layout)
    top = copy.cell(name)
    group = db.DBox(*cell.properties["guarded"][0]["box"])
    for layer in layers:
        erase(copy, top, layer, keep=lambda box: group.contains(box.center()))
    return cell, copy, top


@pytest.mark.parametrize("name", list(CELLS))
def test_cell_with_its_ring_patched_out_fails(tmp_path, name):
    cell, copy, top = patched(name, [kit.ACTIV, kit.PSD, kit.NWELL, kit.CONT, kit.METAL1])
    write_floorplan(cell, tmp_path / f"{name}.json")
    copy.write(str(tmp_path / f"{name}.gds"))
    results = check(tmp_path / f"{name}.json", tmp_path / f"{name}.gds")
    assert results and not any(result.passed for result in results)
    assert {result.detail for result in results} <= {"no p+ substrate ring within 10 um of the box",
                                                       "no n-well ring within 10 um of the box"}


def test_quad_with_its_well_patched_out_fails_only_the_n_ring(tmp_path):
    cell, copy, top = patched("quad_npn", [kit.NWELL])
    write_floorplan(cell, tmp_path / "quad_npn.json")
    copy.write(str(tmp_path / "quad_npn.gds"))
    results = {result.kind: result for result in check(tmp_path / "quad_npn.json", tmp_path / "quad_npn.gds")}
    assert results["p"].passed
    assert not results["n"].passed
    assert results["n"].detail == "an Activ ring holds the box, but none of it is Activ in NWell outside pSD"


# RULES COMMAND

def test_measure_reads_the_floorplan_beside_the_gds(tmp_path):
    cell = CELLS["quad_npn"]()
    cell.write_gds(tmp_path / "gds" / "quad_npn.gds")
    write_floorplan(cell, tmp_path / "floorplan" / "quad_npn.json")
    results = measure(Gds(tmp_path / "gds" / "quad_npn.gds"))
    assert [(result.rule, result.passed) for result in results] == [("guard", True), ("guard", True)]
    assert results[1].note.startswith("group quad_npn kind n, closed ring")


def test_rules_run_without_a_floorplan_is_undecided(tmp_path):
    cell = CELLS["pair_npn"]()
    cell.write_gds(tmp_path / "gds" / "pair_npn.gds")
    out = io.StringIO()
    assert run([str(tmp_path / "gds" / "pair_npn.gds")], measurements=[measure], out=out) == 2
    assert "cannot be read" in out.getvalue()


def test_rules_run_reports_a_floorplan_not_in_utf_8_and_goes_on(tmp_path):
    layout, top, _, _ = ringed()
    (tmp_path / "gds").mkdir()
    (tmp_path / "floorplan").mkdir()
    layouts = [tmp_path / "gds" / "latin.gds", tmp_path / "gds" / "plain.gds"]
    for path in layouts:
        layout.write(str(path))
    latin = tmp_path / "floorplan" / "latin.json"
    latin.write_bytes(b'{"cell": "ringed", "guarded": [], "note": "1 \xb5m grid"}\n')
    (tmp_path / "floorplan" / "plain.json").write_text(json.dumps({"cell": "ringed", "guarded": [entry()]}))

    done = subprocess.run([sys.executable, "-m", "pismo.rules", *map(str, layouts)], capture_output=True, text=True)
    assert done.returncode == 2, done.stdout + done.stderr
    assert "Traceback" not in done.stderr
    assert f"{layouts[0]} ERROR {latin}: not UTF-8 text" in done.stdout
    assert f"{layouts[1]} guard pass margin -, group devices kind p, closed ring" in done.stdout
