from pathlib import Path

import pytest

from clockwear.config import Config, ConfigError

CASE = Path(__file__).parent / "cases" / "clockwear.toml"


def copy_case(tmp_path, old=None, new=None):
    text = CASE.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "clockwear.toml"
    path.write_text(text)
    return path


def test_case_loads(tmp_path):
    config = Config(copy_case(tmp_path))

    assert config.cells == ["sky130_fd_sc_hd__nor2_1"]
    assert config.corner("tt_025C_1v80").vdd == 1.8
    assert config.build == tmp_path / "build"


def test_missing_file(tmp_path):
    missing = tmp_path / "absent.toml"

    with pytest.raises(ConfigError, match="absent.toml"):
        Config(missing)


def test_characterised_cell_not_extracted(tmp_path):
    path = copy_case(tmp_path, 'characterised = ["sky130_fd_sc_hd__nor2_1"]',
                     'characterised = ["sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__a21oi_2"]')

    with pytest.raises(ConfigError, match="a21oi_2"):
        Config(path)


def test_unknown_corner(tmp_path):
    config = Config(copy_case(tmp_path))

    with pytest.raises(ConfigError, match="ff_nokit"):
        config.corner("ff_nokit")
