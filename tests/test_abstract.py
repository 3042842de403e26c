import ast
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import abstract  # noqa: E402
from abstract import LefError, Macro, Pin, read_lef, supply_faults, unreachable  # noqa: E402

CASES = ROOT / "tests/cases"
GOOD = CASES / "lef_good/edge.lef"
BURIED = CASES / "lef_buried/gl_core.lef"
WRITTEN = ROOT / "build/lef/gl_core.lef"
CURRENTS = {"vcc": 12.6, "vss": 12.6}


def block(pins, obstructions=(), size=(100, 50)):
    """LEF text of one macro from (name, use, layer, box) pins and (layer, box) obstructions."""
    def rect(box):
        return "        RECT " + " ".join(f"{value:g}" for value in box) + " ;"

    lines = ["VERSION 5.7 ;", "MACRO block", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
             f"  SIZE {size[0]:g} BY {size[1]:g} ;"]
    for name, use, layer, boxes in pins:
        lines += [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT", f"      LAYER {layer} ;"]
        lines += [rect(box) for box in boxes]
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    for layer, box in obstructions:
        lines += [f"    LAYER {layer} ;", rect(box)]
    lines += ["  END", "END block", "END LIBRARY", ""]
    return "\n".join(lines)


def covering(*layers, size=(100, 50)):
    return [(layer, (0, 0) + size) for layer in layers]


def load(tmp_path, text, name="block.lef"):
    path = tmp_path / name
    path.write_text(text)
    return read_lef(path)


def edited(tmp_path, old, new, source=GOOD):
    text = source.read_text()
    assert old in text
    return tmp_path / "edited.lef", text.replace(old, new, 1)


def refused(tmp_path, old, new, source=GOOD):
    path, text = edited(tmp_path, old, new, source)
    path.write_text(text)
    with pytest.raises(LefError):
        read_lef(path)


# reading

def test_good_case_reads():
    macro = read_lef(GOOD)
    assert macro.name == "edge"
    assert macro.size == (100.0, 50.0)
    assert list(macro.pins) == ["sig", "vss", "vcc", "bias"]
    assert macro.pins["sig"].rects == [("Metal3", (20.0, 0.0, 22.0, 5.0))]
    assert macro.pins["sig"].direction == "OUTPUT"
    assert [macro.pins[name].use for name in ("vss", "vcc", "bias")] == ["GROUND", "POWER", "ANALOG"]
    assert set(macro.obstructions) == set(abstract.METALS)
    assert macro.obstructions["Metal3"][0] == (0.0, 0.0, 20.0, 5.0)


def test_several_layers_in_one_port(tmp_path):
    text = block([("vcc", "POWER", "Metal5", [(0, 10, 2, 30)])])
    text = text.replace("    END\n  END vcc", "      LAYER TopMetal2 ;\n        RECT 0 10 5 40 ;\n    END\n  END vcc")
    macro = load(tmp_path, text)
    assert macro.pins["vcc"].rects == [("Metal5", (0.0, 10.0, 2.0, 30.0)), ("TopMetal2", (0.0, 10.0, 5.0, 40.0))]


def test_comments_are_skipped(tmp_path):
    path, text = edited(tmp_path, "  SIZE 100 BY 50 ;",
                        "  # SIZE 1 BY 1 ;\n  SIZE 100 BY 50 ; # um\n  # SYMMETRY X Y ;")
    path.write_text(text)
    assert read_lef(path).size == (100.0, 50.0)


@pytest.mark.parametrize("source", [GOOD, BURIED], ids=["good", "buried"])
def test_every_truncation_is_refused(tmp_path, source):
    text = source.read_text()
    lines = text.splitlines(keepends=True)
    last = max(index for index, line in enumerate(lines) if line.strip() == "END LIBRARY")
    cuts = ["".join(lines[:count]) for count in range(last + 1)]
    cuts += [text[:len(text) // 2], text[:text.index("END LIBRARY")], text[:text.index("END LIBRARY") + 5]]
    path = tmp_path / source.name
    survivors = []
    for cut in cuts:
        path.write_text(cut)
        try:
            read_lef(path)
        except LefError:
            continue
        survivors.append(cut.splitlines()[-1] if cut.strip() else "(empty)")
    assert not survivors, f"read without error when cut after: {survivors}"


@pytest.mark.parametrize("rect", ["RECT 20 0 22 ;", "RECT 20 0 22 5 6 ;", "RECT 20 0 2x 5 ;", "RECT 20 0 22 5",
                                  "RECT 20 0 22 nan ;", "RECT 20 0 22 1_0 ;", "RECT 20 0 20 5 ;", "RECT ;"])
def test_garbled_rect_is_refused(tmp_path, rect):
    refused(tmp_path, "RECT 20 0 22 5 ;", rect)


@pytest.mark.parametrize("old, new", [
    ("      LAYER Metal3 ;", "      LAYER Metal6 ;"),
    ("      LAYER Metal3 ;", "      LAYER metal3 ;"),
    ("      LAYER Metal3 ;", "      LAYER Via2 ;"),
    ("    LAYER Metal2 ;", "    LAYER Via1 ;"),
    ("    LAYER TopMetal2 ;", "    LAYER nokit_top ;"),
    ("    LAYER Metal2 ;", "    LAYER Metal2 SPACING 0.21 ;"),
    ("  SIZE 100 BY 50 ;\n", ""),
    ("  SIZE 100 BY 50 ;", "  SIZE 100 50 ;"),
    ("  SIZE 100 BY 50 ;", "  SIZE 0 BY 50 ;"),
    ("  ORIGIN 0 0 ;", "  ORIGIN 5 0 ;"),
    ("  CLASS BLOCK ;", "  SYMMETRY X Y ;"),
    ("  CLASS BLOCK ;", "  CLASS BLOCK"),
    ("    USE GROUND ;", "    USE GROUND ;\n    PROPERTY side left ;"),
    ("    USE GROUND ;", "    USE GRUOND ;"),
    ("    DIRECTION INPUT ;", "    DIRECTION IN ;"),
    ("      LAYER Metal3 ;", "      LAYER Metal3 ;\n        VIA 21 2 via2 ;"),
    ("    LAYER Metal1 ;", "    LAYER Metal1 ;\n        POLYGON 0 0 1 0 1 1 ;"),
    ("        RECT 20 0 22 5 ;\n", ""),
    ("    PORT\n      LAYER Metal3 ;\n        RECT 20 0 22 5 ;\n    END\n", ""),
    ("  END sig\n", ""),
    ("  END sig", "  END vss"),
    ("    END\n  END sig", "  END sig"),
    ("  END\nEND edge", "END edge"),
    ("END edge", "END block"),
    ("  PIN vcc", "  PIN vss"),
    ("        RECT 96 5 100 45 ;", "        RECT 96 5 101 45 ;"),
    ("END LIBRARY", "END LIBRARY\nMACRO extra"),
    ("VERSION 5.7 ;", "VERSION 5.7 ;\nUNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS"),
])
def test_unknown_layer_or_garbled_file_is_refused(tmp_path, old, new):
    refused(tmp_path, old, new)


def test_missing_end_of_port_is_named(tmp_path):
    path, text = edited(tmp_path, "    END\n  END sig", "  END sig")
    path.write_text(text)
    with pytest.raises(LefError, match="PORT of PIN sig has no END"):
        read_lef(path)


@pytest.mark.parametrize("text", ["", "\n\n", "# nothing but a comment\n", "VERSION 5.7 ;\nEND LIBRARY\n"])
def test_empty_file_is_refused(tmp_path, text):
    with pytest.raises(LefError):
        load(tmp_path, text)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises((FileNotFoundError, LefError)):
        read_lef(tmp_path / "absent.lef")


# pins that can be wired

def test_good_case_has_no_fault():
    macro = read_lef(GOOD)
    assert unreachable(macro) == {}
    assert supply_faults(macro, CURRENTS) == []


def test_buried_case_says_so():
    head = BURIED.read_text().splitlines()[:4]
    assert all(line.startswith("#") for line in head)
    assert "deliberate test case" in head[0].lower()
    assert "iref" in " ".join(head)


def test_buried_pin_is_found():
    macro = read_lef(BURIED)
    faults = unreachable(macro)
    assert set(faults) == {"iref"}
    assert "Metal4, Metal5, TopMetal1, TopMetal2" in faults["iref"]
    assert supply_faults(macro, CURRENTS) == []


def test_pin_covered_on_its_own_layer_is_refused_at_the_edge(tmp_path):
    macro = load(tmp_path, block([("sig", "SIGNAL", "Metal3", [(20, 0, 22, 5)])], covering("Metal3")))
    assert "covered by OBS on Metal3" in unreachable(macro)["sig"]


def test_one_obstructed_layer_above_buries_an_inner_pin(tmp_path):
    pin = ("bias", "ANALOG", "Metal4", [(50, 20, 51, 30)])
    assert unreachable(load(tmp_path, block([pin]))) == {}
    for layer in ("Metal5", "TopMetal1", "TopMetal2"):
        macro = load(tmp_path, block([pin], [(layer, (45, 15, 55, 35))]))
        assert layer in unreachable(macro)["bias"]


def test_obstruction_below_does_not_bury(tmp_path):
    macro = load(tmp_path, block([("bias", "ANALOG", "Metal4", [(50, 20, 51, 30)])], covering("Metal1", "Metal3")))
    assert unreachable(macro) == {}


def test_one_open_rectangle_is_enough(tmp_path):
    pin = ("sig", "SIGNAL", "Metal3", [(50, 20, 51, 30), (20, 0, 22, 5)])
    obstructions = [("Metal3", (0, 10, 100, 20)), *covering("Metal4")]
    assert unreachable(load(tmp_path, block([pin], obstructions))) == {}
    pin = ("sig", "SIGNAL", "Metal3", [(50, 20, 51, 30), (20, 1, 22, 5)])
    assert set(unreachable(load(tmp_path, block([pin], obstructions)))) == {"sig"}


def test_shared_edge_is_no_overlap(tmp_path):
    box = (50, 20, 51, 30)
    around = [("Metal4", (0, 0, 50, 50)), ("Metal4", (51, 0, 100, 50)), ("Metal4", (50, 0, 51, 20)),
              ("Metal4", (50, 30, 51, 50)), ("Metal5", (0, 0, 50, 50)), ("TopMetal2", (50, 30, 100, 50))]
    assert unreachable(load(tmp_path, block([("bias", "ANALOG", "Metal4", [box])], around))) == {}
    overlap = around + [("Metal5", (50.5, 29, 60, 40))]
    assert set(unreachable(load(tmp_path, block([("bias", "ANALOG", "Metal4", [box])], overlap)))) == {"bias"}


@pytest.mark.parametrize("box, reachable", [
    ((0, 10, 5, 20), True),
    ((95, 10, 100, 20), True),
    ((10, 45, 20, 50), True),
    ((0.0005, 10, 5, 20), True),
    ((0.01, 10, 5, 20), False),
    ((10, 0.01, 20, 5), False),
])
def test_boundary_is_met_within_a_thousandth(tmp_path, box, reachable):
    macro = load(tmp_path, block([("sig", "SIGNAL", "Metal3", [box])], covering("Metal4")))
    assert (unreachable(macro) == {}) == reachable


@pytest.mark.parametrize("box, reachable", [
    ((100, 50, 105, 55), False),
    ((-5, -5, 0, 0), False),
    ((100, -5, 105, 0), False),
    ((0, 0, 5, 5), True),
    ((0, 50, 10, 55), True),
    ((10, 0, 10, 5), False),
    ((0, 10, 0, 20), False),
])
def test_a_corner_point_does_not_touch(box, reachable):
    macro = Macro("block", (100.0, 50.0), {"sig": Pin("sig", "INOUT", "SIGNAL", [("Metal3", box)])},
                  {"Metal4": [(-10.0, -10.0, 110.0, 60.0)]})
    assert (unreachable(macro) == {}) == reachable


# supply pins

def power(length, layer="Metal5", size=(100, 50)):
    return ("vcc", "POWER", layer, [(size[0] - 2, 10, size[0], 10 + length)])


@pytest.mark.parametrize("length, carried", [(0.5, False), (6.0, False), (6.3, True), (10.0, True)])
def test_supply_width_against_current(tmp_path, length, carried):
    macro = load(tmp_path, block([power(length)]))
    faults = supply_faults(macro, {"vcc": 12.6})
    assert (faults == []) == carried
    assert unreachable(macro) == {}


def test_supply_width_is_taken_along_the_edge(tmp_path):
    macro = load(tmp_path, block([("vss", "GROUND", "Metal5", [(0, 10, 20, 10.5)])]))
    assert "0.5 um along the edge" in supply_faults(macro, {"vss": 12.6})[0][1]


@pytest.mark.parametrize("box, carried", [((0, 0, 3, 8), True), ((0, 0, 6, 3), False), ((0, 0, 3, 6), False)])
def test_supply_at_a_corner_takes_the_longer_side(tmp_path, box, carried):
    macro = load(tmp_path, block([("vss", "GROUND", "Metal5", [box])]))
    assert (supply_faults(macro, {"vss": 12.6}) == []) == carried


def test_supply_off_the_boundary_is_refused(tmp_path):
    macro = load(tmp_path, block([("vcc", "POWER", "TopMetal2", [(40, 10, 60, 40)])]))
    assert unreachable(macro) == {}
    assert supply_faults(macro, {"vcc": 12.6}) == [("vcc", "TopMetal2 40 10 60 40 is off the boundary")]


@pytest.mark.parametrize("layer", ["Metal5", "TopMetal1", "TopMetal2"])
def test_supply_under_obstruction_is_refused(tmp_path, layer):
    macro = load(tmp_path, block([power(20)], [(layer, (90, 0, 99, 50))]))
    faults = supply_faults(macro, {"vcc": 12.6})
    assert faults == [("vcc", f"Metal5 98 10 100 30 has OBS on {layer}")]


def test_supply_obstructed_below_is_accepted(tmp_path):
    macro = load(tmp_path, block([power(20)], covering("Metal1", "Metal4")))
    assert supply_faults(macro, {"vcc": 12.6}) == []


def test_every_supply_rectangle_must_carry_the_whole_current(tmp_path):
    pin = ("vcc", "POWER", "Metal5", [(98, 10, 100, 30), (0, 10, 2, 12)])
    faults = supply_faults(load(tmp_path, block([pin])), {"vcc": 12.6})
    assert [reason.split(" is ")[0] for _, reason in faults] == ["Metal5 0 10 2 12"]


@pytest.mark.parametrize("currents", [{}, {"vcc": 12.6, "vdd": 1.0}, {"vcc": 12.6, "sig": 1.0}, {"vcc": 0.0},
                                      {"vcc": float("nan")}, {"vcc": "12.6"}, {"vcc": True}])
def test_supply_currents_must_match_the_pins(tmp_path, currents):
    macro = load(tmp_path, block([power(20), ("sig", "SIGNAL", "Metal3", [(20, 0, 22, 5)])]))
    assert supply_faults(macro, {"vcc": 12.6}) == []
    assert supply_faults(macro, currents) != []


# command line

def command(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "layout/abstract.py"), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_command_passes_the_good_case():
    result = command(GOOD, "--current", "vcc=12.6", "--current", "vss=12.6")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == ["abstract: 4 pins reachable"]


def test_command_fails_the_buried_case():
    result = command(BURIED, "--current", "vcc=12.6", "--current", "vss=12.6")
    assert result.returncode == 1
    assert [line.split(":")[0] for line in result.stdout.splitlines()] == ["iref"]


@pytest.mark.parametrize("arguments", [["--current", "vcc=12.6"], []])
def test_command_fails_a_supply_without_current(arguments):
    result = command(GOOD, *arguments)
    assert result.returncode == 1
    assert "vss: USE GROUND pin without a current" in result.stdout


def test_command_fails_a_truncated_file(tmp_path):
    path = tmp_path / "cut.lef"
    path.write_text(GOOD.read_text()[:500])
    assert command(path, "--current", "vcc=12.6", "--current", "vss=12.6").returncode == 1
    assert command(tmp_path / "absent.lef").returncode == 1


# written abstract

def supply_ma():
    """SUPPLY_MA of layout/gl_core.py, read from its source because the module needs gdstk and the PDK."""
    tree = ast.parse((ROOT / "layout/gl_core.py").read_text())
    constants = {}
    found = None
    for node in tree.body:
        if isinstance(node, ast.Assign) and len(node.targets) == 1:
            target, value = node.targets[0], node.value
        elif isinstance(node, ast.AnnAssign) and node.value is not None:
            target, value = node.target, node.value
        else:
            continue
        if not isinstance(target, ast.Name):
            continue
        # names in SUPPLY_MA may refer to earlier numeric constants of the module
        try:
            result = eval(compile(ast.Expression(value), "gl_core.py", "eval"), {"__builtins__": {}}, dict(constants))
        except Exception:
            result = None
        if isinstance(result, (int, float)) and not isinstance(result, bool):
            constants[target.id] = result
        if target.id == "SUPPLY_MA":
            found = result
            if found is None:
                pytest.fail("SUPPLY_MA in layout/gl_core.py is not built from literals and numeric constants")
    if found is None:
        pytest.fail("layout/gl_core.py has no module constant SUPPLY_MA (mA of each supply pin at hot)")
    if not (isinstance(found, dict) and found and all(isinstance(name, str) for name in found)
            and all(isinstance(value, (int, float)) for value in found.values())):
        pytest.fail(f"SUPPLY_MA in layout/gl_core.py is {found!r}, not a dict of pin name to mA")
    return found


def written():
    if not WRITTEN.exists():
        pytest.fail(f"{WRITTEN.relative_to(ROOT)} is missing, make gds writes it")
    try:
        return read_lef(WRITTEN)
    except LefError as error:
        pytest.fail(f"written abstract cannot be read: {error}")


def test_written_abstract_pins_can_be_wired():
    faults = unreachable(written())
    assert faults == {}, "\n".join(f"{pin}: {reason}" for pin, reason in faults.items())


def test_written_abstract_supply_pins_carry_their_current():
    faults = supply_faults(written(), supply_ma())
    assert faults == [], "\n".join(f"{pin}: {reason}" for pin, reason in faults)


def test_written_abstract_has_a_pin_for_every_port():
    header = next(line.split() for line in (ROOT / "ip/gl_core.spice").read_text().splitlines()
                  if line.split()[:2] == [".subckt", "gl_core"])
    assert set(written().pins) == set(header[2:])
