import os
from pathlib import Path

import pytest

from clockwear.kitmodels import ModelError, device_model_names, oxide_thickness_nm, oxide_values

DEVICES = """\
.subckt nokit_nfet d g s b mult=1
.param l = 1 w = 1
Mnokit_nfet d g s b nokit_nfet_model l = {l} w = {w}
.ends nokit_nfet
.subckt nokit_pfet d g s b mult=1
Mnokit_pfet d g s b nokit_pfet_model l = {l} w = {w}
.ends nokit_pfet
.model nokit_nfet_model.0 nmos level = 54 lmin = 1.5e-07
+ toxe = {first} vth0 = 0.4
.model nokit_nfet_model.1 nmos level = 54 lmin = 5e-07
+ toxe = {second} vth0 = 0.4
.model nokit_pfet_model.0 pmos level = 54 toxe = 4.23e-09
"""

LIBRARY = """\
.lib tt
.include "devices.spice"
.endl tt
"""


def kit_models():
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is unset; the kit test reads the sky130A models under it"
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def small_kit(directory, first, second):
    (directory / "devices.spice").write_text(DEVICES.replace("{first}", first).replace("{second}", second))
    path = directory / "small.lib.spice"
    path.write_text(LIBRARY)
    return path


def test_kit_nfet():
    assert oxide_thickness_nm(kit_models(), "tt", "sky130_fd_pr__nfet_01v8") == pytest.approx(4.148, abs=1e-6)


def test_kit_pfet_hvt():
    assert oxide_thickness_nm(kit_models(), "tt", "sky130_fd_pr__pfet_01v8_hvt") == pytest.approx(4.23, abs=1e-6)


def test_kit_unknown_device():
    with pytest.raises(ModelError, match="no subcircuit nokit_nfet"):
        oxide_thickness_nm(kit_models(), "tt", "nokit_nfet")


def test_device_model_names():
    lines = DEVICES.splitlines()

    assert device_model_names(lines, "nokit_nfet") == ["nokit_nfet_model"]
    assert device_model_names(lines, "NOKIT_PFET") == ["nokit_pfet_model"]
    assert device_model_names(lines, "nokit_diode") == []


def test_oxide_values_of_bins():
    lines = [".model nokit_nfet_model.0 nmos toxe = 4.1e-09", ".model nokit_nfet_model.1 nmos toxe=4.1n",
             ".model nokit_nfet_modelx.0 nmos toxe = 9e-09"]

    assert oxide_values(lines, "nokit_nfet_model") == pytest.approx([4.1e-9, 4.1e-9], rel=1e-12)


def test_oxide_values_without_toxe():
    with pytest.raises(ModelError, match="states no toxe"):
        oxide_values([".model nokit_nfet_model.0 nmos level = 54 vth0 = 0.4"], "nokit_nfet_model")


def test_oxide_values_garbled_toxe():
    with pytest.raises(ModelError, match="gives toxe as"):
        oxide_values([".model nokit_nfet_model.0 nmos toxe = {tox_n}"], "nokit_nfet_model")


def test_small_kit(tmp_path):
    models = small_kit(tmp_path, "4.1e-09", "4.1e-09")

    assert oxide_thickness_nm(models, "tt", "nokit_nfet") == pytest.approx(4.1, rel=1e-12)
    assert oxide_thickness_nm(models, "tt", "nokit_pfet") == pytest.approx(4.23, rel=1e-12)


# bins may differ by 0.1% of the thicker one
@pytest.mark.parametrize("first, second", [
    ("4.1e-09", "4.1041e-09"),
    ("4.1041e-09", "4.1e-09"),
], ids=["thicker second", "thicker first"])
def test_bins_within_tolerance(tmp_path, first, second):
    models = small_kit(tmp_path, first, second)

    assert oxide_thickness_nm(models, "tt", "nokit_nfet") == pytest.approx(4.1, rel=2e-3)


@pytest.mark.parametrize("first, second", [
    ("4.1e-09", "4.1042e-09"),
    ("4.1042e-09", "4.1e-09"),
], ids=["thicker second", "thicker first"])
def test_bins_apart(tmp_path, first, second):
    models = small_kit(tmp_path, first, second)

    with pytest.raises(ModelError, match="bins state toxe"):
        oxide_thickness_nm(models, "tt", "nokit_nfet")


def test_small_kit_other_section(tmp_path):
    models = small_kit(tmp_path, "4.1e-09", "4.1e-09")

    with pytest.raises(ModelError, match="no subcircuit"):
        oxide_thickness_nm(models, "ff", "nokit_nfet")
