import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "layout_rules.py"

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)


def draw(path, shapes, top="cell"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, (left, bottom, right, top_edge) in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return path


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                          capture_output=True, text=True)


def figures(path, *options):
    result = run(path, *options)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = int(value)
    return values


def substrate_tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2)),
            (CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def n_plus(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top))]


def test_clean_cell_passes(tmp_path):
    shapes = substrate_tie(0, 0) + n_plus(5, 0, 7, 2) + n_plus(16, 0, 17, 1)
    shapes += [(METAL1, (0, 5, 0.5, 8)), (METAL1, (0.72, 5, 0.92, 8))]
    shapes += [(METAL2, (0, 5, 0.5, 8)), (METAL2, (0.74, 5, 0.94, 8))]
    values = figures(draw(tmp_path / "clean.gds", shapes))
    assert values["violations"] == 0
    assert values["lu_b"] == 0
    assert values["m1_e"] == 0


def test_n_plus_far_from_tie(tmp_path):
    shapes = substrate_tie(0, 0) + n_plus(30, 0, 31, 1) + n_plus(5, 0, 6, 1)
    values = figures(draw(tmp_path / "far.gds", shapes))
    assert values["lu_b"] == 1
    assert values["violations"] == 1


def test_n_plus_partly_out_of_reach(tmp_path):
    shapes = substrate_tie(0, 0) + n_plus(5, 0, 40, 1)
    assert figures(draw(tmp_path / "long.gds", shapes))["lu_b"] == 1


def test_tie_without_contact_is_no_tie(tmp_path):
    shapes = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2))] + n_plus(5, 0, 6, 1)
    assert figures(draw(tmp_path / "open.gds", shapes))["lu_b"] == 1


def test_n_plus_in_well_is_not_counted(tmp_path):
    shapes = n_plus(30, 0, 31, 1) + [(NWELL, (29, -1, 32, 2))]
    assert figures(draw(tmp_path / "well.gds", shapes))["lu_b"] == 0


@pytest.mark.parametrize("order", ["wide_left", "wide_right"])
def test_metal1_beside_wide_line(tmp_path, order):
    wide, narrow = (0, 0, 0.5, 1.5), (0.7, 0, 0.9, 1.5)
    if order == "wide_right":
        wide, narrow = (0.4, 0, 0.9, 1.5), (0, 0, 0.2, 1.5)
    values = figures(draw(tmp_path / f"{order}.gds", [(METAL1, wide), (METAL1, narrow)]))
    assert values["m1_e"] == 1
    assert values["violations"] == 1


def test_metal1_short_run_and_narrow_lines_pass(tmp_path):
    shapes = [(METAL1, (0, 0, 0.5, 0.9)), (METAL1, (0.7, 0, 0.9, 0.9))]
    shapes += [(METAL1, (0, 5, 0.3, 8)), (METAL1, (0.5, 5, 0.7, 8))]
    assert figures(draw(tmp_path / "short.gds", shapes))["violations"] == 0


@pytest.mark.parametrize("order", ["wide_left", "wide_right"])
def test_metal2_space_is_wider_than_metal1(tmp_path, order):
    wide, narrow = (0, 0, 0.5, 3), (0.73, 0, 0.93, 3)
    if order == "wide_right":
        wide, narrow = (0.43, 0, 0.93, 3), (0, 0, 0.2, 3)
    assert figures(draw(tmp_path / f"m1_{order}.gds", [(METAL1, wide), (METAL1, narrow)]))["violations"] == 0
    values = figures(draw(tmp_path / f"m2_{order}.gds", [(METAL2, wide), (METAL2, narrow)]))
    assert values["m2_e"] == 1
    assert values["violations"] == 1


def test_very_wide_metal1(tmp_path):
    shapes = [(METAL1, (0, 0, 11, 12)), (METAL1, (11.5, 0, 11.7, 12))]
    values = figures(draw(tmp_path / "huge.gds", shapes))
    assert values["m1_f"] == 1
    assert values["m1_e"] == 0


def test_wide_metal1_below_both_thresholds(tmp_path):
    shapes = [(METAL1, (0, 0, 9, 12)), (METAL1, (9.5, 0, 9.7, 12))]
    shapes += [(METAL1, (0, 20, 11, 32)), (METAL1, (11.5, 21, 11.7, 30))]
    assert figures(draw(tmp_path / "large.gds", shapes))["violations"] == 0


@pytest.mark.parametrize("length, expected", [(60, 1), (40, 0)])
def test_topmetal2_run(tmp_path, length, expected):
    shapes = [(TOPMETAL2, (0, 0, 6, length)), (TOPMETAL2, (10, 0, 12, length))]
    assert figures(draw(tmp_path / "tm2.gds", shapes))["tm2_br"] == expected


def test_missing_gds_fails(tmp_path):
    assert run(tmp_path / "absent.gds").returncode != 0


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled" * 8)
    assert run(path).returncode != 0


def test_missing_top_cell_fails(tmp_path):
    path = draw(tmp_path / "named.gds", substrate_tie(0, 0))
    assert run(path, "--top", "ramp_mirror").returncode != 0
    assert figures(path, "--top", "cell")["violations"] == 0


def labelled(path, names):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("cell")
    for number, name in enumerate(names):
        cell.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 3 * number, 2, 3 * number + 1))
        cell.shapes(layout.layer(8, 2)).insert(db.DText(name, 1, 3 * number + 0.5))
    layout.write(str(path))
    return path


def netlist(path, ports):
    path.write_text("* extracted\n.subckt cell " + " ".join(ports[:2]) + "\n+ " + " ".join(ports[2:])
                    + "\nX1 a b c d sg13_lv_pmos w=1u l=1u\n.ends cell\n")
    return path


def test_every_port_labelled(tmp_path):
    gds = labelled(draw(tmp_path / "ports.gds", substrate_tie(0, 10)), ["A", "B", "VDD", "VSS"])
    values = figures(gds, "--netlist", str(netlist(tmp_path / "cell.spice", ["A", "B", "VDD", "VSS"])))
    assert values["unlabelled_ports"] == 0
    assert values["violations"] == 0


def test_unlabelled_port_counts(tmp_path):
    gds = labelled(draw(tmp_path / "ports.gds", substrate_tie(0, 10)), ["A", "VDD", "VSS"])
    values = figures(gds, "--netlist", str(netlist(tmp_path / "cell.spice", ["A", "B", "VDD", "VSS"])))
    assert values["unlabelled_ports"] == 1
    assert values["violations"] == 1


def test_netlist_without_the_cell_fails(tmp_path):
    gds = draw(tmp_path / "ports.gds", substrate_tie(0, 10))
    other = tmp_path / "other.spice"
    other.write_text(".subckt other A B\n.ends other\n")
    assert run(gds, "--netlist", str(other)).returncode != 0
    assert run(gds, "--netlist", str(tmp_path / "absent.spice")).returncode != 0
