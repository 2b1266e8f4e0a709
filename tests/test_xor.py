"""No cell of ours equals a kit cell in Activ, GatPoly and Metal1."""
import klayout.db as db

from omtic import kit, verify


def test_no_cell_equal_to_a_kit_cell(lib, gds):
    assert verify.xor_equal(gds, list(lib), kit.stdcell_gds()) == []


def test_xor_finds_a_copied_kit_cell(tmp_path, gds):
    """The check can fail: a kit cell copied in under our name is found equal."""
    ly = db.Layout()
    ly.read(str(kit.stdcell_gds()))
    src = ly.cell("sg13g2_inv_1")
    src.name = "inv_1"
    keep = {src.cell_index()} | set(src.called_cells())
    for c in list(ly.each_cell()):
        if c.cell_index() not in keep:
            ly.delete_cell(c.cell_index())
    path = tmp_path / "copied.gds"
    ly.write(str(path))
    assert verify.xor_equal(path, ["inv_1"], kit.stdcell_gds()) == [("inv_1", "sg13g2_inv_1")]
