"""Two rules of the kit that the sign-off's run of the kit's DRC deck does not flag, measured on
each drawn block given; exits 1 if any item is found, and on any error.

TM2.bR  TopMetal2 lines of which one is wider than 5.0 um, running side by side for more than
        50.0 um, are at least 5.0 um apart. The kit's deck takes the space from a derived copy of
        the wide lines that overlaps the metal itself and reports nothing, so the space is taken
        here on the metal and kept where one of its two edges lies on a wide line.
LU.b    Every part of N+ active outside NWell lies within 20.0 um of a substrate tie (P+ active
        outside NWell). The kit's deck passes a device of which any part is that near; here the
        ties are grown by a 64-sided polygon inside the 20 um circle, so a part reported is
        farther than 19.97 um from every tie.
"""
import math
import sys

import klayout.db as db

LAYERS = {'Activ': (1, 0), 'pSD': (14, 0), 'NWell': (31, 0), 'TopMetal2': (134, 0), 'IND': (27, 0)}
TM2_BR_SPACE, TM2_BR_WIDTH, TM2_BR_RUN = 5.0, 5.0, 50.0
LU_B_REACH = 20.0


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def tm2_br(layout, cell):
    """Places of TopMetal2 spaces under 5 um between lines that run side by side over 50 um,
    one of them over 5 um wide."""
    dbu = layout.dbu
    metal = region(layout, cell, 'TopMetal2') - region(layout, cell, 'IND')
    half = round(TM2_BR_WIDTH / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    on_wide = wide.sized(1)
    pairs = metal.space_check(round(TM2_BR_SPACE / dbu), False, db.Metrics.Euclidian, None,
                              round(TM2_BR_RUN / dbu) + 1, None)
    found = []
    for pair in pairs.each():
        if any(not db.Edges([edge]).inside_part(on_wide).is_empty() for edge in (pair.first, pair.second)):
            found.append(pair.bbox().center().to_dtype(dbu))
    return found


def lu_b(layout, cell):
    """Places of N+ active outside NWell that lie farther than 20 um from every substrate tie."""
    dbu = layout.dbu
    active, psd, nwell = (region(layout, cell, name) for name in ('Activ', 'pSD', 'NWell'))
    n_active = active - psd - nwell
    ties = (active & psd) - nwell
    reach = LU_B_REACH / dbu
    circle = db.Polygon([db.Point(round(reach * math.cos(2 * math.pi * k / 64)),
                                  round(reach * math.sin(2 * math.pi * k / 64))) for k in range(64)])
    return [part.bbox().center().to_dtype(dbu) for part in (n_active - ties.minkowski_sum(circle)).each()]


def main(paths):
    if not paths:
        sys.exit('usage: rules.py BLOCK.gds ...')
    failed = False
    for path in paths:
        layout = db.Layout()
        layout.read(path)
        cell = layout.top_cell()
        for rule, check, text in (
                ('TM2.bR', tm2_br, 'TopMetal2 space under 5.0 um beside a line wider than 5.0 um, '
                 'over a run of more than 50.0 um'),
                ('LU.b', lu_b, 'N+ active outside NWell farther than 20.0 um from a substrate tie')):
            places = check(layout, cell)
            where = ', '.join(f'({p.x:.3f}, {p.y:.3f})' for p in places)
            print(f'{cell.name} {rule}: {len(places)} of {text}' + (f' at {where}' if places else ''))
            failed = failed or bool(places)
    sys.exit(1 if failed else 0)


if __name__ == '__main__':
    main(sys.argv[1:])
