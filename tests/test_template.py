import os
import pathlib
import re

import pytest

from herecov.cells import draw
from herecov.cells import template as t

ROOT = pathlib.Path(__file__).resolve().parents[1]

# template key, value just past the rule, value at the rule, rule the check names
LIMITS = [
    ("VSS_RAIL", (0.09, 0.245), (0.09, 0.25), "M1.a"),
    ("PCK_RAIL", (3.87, 4.025), (3.87, 4.03), "M1.a"),
    ("PCK_RAIL", (3.875, 4.115), (3.87, 4.11), "M1.b"),
    ("VSS_RAIL", (-0.005, 0.33), (0.0, 0.33), "inside"),
    ("VDC_RAIL", (0.52, 0.715), (0.52, 0.72), "Mn.a"),
    ("VDC_RAIL", (0.515, 0.72), (0.52, 0.72), "Mn.b"),
    ("NARROW_VIA_TRACK", 1.03, 1.05, "tracks"),
    ("NWELL", (2.40, 3.015), (2.40, 3.02), "NW.a"),
    ("NWELL", (2.405, 4.20), (2.40, 4.20), "NW.c"),
    ("PMOS_BOTTOM", 2.705, 2.71, "NW.c"),
    ("NMOS_BOTTOM", 0.305, 0.31, "NW.d"),
    ("NMOS_BOTTOM", 0.485, 0.49, "M1.b"),
    ("TAP_SPACING", 40.01, 40.0, "LU.a"),
]


def test_template_is_clean():
    assert t.violations() == []


@pytest.mark.parametrize("key, past, at, rule", LIMITS)
def test_each_rule_fails_just_past_its_limit(key, past, at, rule):
    assert any(line.startswith(rule) for line in t.violations({key: past})), t.violations({key: past})
    assert not any(line.startswith(rule) for line in t.violations({key: at}))


def test_nwells_of_two_rows_keep_their_distance():
    assert any(line.startswith("NW.b1") for line in t.violations({"NWELL": (1.795, 4.20), "PMOS_BOTTOM": 2.71}))
    assert not any(line.startswith("NW.b1") for line in t.violations({"NWELL": (1.80, 4.20)}))


def test_off_grid_and_odd_height_fail():
    assert any(line.startswith("grid") for line in t.violations({"NMOS_BOTTOM": 0.602}))
    assert any(line.startswith("height") for line in t.violations({"HEIGHT": 4.0}))


def test_nm_refuses_off_grid_values():
    assert t.nm(0.605) == 605
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        t.nm(0.6051)


def test_site_lef_agrees_with_the_template():
    text = (ROOT / "lef" / "herecov_site.lef").read_text()
    size = re.search(r"SITE herecov_site.*?SIZE ([\d.]+) BY ([\d.]+) ;", text, re.S)
    assert size, "no SITE herecov_site with a SIZE"
    assert (float(size[1]), float(size[2])) == (t.SITE_WIDTH, t.HEIGHT)
    assert "SYMMETRY Y ;" in text and "CLASS CORE ;" in text


def test_cell_lefs_sit_on_the_site():
    for path in sorted((ROOT / "lef").glob("pfal_*.lef")):
        text = path.read_text()
        width, height = map(float, re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text).groups())
        assert height == t.HEIGHT, path.name
        assert abs(width / t.SITE_WIDTH - round(width / t.SITE_WIDTH)) < 1e-9, path.name
        assert f"SITE {t.SITE_NAME} ;" in text, path.name


def test_kit_tracks_match_the_template():
    tech = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    text = tech.read_text()
    pitch = {name: float(value) for name, value in re.findall(r"LAYER (Metal\d)\s.*?PITCH\s+([\d.]+)", text, re.S)}
    assert pitch["Metal1"] == t.TRACK_PITCH
    assert pitch["Metal2"] == t.SITE_WIDTH


def test_layers_follow_the_ihp_gdsfactory_map():
    import importlib.util

    import yaml

    spec = importlib.util.find_spec("ihp")
    assert spec and spec.submodule_search_locations, "ihp-gdsfactory is not installed"
    views = yaml.safe_load((pathlib.Path(spec.submodule_search_locations[0]) / "layers.yaml").read_text())["LayerViews"]
    kit = {name: tuple(entry["layer"]) for name, entry in views.items() if "layer" in entry}
    names = {
        "Activ": "Activdrawing", "GatPoly": "GatPolydrawing", "Cont": "Contdrawing",
        "Metal1": "Metal1drawing", "Metal1.pin": "Metal1pin", "Metal1.text": "Metal1text",
        "Via1": "Via1drawing", "Metal2": "Metal2drawing", "Metal2.pin": "Metal2pin", "Metal2.text": "Metal2text",
        "pSD": "pSDdrawing", "NWell": "NWelldrawing", "NWell.pin": "NWellpin", "prBoundary": "prBoundaryboundary",
    }
    assert set(names) == set(draw.LAYERS)
    for ours, theirs in names.items():
        assert draw.LAYERS[ours] == kit[theirs], ours
