"""The validate step against its pending list: the review draws are a score, the fixed list the gate."""
from pathlib import Path

import pytest

from clockwear import cli, unseen

from test_config import AGED
from test_unseen import KEY, POINT, SURVIVOR

CASES = Path(__file__).parent / "cases"
MISS = "delay -6.00% (-6.00 ps, bound 5.00 ps)"


def project(tmp_path, pending):
    text = (CASES / "clockwear.toml").read_text() + AGED
    text = text.replace('unseen = "tests/cases/unseen_shifts.toml"', 'unseen = "fixed.toml"')
    text = text.replace('review_draws = "tests/cases/review_draws.toml"', 'review_draws = "draws.toml"')
    text = text.replace('pending = "signoff/pending"', 'pending = "pending"')
    (tmp_path / "clockwear.toml").write_text(text)
    (tmp_path / "fixed.toml").write_text(POINT)
    (tmp_path / "draws.toml").write_text(SURVIVOR)
    (tmp_path / "pending").write_text(pending)
    return tmp_path / "clockwear.toml"


def fake_run(survivor_error_ps, fixed_passes=True):
    """Every fixed point's delay 1 ps off (or 6 ps), the survivor's off by the given error, against 100 ps."""
    def run_unseen(config, pool, corner, cells, entries):
        rows = []
        for entry in entries:
            error = survivor_error_ps if "seed" in entry else 1.0 if fixed_passes else 6.0
            rows += unseen.compare(entry, (0, 0, "fall"), "negative_unate",
                                   {"delay": (100.0 + error) * 1e-3, "slew": 0.101}, {"delay": 0.1, "slew": 0.1},
                                   (5.0, 2.0))
        return rows
    return run_unseen


@pytest.mark.parametrize("error_ps, pending, passes", [
    (-6.0, f"{KEY}  {MISS}; the fresh table's last slew interval\n", True),
    (-6.0, "clockwear:mapping  not built\n", False),
    (-2.0, f"{KEY}  {MISS}\n", False),
    (-2.0, "clockwear:mapping  not built\n", True),
])
def test_the_step_fails_where_the_pending_list_disagrees(tmp_path, monkeypatch, capsys, error_ps, pending, passes):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    monkeypatch.setattr(unseen, "run_unseen", fake_run(error_ps))
    monkeypatch.setattr(unseen, "plot_histograms", lambda rows, corner, path: None)

    status = cli.main(["validate", "--config", str(project(tmp_path, pending)), "--workers", "1"])

    assert (status == 0) is passes
    if not passes:
        assert "review draws" in capsys.readouterr().err


def test_a_fixed_point_that_misses_fails_even_when_listed(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    monkeypatch.setattr(unseen, "run_unseen", fake_run(-2.0, fixed_passes=False))
    monkeypatch.setattr(unseen, "plot_histograms", lambda rows, corner, path: None)
    path = project(tmp_path, "clockwear:unseen:nor2_1-drawn-7  delay -6.00%\n")

    assert cli.main(["validate", "--config", str(path), "--workers", "1"]) == 1
    assert "1 unseen-shift values miss the bound" in capsys.readouterr().err


def test_a_missing_review_list_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    monkeypatch.setattr(unseen, "run_unseen", fake_run(-2.0))
    path = project(tmp_path, "")
    (tmp_path / "draws.toml").unlink()

    assert cli.main(["validate", "--config", str(path), "--workers", "1"]) == 1
    assert "draws.toml" in capsys.readouterr().err
