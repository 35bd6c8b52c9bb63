import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

SCRIPT = ROOT / "layout" / "rules.py"
CASES = ROOT / "tests" / "cases"
CELL = "case"

# IHP SG13G2 drawing layers, typed from the kit's layer table
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


def load_cases(name):
    return json.loads((CASES / name).read_text())


def draw(shapes, path, cell=CELL):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(cell)
    for name, x0, y0, x1, y1 in shapes:
        layer, datatype = LAYERS[name]
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library.write_gds(path)
    return path


def run(path, *args):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *args],
                          capture_output=True, text=True, cwd=ROOT)


def printed(stdout):
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = (\S+)$", stdout, re.MULTILINE)}


def check(case, tmp_path):
    path = draw(case["shapes"], tmp_path / "case.gds")
    result = rules.figures(str(path), CELL)
    for name, expected in case["expect"].items():
        assert name in result, f"{case['name']}: {name} not measured"
        if expected == "inf":
            assert math.isinf(result[name]), case["name"]
        elif isinstance(expected, float):
            assert result[name] == pytest.approx(expected, abs=0.002), f"{case['name']}: {name}"
        else:
            assert result[name] == expected, f"{case['name']}: {name}"


@pytest.mark.parametrize("case", load_cases("rules_lub.json"), ids=lambda c: c["name"])
def test_lub(case, tmp_path):
    check(case, tmp_path)


@pytest.mark.parametrize("case", load_cases("rules_metal.json"), ids=lambda c: c["name"])
def test_wide_metal_space(case, tmp_path):
    check(case, tmp_path)


def test_metal_worst_absent_without_violation(tmp_path):
    case = next(c for c in load_cases("rules_metal.json") if c["name"] == "m1_space_0p23_beside_0p5")
    result = rules.figures(str(draw(case["shapes"], tmp_path / "case.gds")), CELL)
    assert "metal1_space_worst_um" not in result


@pytest.mark.parametrize("name, code", [
    ("nplus_at_19um", 0),
    ("nplus_at_21um", 1),
])
def test_exit_code_lub(name, code, tmp_path):
    case = next(c for c in load_cases("rules_lub.json") if c["name"] == name)
    done = run(draw(case["shapes"], tmp_path / "case.gds"), "--cell", CELL)
    assert done.returncode == code, done.stderr
    assert printed(done.stdout)["lub_worst_um"] == pytest.approx(case["expect"]["lub_worst_um"], abs=0.002)


@pytest.mark.parametrize("name, code", [
    ("m1_space_0p23_beside_0p5", 0),
    ("m1_space_0p21_beside_0p5", 1),
])
def test_exit_code_metal(name, code, tmp_path):
    case = next(c for c in load_cases("rules_metal.json") if c["name"] == name)
    done = run(draw(case["shapes"], tmp_path / "case.gds"), "--cell", CELL)
    assert done.returncode == code, done.stderr
    assert printed(done.stdout)["metal_space_violations"] == case["expect"]["metal_space_violations"]


def test_missing_file(tmp_path):
    done = run(tmp_path / "absent.gds", "--cell", CELL)
    assert done.returncode == 2
    assert "lub_violations" not in done.stdout


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n" * 20)
    assert run(path, "--cell", CELL).returncode == 2


def test_truncated_file(tmp_path):
    case = load_cases("rules_lub.json")[0]
    whole = draw(case["shapes"], tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert run(path, "--cell", CELL).returncode == 2


def test_missing_cell(tmp_path):
    case = load_cases("rules_lub.json")[0]
    assert run(draw(case["shapes"], tmp_path / "case.gds"), "--cell", "snesense_core").returncode == 2


@pytest.mark.parametrize("layer", ["Activ", "Metal1"])
def test_missing_layer(layer, tmp_path):
    case = load_cases("rules_lub.json")[0]
    shapes = [s for s in case["shapes"] if s[0] != layer]
    assert run(draw(shapes, tmp_path / "case.gds"), "--cell", CELL).returncode == 2


def test_layers_and_values_match_the_kit():
    decks = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"
    table = dict(re.findall(r"^(\w+) = get_polygons\((\d+, \d+)\)", (decks / "layers_def.drc").read_text(),
                            re.MULTILINE))
    kit = {name: tuple(int(v) for v in table[key].split(", ")) for name, key in [
        ("ACTIV", "activ_drw"), ("NSD_BLOCK", "nsd_block"), ("PSD", "psd_drw"), ("IND", "ind_drw"),
        ("NWELL", "nwell_drw"), ("PWELL_BLOCK", "pwell_block")]}
    assert kit == {name: getattr(rules, name) for name in kit}
    for name, key in [("metal1", "metal1_drw"), ("metal2", "metal2_drw"), ("metal3", "metal3_drw"),
                      ("metal4", "metal4_drw"), ("metal5", "metal5_drw"), ("topmetal2", "topmetal2_drw")]:
        assert rules.METALS[name] == tuple(int(v) for v in table[key].split(", "))
    values = json.loads((decks / "sg13g2_tech_default.json").read_text())
    values = {k: v for group in values.values() if isinstance(group, dict) for k, v in group.items()}
    assert rules.LUB_UM == values["LU_b"]
    assert rules.WIDE_RULES["metal1"] == [(values["M1_e_w"], values["M1_e_cr"], values["M1_e"]),
                                         (values["M1_f_w"], values["M1_f_cr"], values["M1_f"])]
    for name in ["metal2", "metal3", "metal4", "metal5"]:
        assert rules.WIDE_RULES[name] == [(values["Mn_e_w"], values["Mn_e_cr"], values["Mn_e"]),
                                         (values["Mn_f_w"], values["Mn_f_cr"], values["Mn_f"])]
    assert rules.WIDE_RULES["topmetal2"] == [(values["TM2_bR_w"], values["TM2_bR_cr"], values["TM2_bR"])]
