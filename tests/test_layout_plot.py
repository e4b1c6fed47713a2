import pytest

from whetra import layout_plot


def test_missing_gds_is_refused(tmp_path):
    with pytest.raises(layout_plot.LayoutPlotError):
        layout_plot.render(tmp_path / "absent.gds", tmp_path / "absent.png")


def test_empty_gds_is_refused(tmp_path):
    gds = tmp_path / "empty.gds"
    gds.write_bytes(b"")
    with pytest.raises(layout_plot.LayoutPlotError):
        layout_plot.render(gds, tmp_path / "empty.png")


def test_missing_folder_is_refused(tmp_path):
    gds = tmp_path / "one.gds"
    gds.write_bytes(b"x")
    with pytest.raises(layout_plot.LayoutPlotError):
        layout_plot.render(gds, tmp_path / "absent" / "one.png")


def test_missing_kit_is_refused(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(layout_plot.LayoutPlotError):
        layout_plot.layer_properties()


def test_one_box_is_drawn(tmp_path):
    import klayout.db as db
    import klayout.lay as lay

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("box")
    metal = layout.layer(68, 20)
    top.shapes(metal).insert(db.Box(0, 0, 10000, 5000))
    gds = tmp_path / "box.gds"
    layout.write(str(gds))

    png = tmp_path / "box.png"
    layout_plot.render(gds, png, 200, 100)
    image = lay.PixelBuffer.read_png(str(png))
    assert (image.width(), image.height()) == (200, 100)
    colours = {image.pixel(x, y) & 0xFFFFFF for x in range(0, 200, 5) for y in range(0, 100, 5)}
    assert len(colours) > 1
