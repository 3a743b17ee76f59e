import argparse
import sys

import klayout.db as db

# LU.b of the kit's layout rules: every part of N+ active in the p-well lies within 20 um of a p tie.
# The kit's own deck flags only a diffusion that lies wholly beyond 20 um, so a long finger with one end
# near a tie passes there; this script measures each part.
LIMIT_UM = 20.0
STEP_UM = 0.01

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)


class LayoutError(Exception):
    pass


def read_top(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"can't read {path}: {error}") from None
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {name}")
        return layout, cell
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells; name one with --top")
    return layout, layout.cell(tops[0])


def shapes(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def regions(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    pwell = db.Region(cell.bbox()) - shapes(layout, cell, NWELL) - shapes(layout, cell, PWELL_BLOCK)
    n_active = (activ - psd - shapes(layout, cell, NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell
    return n_active, ties


def beyond(n_active, ties, distance_um, dbu):
    reach = ties.sized(round(distance_um / dbu))
    return n_active - reach


def largest_distance(n_active, ties, dbu):
    # smallest reach, on a 10 nm grid, that leaves no part of n_active uncovered
    low, high = 0, 1
    while not beyond(n_active, ties, high * STEP_UM, dbu).is_empty():
        low, high = high, high * 2
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(n_active, ties, middle * STEP_UM, dbu).is_empty():
            high = middle
        else:
            low = middle
    return high * STEP_UM


def main(argv=None):
    parser = argparse.ArgumentParser(description="largest distance from N+ active in the p-well to a p tie")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to measure; default the only top cell")
    args = parser.parse_args(argv)
    try:
        layout, cell = read_top(args.gds, args.top)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    n_active, ties = regions(layout, cell)
    if n_active.is_empty() or ties.is_empty():
        print(f"error: {args.gds} has no N+ active or no p tie in the p-well, so there is nothing to measure",
              file=sys.stderr)
        return 2
    far = list(beyond(n_active, ties, LIMIT_UM, layout.dbu).each())
    print(f"largest_um = {largest_distance(n_active, ties, layout.dbu):.2f}")
    print(f"beyond_limit = {len(far)}")
    for part in far:
        box = part.bbox().to_dtype(layout.dbu)
        print(f"beyond {LIMIT_UM:g} um: {box.width():.2f} x {box.height():.2f} um at "
              f"({box.center().x:.2f}, {box.center().y:.2f})")
    return 1 if far else 0


if __name__ == "__main__":
    sys.exit(main())
