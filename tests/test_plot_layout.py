import pathlib
import sys

import klayout.db as db
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "doc"))
import plot_layout  # noqa: E402


@pytest.mark.parametrize("box, size", [
    (db.DBox(0, 0, 400, 100), (1600, 400)),
    (db.DBox(0, 0, 100, 400), (400, 1600)),
    (db.DBox(-50, -50, 50, 50), (1600, 1600)),
])
def test_longer_side_sets_the_size(box, size):
    assert plot_layout.image_size(box, 1600) == size


def test_empty_layout_fails():
    with pytest.raises(ValueError, match="empty"):
        plot_layout.image_size(db.DBox(), 1600)


def test_missing_gds_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(RuntimeError, match="lugmix_nothing.gds"):
        plot_layout.main("lugmix_nothing")
    assert not (tmp_path / "doc" / "lugmix_nothing_layout.png").exists()
