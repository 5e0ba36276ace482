"""Tests of the layout pictures (larvix.layout.picture)."""
import klayout.db as db
import pytest

from larvix.layout import picture
from larvix.layout.pcells import LAYERS, TEXT, LayoutError


def small_layout(path, reverse=False):
    """A leaf cell placed six times at offsets off the pixel grid, in either order."""
    ly = db.Layout()
    ly.dbu = 0.001
    leaf = ly.create_cell("leaf")
    leaf.shapes(ly.layer(*LAYERS["Metal1"])).insert(db.Box(0, 0, 1230, 770))
    leaf.shapes(ly.layer(*LAYERS["Via1"])).insert(db.Box(310, 210, 500, 400))
    leaf.shapes(ly.layer(*LAYERS["Metal2"])).insert(db.Box(200, 100, 1100, 650))
    top = ly.create_cell("top")
    places = [db.Trans(1370 * i + 37 * i * i, 910 * (i % 2) + 53 * i) for i in range(6)]
    for place in reversed(places) if reverse else places:
        top.insert(db.CellInstArray(leaf.cell_index(), place))
    top.shapes(ly.layer(*TEXT["Metal1"])).insert(db.Text("OUT", db.Trans(400, 300)))
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


def test_a_layout_draws_to_the_same_bytes_twice(tmp_path):
    gds = small_layout(tmp_path / "cell.gds")
    picture.picture(gds, tmp_path / "first.png", width=300)
    picture.picture(gds, tmp_path / "second.png", width=300)
    first = (tmp_path / "first.png").read_bytes()
    assert first[:8] == b"\x89PNG\r\n\x1a\n"
    assert first == (tmp_path / "second.png").read_bytes()


def test_instance_order_leaves_the_picture_alone(tmp_path, monkeypatch):
    forward = small_layout(tmp_path / "forward" / "cell.gds")
    backward = small_layout(tmp_path / "backward" / "cell.gds", reverse=True)

    def drawn(gds, name):
        picture.picture(gds, tmp_path / name, width=300)
        return (tmp_path / name).read_bytes()

    assert drawn(forward, "forward.png") == drawn(backward, "backward.png")
    # the layout is one that klayout's bitmap cache draws differently in the two orders
    monkeypatch.setitem(picture.RENDER, "bitmap-caching", "true")
    assert drawn(forward, "forward_cached.png") != drawn(backward, "backward_cached.png")


def test_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(LayoutError, match="missing layout"):
        picture.picture(tmp_path / "none.gds", tmp_path / "x.png")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(LayoutError, match="cannot read layout"):
        picture.picture(garbled, tmp_path / "x.png")
    assert not (tmp_path / "x.png").exists()


def test_name_generator_refuses_a_file_that_is_not_a_png(tmp_path):
    text = tmp_path / "notes.png"
    text.write_bytes(b"GIF89a, not a PNG")
    with pytest.raises(LayoutError, match="not a PNG"):
        picture.name_generator(text, "x")
    assert text.read_bytes() == b"GIF89a, not a PNG"
