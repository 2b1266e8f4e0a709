"""omtic command line."""
import argparse
import sys
import time

from . import BUILD, OmticError, cells, kit, template, views


def cmd_cells(args):
    tpl = template.load(args.template)
    kit.root()
    chosen = cells.select(args.cell)
    t0 = time.time()
    gds = BUILD / tpl.name / "cells.gds"
    times = cells.build(tpl, chosen, gds)
    texts = views.render(tpl, gds, chosen)
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    for c in chosen:
        b = ly.cell(c.name).bbox_per_layer(ly.find_layer(189, 4))
        w, h = b.width() * ly.dbu, b.height() * ly.dbu
        print(f"{c.name:10s} {w:5.2f} x {h:.2f} um  {w * h:6.2f} um2  {c.lef_class():13s} built in {times[c.name]:.3f} s")
    if args.cell:
        print(f"views/ not written (only for the whole library); GDS: {gds}")
    else:
        views.write(texts)
        print(f"wrote {', '.join('views/' + n for n in texts)}")
    print(f"{len(chosen)} cells in {time.time() - t0:.1f} s; GDS: {gds}")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="omtic", description="omtic standard cells for IHP SG13G2")
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("cells", help="build the cells, write LEF, tracks, tap pitch and area table")
    p.add_argument("--template", default="t336")
    p.add_argument("cell", nargs="*", help="cells to build (default: all)")
    p.set_defaults(func=cmd_cells)
    args = ap.parse_args(argv)
    try:
        args.func(args)
    except OmticError as e:
        print(f"omtic: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
