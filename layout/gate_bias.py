"""Draws the gate bias block (replicas, rppd feeds, decoupling MIMs) into build/gds/gate_bias.gds."""
import sys

from drawing import Drawing, write, snap

REPLICA_L = 0.45    # switch replica length, the switch's own
MIM = 26.0          # decoupling MIM side
COLUMN = 29.5       # first resistor column, right of the MIM stack
EDGE = 35.2         # right edge, where the signal ports sit


def diode(drawing, row):
    """Drain strips down to the gate bar where they cross it, one Via1 each."""
    g = row['gate']
    for shape in list(drawing.top.shapes(drawing.layer('Metal2')).each()):
        b = shape.dbox
        if b.width() < 0.22 and b.bottom < g[1] and b.top > g[3]:
            # the last drain strip lies past the gate bar's end
            drawing.rect('Metal1', min(b.left - 0.05, g[2]), g[1], b.right + 0.05, g[3])
            drawing.cuts('Via1', b.left, g[1], b.right, g[3], 0.19, 0.29, 0.05)


def dummy(drawing, x, y, length, bar):
    """An sg13_hv finger with gate, drain and source down on the source bar at bar."""
    cell = drawing.place('nmosHV', {'w': '5u', 'l': f'{length}u', 'ng': '1'}, x, y)
    strips = drawing.boxes(cell, 'Metal1', x, y)
    for b in strips:
        drawing.rect('Metal1', b.left, bar, b.right, b.top)
    gate = drawing.boxes(cell, 'GatPoly', x, y)[0]
    c = (gate.left + gate.right) / 2
    drawing.rect('GatPoly', gate.left, bar + 0.2, gate.right, gate.bottom + 0.05)
    drawing.rect('Cont', c - 0.08, bar + 0.32, c + 0.08, bar + 0.48)
    return cell.dbbox().right, strips[-1].right


def resistor(drawing, w, l, x, y):
    """Straight rppd with Metal2 on both end contacts; returns the low and high pads."""
    pads = []
    for head in drawing.rppd(w, l, x, y):
        drawing.cuts('Via1', *head, 0.19, 0.29, 0.05)
        pad = (x - 0.1, head[1] - 0.1, x + w + 0.1, head[3] + 0.1)
        drawing.rect('Metal2', *pad)
        pads.append(pad)
    return pads


def isle(drawing, x, y):
    """Metal2 to TopMetal1 landing beside a MIM, for its top plate."""
    box = (x, y, x + 1.6, y + 1.8)
    drawing.stack(*box, 'Metal2', 'Metal5')
    drawing.rect('TopMetal1', *box)
    drawing.cuts('TopVia1', *box, 0.42, 0.42, 0.59)
    return box


