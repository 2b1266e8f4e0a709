"""LEF: committed equals regenerated; every pin rectangle lies on labelled Metal1."""
import klayout.db as db

from omtic import lef, views


def test_committed_views_equal_regenerated(tpl, lib, gds):
    for name, text in views.render(tpl, gds, list(lib.values())).items():
        committed = (views.VIEWS / name).read_text()
        assert committed == text, f"views/{name} differs from a fresh build: run `make cells` and commit"


def test_lef_pins_on_labelled_metal1(tpl, lib, gds):
    ly = db.Layout()
    ly.read(str(gds))
    text = (views.VIEWS / f"{tpl.library}.lef").read_text()
    assert len(lef.parse_pins(text)) >= 2 * len(lib)
    assert lef.check(text, ly) == []


def test_lef_check_catches_a_moved_pin(tpl, gds):
    """Damaged copy: inv_1's A rectangle moved 1 um right, off its shape."""
    ly = db.Layout()
    ly.read(str(gds))
    text = (views.VIEWS / f"{tpl.library}.lef").read_text()
    start = text.index("MACRO inv_1")
    pin = text.index("  PIN A", start)
    rect = text.index("RECT ", pin)
    end = text.index(" ;", rect)
    x1, y1, x2, y2 = map(float, text[rect + 5:end].split())
    moved = text[:rect] + f"RECT {x1 + 1:.3f} {y1} {x2 + 1:.3f} {y2}" + text[end:]
    bad = lef.check(moved, ly)
    assert len(bad) == 1 and bad[0].startswith("inv_1/A:")


def test_lef_classes(tpl):
    text = (views.VIEWS / f"{tpl.library}.lef").read_text()
    for cell, cls in [("tap", "CORE WELLTAP"), ("tiehi", "CORE TIEHIGH"), ("tielo", "CORE TIELOW"),
                      ("fill_1", "CORE SPACER"), ("inv_1", "CORE")]:
        assert f"MACRO {cell}\n  CLASS {cls} ;" in text
    assert f"SITE {tpl['site']['name']}\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.48 BY 3.36 ;" in text
