"""Draws the detector (rectifier and reference halves) into build/gds/detector.gds."""
import sys

from drawing import Drawing, write

PITCH = 1.6         # resistor column pitch
HALF = 26.4         # the reference half is the rectifier moved right by this much
DIODE_PITCH = 2.2   # diode row: dummy, XMP, dummy, XMN, dummy
TOP = 52.4          # top of the vss strap
BOTTOM = -14.0      # bottom of the vss strap
RIGHT = 52.5        # right edge of the block
SEGMENTS = 6        # the 300 um bias resistor in 50 um pieces
ROUTE = (-3.0, -2.7)  # ap routes from the halves to the diodes


def half(d, x0, reference):
    """One half at x0. The reference half's tap MIM has its top plate on vss."""
    R = d.rect

    def at(box):
        return (box[0] + x0, box[1], box[2] + x0, box[3])

    # vss spine on Metal5 along the left side
    spine = at((-1.6, 0.4, -0.6, TOP))
    R('Metal5', *spine)

    # tap bypass CAP at the bottom, tap MIM above it
    d.mim(5, x0 + 3.6, 1.0)
    R('Metal5', *at((-1.6, 0.4, 3.2, 1.6)))
    d.mim(8, x0 + 0.6, 10.0)
    strap = at((-2.6, 11.5, 1.5, 16.5))
    R('TopMetal1', *strap)
    if reference:
        # top plate to the spine
        d.cuts('TopVia1', spine[0], 12.0, spine[2], 16.0, 0.42, 0.42, 0.29)

    # tap resistor, bottom end on ap, top end on tp
    d.rppd(0.5, 9.5, x0 + 10.6, 1.0)
    d.stack(*at((10.4, 10.63, 11.3, 11.63)), 'Metal1', 'Metal5')
    R('Metal5', *at((9.0, 10.63, 11.3, 11.63)))

    # ap: CAP's plate through one TopVia1, both resistor ends, and the drop to the diode.
    # ap sets how much RF reaches the diode, so its landing is kept to minimum sizes.
    R('TopMetal1', *at((8.0, 0.98, 10.63, 2.62)))
    R('TopVia1', *at((9.79, 1.45, 10.21, 1.87)))
    d.stack(*at((9.69, 1.35, 10.31, 1.97)), 'Metal1', 'Metal5')
    _, rf1_high = d.rppd(0.5, 48, x0 + 10.6 + PITCH, 1.0)
    R('Metal1', *at((9.69, 0.57, 10.31, 1.97)))
    R('Metal1', *at((9.69, 0.57, 12.68, 0.87)))
    drop = at((9.85, ROUTE[0], 10.15, 1.97))
    R('Metal2', *drop)

    # bias resistor in series pieces, fp at the top of the first, vss at the top of the last
    x = x0 + 10.6 + 2 * PITCH
    ends = [d.rppd(0.5, 300 // SEGMENTS, x + k * PITCH, -1.0) for k in range(SEGMENTS)]
    for k in range(SEGMENTS - 1):
        a, b = ends[k][k % 2 == 1], ends[k + 1][k % 2 == 1]
        R('Metal1', a[0], a[1], b[2], b[3])
    vss_end = ends[-1][1]
    R('Metal1', vss_end[0], vss_end[1], vss_end[2], TOP - 1.5)
    d.stack(vss_end[0] - 0.2, TOP - 2.0, vss_end[2] + 0.2, TOP - 1.0, 'Metal1', 'Metal5')

    # fp: first filter resistor, bias resistor, second filter resistor, CF1
    rf2_low, rf2_high = d.rppd(0.5, 48, x + SEGMENTS * PITCH, 1.0)
    fp = ends[0][1]
    R('Metal1', rf1_high[0], fp[1], fp[2], fp[3])
    R('Metal2', x0 + 9.6, 49.0, rf2_high[2], 49.56)
    for head in (rf1_high, fp, rf2_high):
        d.cuts('Via1', *head, 0.19, 0.29, 0.05)
    d.mim(4, x0 + 4.6, 44.6)
    R('Metal5', *at((-1.6, 44.0, 4.2, 45.0)))
    R('Metal5', *at((4.0, 49.0, 6.0, TOP)))
    R('TopMetal1', *at((8.0, 46.8, 11.3, 48.62)))
    R('Metal5', *at((9.45, 46.8, 11.3, 49.56)))
    d.cuts('TopVia1', *at((9.45, 46.8, 11.3, 48.62)), 0.42, 0.42, 0.42)
    d.stack(*at((9.6, 48.2, 11.3, 49.56)), 'Metal2', 'Metal5')

    # det_p: riser over the second filter resistor from its bottom end, to CF2 below CF1.
    # CF2 is kept away from the diode row: Magic does not take a MIM's bottom plate as a
    # shield, and a top plate beside the row coupled into the diode under it.
    riser = (rf2_low[0] - 0.07, rf2_low[1] - 0.3, rf2_low[0] + 0.73, TOP + 1.2)
    d.stack(riser[0], riser[1], riser[2], rf2_low[3], 'Metal1', 'Metal4')
    R('Metal4', *riser)
    d.pin('Metal4', 'det_n' if reference else 'det_p', riser[0], TOP + 0.4, riser[2], TOP + 1.2)
    d.mim(5.2, x0 + 3.4, 36.0)
    R('Metal5', *at((-1.6, 35.4, 3.0, 36.4)))
    R('TopMetal1', *at((8.0, 37.2, 11.3, 39.2)))
    R('Metal5', *at((9.45, 37.0, 11.3, 39.4)))
    d.cuts('TopVia1', *at((9.45, 37.2, 11.3, 39.2)), 0.42, 0.42, 0.42)
    d.stack(*at((9.6, 37.8, 11.3, 38.6)), 'Metal4', 'Metal5')
    R('Metal4', x0 + 9.6, 37.8, riser[2], 38.6)
    return {'drop': drop, 'strap': strap}


def diodes(d, p_drop, n_drop):
    """Dummy, XMP, dummy, XMN, dummy in one orientation over a substrate tie.

    Both diodes have the same dummy at the same distance on either side."""
    R = d.rect
    y = -8.0
    # ap routes above the row, mirror images of one length
    source = (p_drop[0] + n_drop[2]) / 2 - DIODE_PITCH
    x_first = source - 0.15 - DIODE_PITCH
    tap = (x_first - 0.25, y - 3.3, x_first + 4 * DIODE_PITCH + 1.43, y - 2.52)
    d.tie(tap[0], tap[2], tap[1])
    R('Metal1', tap[0] + 0.07, tap[1] + 0.09, tap[2] - 0.07, tap[1] + 0.69)
    R('Metal2', tap[0] + 0.07, tap[1] + 0.09, tap[2] - 0.07, tap[1] + 0.69)
    d.cuts('Via1', tap[0] + 0.07, tap[1] + 0.09, tap[2] - 0.07, tap[1] + 0.69, 0.19, 0.29, 0.05)
    R('Metal3', tap[0] + 0.07, BOTTOM, tap[2] - 0.07, tap[1] + 0.69)
    d.cuts('Via2', tap[0] + 0.07, tap[1] + 0.09, tap[2] - 0.07, tap[1] + 0.69, 0.19, 0.29, 0.05)

    pads = []
    for k in range(5):
        x = x_first + k * DIODE_PITCH
        d.place('nmos', {'w': '4u', 'l': '0.5u', 'ng': '1'}, x, y)
        # gate contact below the channel
        R('GatPoly', x + 0.34, y - 0.58, x + 0.84, y)
        d.cuts('Cont', x + 0.34, y - 0.51, x + 0.84, y - 0.21, 0.16, 0.18, 0.07)
        R('Metal1', x + 0.95, y - 0.51, x + 1.11, y)
        if k % 2:
            # diode: gate and drain on vdrv, source up to its ap route
            R('Metal1', x + 0.34, y - 1.3, x + 1.11, y - 0.21)
            d.stack(x + 0.4, y - 1.3, x + 1.1, y - 0.5, 'Metal1', 'Metal4')
            R('Metal1', x + 0.07, y + 4.0, x + 0.23, ROUTE[1])
            R('Metal1', x - 0.05, ROUTE[0], x + 0.35, ROUTE[1])
            d.cuts('Via1', x - 0.05, ROUTE[0], x + 0.35, ROUTE[1], 0.19, 0.29, 0.05)
            pads.append(x + 0.15)
        else:
            # dummy: gate, source and drain on vss
            R('Metal1', x + 0.07, y - 0.51, x + 1.11, y - 0.21)
            for strip in (0.07, 0.95):
                R('Metal1', x + strip, tap[1] + 0.5, x + strip + 0.16, y)
    for pad, drop in zip(pads, (p_drop, n_drop)):
        R('Metal2', min(pad - 0.2, drop[0]), ROUTE[0], max(pad + 0.2, drop[2]), ROUTE[1])
    return (tap[0], y - 1.3, RIGHT, y - 0.5)


def draw():
    d = Drawing('detector')
    R = d.rect
    rect = half(d, 0.0, False)
    ref = half(d, HALF, True)
    d.pin('TopMetal1', 'rf_out', rect['strap'][0], rect['strap'][1], rect['strap'][0] + 1.0, rect['strap'][3])

    vdrv = diodes(d, rect['drop'], ref['drop'])
    R('Metal4', *vdrv)
    d.pin('Metal4', 'vdrv', RIGHT - 1.0, vdrv[1], RIGHT, vdrv[3])

    # vss ring: bottom strap, left and right sides, top strap
    R('Metal3', -1.6, BOTTOM, RIGHT, BOTTOM + 2.0)
    d.pin('Metal3', 'vss', -1.6, BOTTOM, RIGHT, BOTTOM + 2.0)
    d.stack(-1.6, BOTTOM, -0.6, TOP, 'Metal3', 'Metal5')
    R('Metal3', RIGHT - 1.0, BOTTOM, RIGHT, TOP)
    d.stack(RIGHT - 1.0, TOP - 2.0, RIGHT, TOP, 'Metal3', 'Metal5')
    R('Metal5', -1.6, TOP - 2.0, RIGHT, TOP)
    return d


if __name__ == '__main__':
    write(draw(), sys.argv[1] if len(sys.argv) > 1 else 'build/gds/detector.gds')
