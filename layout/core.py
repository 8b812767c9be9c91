"""Draws the deltae core (driver, class-E switch, trim bank) into build/gds/core.gds."""
import sys

from drawing import Drawing, write

UNIT = 6.2          # bank unit MIM side, um
PITCH = 8.0         # bank array pitch: TopMetal1 plates 2.36 um apart
BITS = [[3, 3, 2, 3, 3],
        [2, 1, 0, 1, 2],
        [3, 3, 2, 3, 3]]


def draw():
    core = Drawing('core')
    R, S = core.rect, core.stack

    # class-E switch: 80 fingers of 5 um in one row, drain strap above on every metal
    sw = core.mos_row('nmosHV', 400, 0.45, 80, 1, 0, 0, drain_bar=3.0)
    strap = (sw['left'], sw['drain'][1], sw['right'], sw['drain'][3])
    S(*strap, 'Metal2', 'TopMetal2')
    gate = core.gate_exit(sw, sw['right'] + 1.5, 'Metal3')
    core.pin('Metal3', 'sw_gate', *gate)

    # driver: common-source row, cascode row above sharing the middle bar
    y_cs = 13.0
    cs = core.mos_row('nmos', 200, 0.13, 100, 1, 0, y_cs)
    y_cas = cs['drain'][3] + 0.4
    cas = core.mos_row('nmos', 300, 0.13, 150, 1, 0, y_cas, drain_bar=2.0, tap=False)
    mid = (max(cs['left'], cas['left']), cs['drain'][1], min(cs['right'], cas['right']), cs['drain'][3])
    core.cuts('Via1', mid[0] + 0.3, mid[1], mid[2] - 0.3, mid[3], 0.19, 0.29, 0.05)
    # the cascode row reaches 25 um past the common-source row and its tie: a second tie
    # under that reach keeps every part of the cascode's N+ active within 20 um of one (LU.b)
    cs_tap = cs['tap']
    core.tie(cs_tap[2] + 0.5, cas['right'], cs_tap[1] - 0.09)
    R('Metal1', cs_tap[2] - 0.5, cs_tap[1], cas['right'], cs_tap[3])
    drv_gate = core.gate_exit(cs, -3.5, 'Metal3')
    core.pin('Metal3', 'drv_gate', *drv_gate)
    vdrv_gate = core.gate_exit(cas, -3.5, 'Metal4')
    drv_drain = (cas['left'], cas['drain'][1], cas['right'], cas['drain'][3])
    S(*drv_drain, 'Metal2', 'TopMetal1')
    core.pin('Metal2', 'drv_drain', *drv_drain)

    # interstage DC block, top plate on the cascode drain
    y_cc = drv_drain[3] + 3.0
    _, cc_top, cc_m5 = core.mim(60, 0, y_cc)
    R('TopMetal1', 10, drv_drain[1], 50, cc_top[1] + 2)
    R('Metal5', cc_m5[0] - 3, y_cc + 25, cc_m5[0] + 1, y_cc + 29)
    core.pin('Metal5', 'drv_out', cc_m5[0] - 3, y_cc + 25, cc_m5[0] - 1, y_cc + 29)

    # vss spine on Metal3 at the left, tied to the switch and driver taps
    spine = (-8.0, -70.0, -6.0, cs['tap'][3] + 0.5)
    R('Metal3', *spine)
    core.pin('Metal3', 'vss', *spine)
    for row in (sw, cs):
        t = row['tap']
        R('Metal2', spine[0], t[1], t[0] + 0.5, t[3])
        core.cuts('Via2', spine[0], t[1], spine[2], t[3], 0.19, 0.29, 0.05)

    # bank array: 3 x 5 units in a ring of dummies, each bit symmetric about the centre
    bx, by = 110.0, -4.0
    units = {}
    for r in range(5):
        for c in range(7):
            units[r, c] = core.mim(UNIT, bx + c * PITCH, by + r * PITCH)
    active = {(r + 1, c + 1): BITS[r][c] for r in range(3) for c in range(5)}

    # dummies: top and bottom plates bridged round the ring and shorted
    ring = [(0, c) for c in range(7)] + [(r, 6) for r in range(1, 5)] + \
           [(4, c) for c in range(5, -1, -1)] + [(r, 0) for r in range(3, 0, -1)]
    for a, b in zip(ring, ring[1:]):
        (_, ta, ma), (_, tb, mb) = units[a], units[b]
        if a[0] == b[0]:
            yc = (ta[1] + ta[3]) / 2
            R('TopMetal1', min(ta[2], tb[2]) - 1, yc - 1.0, max(ta[0], tb[0]) + 1, yc + 1.0)
            R('Metal5', min(ma[2], mb[2]) - 1, yc - 1.0, max(ma[0], mb[0]) + 1, yc + 1.0)
            gx = (min(ma[2], mb[2]) + max(ma[0], mb[0])) / 2
            core.cuts('TopVia1', gx - 0.6, yc - 1.0, gx + 0.6, yc + 1.0, 0.42, 0.42, 0.42)
        else:
            xc = (ta[0] + ta[2]) / 2
            R('TopMetal1', xc - 1.0, min(ta[3], tb[3]) - 1, xc + 1.0, max(ta[1], tb[1]) + 1)
            R('Metal5', xc - 1.0, min(ma[3], mb[3]) - 1, xc + 1.0, max(ma[1], mb[1]) + 1)
            gy = (min(ma[3], mb[3]) + max(ma[1], mb[1])) / 2
            core.cuts('TopVia1', xc - 1.0, gy - 0.6, xc + 1.0, gy + 0.6, 0.42, 0.42, 0.42)

    # drain: TopMetal2 over every active top plate, through a TopVia2 array on each
    rows_y = []
    for r in (1, 2, 3):
        t1 = units[r, 1][1]
        t5 = units[r, 5][1]
        R('TopMetal2', t1[0], t1[1], t5[2] + 30.0, t1[3])
        rows_y.append((t1[1], t1[3]))
    spine_x = (units[1, 1][1][0], units[1, 1][1][2])
    R('TopMetal2', spine_x[0], rows_y[0][0], spine_x[1], rows_y[2][1])
    for r, c in active:
        t = units[r, c][1]
        core.cuts('TopVia2', *t, 0.9, 1.06, 0.5)
    # a bridge across the rows between the active columns and the dummies splits their 62 um
    # side by side run in two, as rows over 5 um wide may not run 2.36 um apart for over 50 um (TM2.bR)
    bridge_x = (units[1, 5][1][2] + units[1, 6][1][0]) / 2
    R('TopMetal2', bridge_x - 1.0, rows_y[0][0], bridge_x + 1.0, rows_y[2][1])
    R('TopMetal2', strap[0], strap[1], spine_x[0] + 1, strap[3])
    out = units[2, 5][1][2] + 24.0
    core.pin('TopMetal2', 'drain', out, rows_y[1][0], out + 6.0, rows_y[1][1])

    # dummy ring's plates to vss on the bank side
    d6 = units[2, 6][2]
    tie = (d6[2] + 12.0, d6[1], d6[2] + 14.0, d6[1] + 2.0)
    R('Metal5', d6[2] - 1, tie[1], tie[2], tie[3])

    # bottom plates: Metal4 line per bit under each array row, Via4 under each unit
    line_y = {b: 1.0 + 1.3 * b for b in range(4)}
    collect_x = {b: units[0, 6][2][2] + 1.0 + 2.0 * b for b in range(4)}
    for r in (1, 2, 3):
        yb = units[r, 1][0][1]
        for b in sorted(set(BITS[r - 1])):
            y1 = yb + line_y[b]
            first = min(c for c in range(1, 6) if active[r, c] == b)
            R('Metal4', units[r, first][0][0] + 0.5, y1, collect_x[b] + 1.0, y1 + 0.5)
            S(collect_x[b], y1 - 0.25, collect_x[b] + 1.0, y1 + 0.75, 'Metal3', 'Metal4')
        for c in range(1, 6):
            b = active[r, c]
            m = units[r, c][0]
            core.cuts('Via4', m[0] + 0.5, yb + line_y[b], m[2] - 0.5, yb + line_y[b] + 0.5, 0.19, 0.29, 0.05)

    # bank switches: one row a bit (bit 3 in two), each beside the array below it
    rows = [(3, 4), (3, 4), (2, 4), (1, 2), (0, 1)]
    exit_x = {3: bx - 3.0, 2: bx - 4.6, 1: bx - 6.2, 0: bx - 7.8}
    bank_rows = []
    for k, (bit, count) in enumerate(rows):
        y0 = -13.0 - 10.5 * k
        row = core.mos_row('nmosHV', 80, 0.45, 20, count, bx, y0)
        bank_rows.append((bit, row))
        # drain bar to its bit's collector
        cx = collect_x[bit]
        d = row['drain']
        R('Metal2', d[0], d[1], max(d[2], cx + 1.0), d[3])
        core.cuts('Via2', cx, d[1], cx + 1.0, d[3], 0.19, 0.29, 0.05)
        core.gate_exit(row, exit_x[bit], 'Metal4')
    # each collector runs down to its own jog towards its hold resistor
    bottom = min(r['tap'][1] for _, r in bank_rows)
    jog_y = {b: bottom - 2.0 - 1.4 * b for b in range(4)}
    for b in range(4):
        R('Metal3', collect_x[b], jog_y[b], collect_x[b] + 1.0, units[3, 1][0][3])
    # trim lines: Metal4 from each row's gate stack to its bypass capacitor
    for b in range(4):
        gy = [r['gate'] for bit, r in bank_rows if bit == b]
        R('Metal4', exit_x[b], min(g[1] for g in gy) - 0.21, exit_x[b] + 0.8, max(g[3] for g in gy) + 0.21)

    # vss spine on the bank side: taps of every bank row and the dummy ring
    spine2 = (collect_x[3] + 3.0, -70.0, collect_x[3] + 5.0, tie[3])
    R('Metal3', *spine2)
    for _, row in bank_rows:
        t = row['tap']
        R('Metal2', t[0], t[1], max(t[2], spine2[2]), t[3])
        core.cuts('Via2', spine2[0], t[1], spine2[2], t[3], 0.19, 0.29, 0.05)
    R('Metal5', spine2[0], tie[1], tie[2], tie[3])
    S(spine2[0], tie[1], spine2[2], tie[3], 'Metal3', 'Metal5')
    R('Metal3', spine[0], -70.0, spine2[2], -68.0)

    # gate bypass capacitors, top plate on the trim line, bottom plates bridged to vss
    sides = {3: 36.5, 2: 25.8, 1: 18.2, 0: 13.0}
    gate_y = {b: [(r['gate'][1] + r['gate'][3]) / 2 for bit, r in bank_rows if bit == b][0] for b in range(4)}
    caps = {}
    x = 0.0
    for b in (3, 2, 1):
        y = min(gate_y[b] - sides[b] / 2, -5.5 - sides[b])
        caps[b] = core.mim(sides[b], x, y)
        x = caps[b][2][2] + 3.8
    caps[0] = core.mim(sides[0], caps[2][0][0], caps[2][2][1] - 1.6 - sides[0])
    for b, (mim, top, m5) in caps.items():
        gy = gate_y[b]
        R('Metal4', m5[2] + 0.6, gy - 0.4, exit_x[b] + 0.8, gy + 0.4)
        isle = (m5[2] + 0.6, gy - 0.9, m5[2] + 2.2, gy + 0.9)
        S(*isle, 'Metal4', 'Metal5')
        R('TopMetal1', top[2] - 1, isle[1], isle[2], isle[3])
        core.cuts('TopVia1', *isle, 0.42, 0.42, 0.59)
        core.pin('Metal4', f'trim{b}', exit_x[b], gy - 0.4, exit_x[b] + 0.8, gy + 0.4)
    for a, b in ((3, 2), (2, 1)):
        ma, mb = caps[a][2], caps[b][2]
        y1 = max(ma[1], mb[1]) + 0.5
        R('Metal5', ma[2] - 1, y1, mb[0] + 1, y1 + 2.0)
    m2, m0 = caps[2][2], caps[0][2]
    R('Metal5', m0[0] + 1, m0[3] - 1, m0[0] + 3, m2[1] + 1)
    m3 = caps[3][2]
    R('Metal5', spine[0], m3[1] + 1, m3[0] + 1, m3[1] + 3)
    S(spine[0], m3[1] + 1, spine[2], m3[1] + 3, 'Metal3', 'Metal5')

    # off-node holds: rppd 100 um from each bit node to vdrv, upright at the right
    rx = max(spine2[2], max(r['right'] for _, r in bank_rows)) + 4.0
    ry = -64.0
    for b in range(4):
        xr = rx + 2.0 * (3 - b)
        low, high = core.rppd(0.5, 100, xr, ry)
        for t in (low, high):
            core.cuts('Via1', *t, 0.19, 0.29, 0.05)
            R('Metal2', t[0] - 0.2, t[1] - 0.9, t[2] + 0.2, t[3])
            S(t[0] - 0.2, t[1] - 0.9, t[2] + 0.2, t[1] - 0.1, 'Metal2', 'Metal4')
        yj = jog_y[b]
        R('Metal4', collect_x[b], yj, xr + 0.68, yj + 1.0)
        S(collect_x[b], yj, collect_x[b] + 1.0, yj + 1.0, 'Metal3', 'Metal4')
        R('Metal4', xr - 0.18, low[1] - 0.9, xr + 0.68, yj + 1.0)
        R('Metal4', xr - 0.18, high[1] - 0.9, xr + 0.68, cc_m5[3] + 4.0)
    # vdrv over the top, to the cascode gate
    vy = cc_m5[3] + 3.0
    R('Metal4', vdrv_gate[0], vy, rx + 6.68, vy + 1.0)
    R('Metal4', vdrv_gate[0], vdrv_gate[1], vdrv_gate[2], vy + 1.0)
    core.pin('Metal4', 'vdrv', vdrv_gate[0], vy, vdrv_gate[2], vy + 1.0)
    return core


if __name__ == '__main__':
    write(draw(), sys.argv[1] if len(sys.argv) > 1 else 'build/gds/core.gds')
