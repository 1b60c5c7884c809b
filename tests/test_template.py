import os
import pathlib
import re

import pytest

from herecov.cells import draw
from herecov.cells import template as t

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Changes that take the template just past one check and exactly to its limit, with the start of
# the only line that check writes. Where moving one value would trip a second check, the case
# moves the neighbouring values out of the way in both of its settings.
LOWER_PCK = {"PCK_RAIL": (3.855, 4.015)}
HIGHER_VSS = {"VSS_RAIL": (0.185, 0.345), "VDC_RAIL": (0.575, 0.775), "NARROW_VIA_TRACK": 1.47}
HIGHER_NARROW_TRACK = {"NARROW_VIA_TRACK": 1.47}
LIMITS = [
    ({"VSS_RAIL": (0.09, 0.245)}, {"VSS_RAIL": (0.09, 0.25)}, "M1.a: VSS rail width"),
    ({"PCK_RAIL": (3.87, 4.025)}, {"PCK_RAIL": (3.87, 4.03)}, "M1.a: PCK rail width"),
    ({"PCK_RAIL": (3.875, 4.115)}, {"PCK_RAIL": (3.87, 4.11)}, "M1.b: PCK rail to the VSS rail of the row above"),
    (LOWER_PCK | {"VSS_RAIL": (-0.005, 0.33)}, LOWER_PCK | {"VSS_RAIL": (0.0, 0.33)},
     "inside: VSS rail to the lower cell edge"),
    (HIGHER_VSS | {"PCK_RAIL": (3.965, 4.205)}, HIGHER_VSS | {"PCK_RAIL": (3.96, 4.20)},
     "inside: PCK rail to the upper cell edge"),
    ({"VDC_RAIL": (0.52, 0.715)}, {"VDC_RAIL": (0.52, 0.72)}, "Mn.a: VDC rail width"),
    ({"VDC_RAIL": (0.515, 0.72)}, {"VDC_RAIL": (0.52, 0.72)}, "Mn.b: Metal2 pad of a Via1 on the VSS rail to VDC"),
    ({"VDC_RAIL": (0.52, 0.745)}, {"VDC_RAIL": (0.52, 0.74)}, "Mn.b: narrow Via1 pad on the 1.050 um track to VDC"),
    (HIGHER_NARROW_TRACK | {"VDC_RAIL": (0.92, 1.12)}, HIGHER_NARROW_TRACK | {"VDC_RAIL": (0.915, 1.115)},
     "Mn.b: Via1 pad on the lowest pin track to VDC"),
    (HIGHER_NARROW_TRACK | {"VDC_RAIL": (0.92, 1.12), "PIN_TRACKS": t.PIN_TRACKS[::-1]},
     HIGHER_NARROW_TRACK | {"VDC_RAIL": (0.915, 1.115), "PIN_TRACKS": t.PIN_TRACKS[::-1]},
     "Mn.b: Via1 pad on the lowest pin track to VDC"),
    ({"NARROW_VIA_TRACK": 1.055}, {"NARROW_VIA_TRACK": 1.05}, "tracks: pin track 1.055 um"),
    ({"PIN_TRACKS": (1.475, 1.89, 2.31, 2.73, 3.15)}, {"PIN_TRACKS": (1.47, 1.89, 2.31, 2.73, 3.15)},
     "tracks: pin track 1.475 um"),
    ({"HEIGHT": 4.205}, {"HEIGHT": 4.20}, "height: 4.205 um"),
    ({"NWELL": (2.40, 3.015)}, {"NWELL": (2.40, 3.02)}, "NW.a: n-well height"),
    ({"NWELL": (1.795, 4.20)}, {"NWELL": (1.80, 4.20)}, "NW.b1: p-well between the n-wells of two rows"),
    ({"NWELL": (2.405, 4.20)}, {"NWELL": (2.40, 4.20)}, "NW.c: n-well enclosure of the PMOS band"),
    ({"PMOS_BOTTOM": 2.705}, {"PMOS_BOTTOM": 2.71}, "NW.c: n-well enclosure of the PMOS band"),
    ({"NWELL": (2.40, 4.495)}, {"NWELL": (2.40, 4.49)}, "NW.d: NMOS band to the n-well of the row below"),
    ({"NMOS_BOTTOM": 0.485}, {"NMOS_BOTTOM": 0.49}, "M1.b: NMOS contact strip to the VSS rail"),
    ({"TAP_SPACING": 40.01}, {"TAP_SPACING": 40.0}, "LU.a: room left under the latch-up distance"),
]


def test_template_is_clean():
    assert t.violations() == []


@pytest.mark.parametrize("past, at, message", LIMITS)
def test_each_check_fires_alone_just_past_its_limit(past, at, message):
    found = t.violations(past)
    assert len(found) == 1 and found[0].startswith(message), found
    assert t.violations(at) == []


# An NMOS band this low also brings its contact strip too close to the VSS rail, so NW.d cannot
# fire alone here. The n-well ends at the upper cell edge or below it, so none reaches the row above.
@pytest.mark.parametrize("well_top", [4.20, 4.00])
def test_nmos_band_keeps_its_distance_from_the_cell_edge(well_top):
    found = t.violations({"NMOS_BOTTOM": 0.305, "NWELL": (2.40, well_top)})
    assert any(line.startswith("NW.d: NMOS band to the n-well of the row below is 0.305 um") for line in found), found
    assert not any(line.startswith("NW.d") for line in t.violations({"NMOS_BOTTOM": 0.31, "NWELL": (2.40, well_top)}))


GRID_VALUES = [(key, None) for key in ("SITE_WIDTH", "TRACK_PITCH", "HEIGHT", "NMOS_BOTTOM", "PMOS_BOTTOM",
                                       "NARROW_VIA_TRACK")]
GRID_VALUES += [(key, index) for key in ("VSS_RAIL", "PCK_RAIL", "VDC_RAIL", "NWELL") for index in (0, 1)]
GRID_VALUES += [("PIN_TRACKS", index) for index in range(len(t.PIN_TRACKS))]


@pytest.mark.parametrize("key, index", GRID_VALUES)
def test_every_number_one_nanometre_off_the_grid_fails(key, index):
    value = t.values()[key]
    if index is None:
        moved = shifted = round(value + 0.001, 3)
    else:
        shifted = round(value[index] + 0.001, 3)
        moved = value[:index] + (shifted,) + value[index + 1:]
    assert f"grid: {shifted} um is off the 5 nm grid" in t.violations({key: moved})


def test_off_grid_and_odd_height_fail():
    assert any(line.startswith("grid") for line in t.violations({"NMOS_BOTTOM": 0.602}))
    assert any(line.startswith("height") for line in t.violations({"HEIGHT": 4.0}))


@pytest.mark.parametrize("change, error", [
    ({"VDC_RAILS": (0.52, 0.72)}, KeyError),
    ({"VDC_RAIL": (0.52,)}, ValueError),
    ({"NWELL": (2.40, 4.20, 4.40)}, ValueError),
    ({"PIN_TRACKS": ()}, ValueError),
    ({"HEIGHT": "4.20"}, TypeError),
])
def test_unknown_or_garbled_values_are_refused(change, error):
    with pytest.raises(error):
        t.violations(change)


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