def draw():
    bias = Drawing('gate_bias')
    R, S = bias.rect, bias.stack

    # decoupling MIMs stacked on the left: XCH (nh) below, XCL (nl) above
    _, ch_top, ch_m5 = bias.mim(MIM, 0, 0)
    _, cl_top, cl_m5 = bias.mim(MIM, 0, MIM + 3.0)

    # switch replica: four fingers in one row under XCH, a dummy finger at each end
    y = -9.0
    first = 1.0
    bar = y - 1.2
    width, _ = dummy(bias, first, y, REPLICA_L, bar)
    pitch = snap(width + 1.0)
    row = bias.mos_row('nmosHV', 5, REPLICA_L, 1, 4, first + pitch, y, tap=False)
    _, last = dummy(bias, first + 5 * pitch, y, REPLICA_L, bar)
    left, right = first + 0.02, last + 0.05
    R('Metal1', left, bar, right, row['source'][3])
    R('ThickGateOx', left - 0.4, bar, right + 0.4, row['drain'][1])
    diode(bias, row)

    # replica row's substrate tie, the bottom vss strap
    tap = bias.tie(left, right, bar - 2.0)
    R('Metal1', left, tap[1], right, bar)
    strap = (-2.6, tap[1], right, tap[3])
    R('Metal2', *strap)
    bias.cuts('Via1', left + 0.3, strap[1], right - 0.3, strap[3], 0.19, 0.29, 0.05)

    # nh bus: the replica's drain bar out to the resistor column
    drain = row['drain']
    nh = (drain[0], drain[1], EDGE - 1.0, drain[3])
    R('Metal2', *nh)

    # XRH1 from vdrv, beside the replica row
    xr = right + 2.0
    vdrv_pad, nh_pad = resistor(bias, 2.0, 2.8, xr, y - 1.0)
    R('Metal2', nh_pad[0], nh_pad[1], nh_pad[2], nh[3])
    S(*vdrv_pad, 'Metal2', 'Metal4')
    vdrv = (vdrv_pad[0], vdrv_pad[1], EDGE, vdrv_pad[3])
    R('Metal4', *vdrv)

    # XCH's top plate down to the nh bus
    ch_isle = isle(bias, ch_m5[2] + 0.6, 0.0)
    R('TopMetal1', ch_top[2] - 1.0, ch_isle[1], ch_isle[2], ch_isle[3])
    R('Metal2', ch_isle[0], nh[1], ch_isle[2], ch_isle[3])

    # resistor column: XRL1 nh to nl, XRLF nl to drv_gate, XRHF nh to sw_gate
    top = 52.0
    rl_low, rl_high = resistor(bias, 0.5, 52, COLUMN, top - 52)
    rf_low, rf_high = resistor(bias, 0.5, 8, COLUMN + 2.0, top - 8)
    rh_low, rh_high = resistor(bias, 0.5, 2.5, COLUMN + 4.0, 0.0)
    for pad in (rl_low, rh_low):
        R('Metal2', pad[0], nh[1], pad[2], pad[3])

    # sw_gate and drv_gate out to the right edge on Metal3
    for pad, net in ((rh_high, 'sw_gate'), (rf_low, 'drv_gate')):
        S(*pad, 'Metal2', 'Metal3')
        R('Metal3', pad[0], pad[1], EDGE, pad[3])
        bias.pin('Metal3', net, EDGE - 0.8, pad[1], EDGE, pad[3])
    bias.pin('Metal4', 'vdrv', EDGE - 0.8, vdrv[1], EDGE, vdrv[3])

    # driver replica at the top of the column, its drain bar on the nl line
    xm = COLUMN + 3.8
    ym = top - 2.9
    drv = bias.mos_row('nmos', 2, 0.13, 1, 1, xm, ym, tap=False)
    gate = drv['gate']
    # one finger's gate bar is narrower than a contact, so it gets a wider pad
    R('GatPoly', gate[0] - 0.24, gate[1], gate[2] + 0.24, gate[3])
    R('Metal1', gate[0] - 0.24, gate[1], gate[2] + 0.24, gate[3])
    diode(bias, drv)
    nl = (cl_m5[2] + 0.6, drv['drain'][1], drv['drain'][2], drv['drain'][3])
    R('Metal2', *nl)
    for pad in (rl_high, rf_high):
        R('Metal2', pad[0], pad[1], pad[2], nl[3])
    cl_isle = isle(bias, nl[0], nl[1])
    R('TopMetal1', cl_top[2] - 1.0, cl_isle[1], cl_isle[2], cl_isle[3])

    # its substrate tie, fed from XCL's bottom plate on Metal5
    source = drv['source']
    strip = bias.tie(xm - 0.4, xm + 1.2, source[1] - 2.0)
    R('Metal1', source[0], strip[1], source[2], source[1])
    tap = (xm - 0.2, strip[1], xm + 1.0, strip[3])
    S(*tap, 'Metal1', 'Metal5')
    R('Metal5', cl_m5[2] - 1.0, tap[1], tap[2], tap[3])

    # vss spine on the left: both MIM bottom plates and the bottom strap
    spine = (-2.6, strap[1], -1.0, cl_m5[3])
    R('Metal3', *spine)
    S(spine[0], ch_m5[1], spine[2], cl_m5[3], 'Metal3', 'Metal5')
    R('Metal5', spine[0], ch_m5[1], ch_m5[0] + 1.0, cl_m5[3])
    bias.cuts('Via2', *strap[:2], spine[2], strap[3], 0.19, 0.29, 0.05)
    bias.pin('Metal3', 'vss', *spine)
    return bias


if __name__ == '__main__':
    write(draw(), sys.argv[1] if len(sys.argv) > 1 else 'build/gds/gate_bias.gds')
