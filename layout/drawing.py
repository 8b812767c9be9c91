"""Layers, cuts and PCell placement shared by the block scripts."""
import os
import shutil
import sys
import tempfile

pdk = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/python'
sys.path[:0] = [pdk, pdk + '/pycell4klayout-api/source/python']
import klayout.db as db  # noqa: E402

# The kit's PCell library writes a preprocessed module into the temporary folder under a fixed
# name and removes it when loaded, so two layouts drawn at once race for it: each process loads
# the library from a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix='deltae_pcells_')
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)
shutil.rmtree(tempfile.tempdir)
tempfile.tempdir = None

LAYERS = {
    'GatPoly': (5, 0), 'Cont': (6, 0), 'ThickGateOx': (44, 0),
    'Metal1': (8, 0), 'Via1': (19, 0), 'Metal2': (10, 0), 'Via2': (29, 0),
    'Metal3': (30, 0), 'Via3': (49, 0), 'Metal4': (50, 0), 'Via4': (66, 0),
    'Metal5': (67, 0), 'TopVia1': (125, 0), 'TopMetal1': (126, 0),
    'TopVia2': (133, 0), 'TopMetal2': (134, 0),
}
METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5', 'TopMetal1', 'TopMetal2']
# cut between METALS[i] and METALS[i + 1]: layer, size, space, enclosure
CUTS = [('Via1', 0.19, 0.29, 0.05), ('Via2', 0.19, 0.29, 0.05), ('Via3', 0.19, 0.29, 0.05),
        ('Via4', 0.19, 0.29, 0.05), ('TopVia1', 0.42, 0.42, 0.42), ('TopVia2', 0.9, 1.06, 0.5)]


def snap(v, grid=0.005):
    return round(round(v / grid) * grid, 4)


class Drawing:
    def __init__(self, name):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)

    def layer(self, name, datatype=None):
        num, dt = LAYERS[name]
        return self.ly.layer(num, dt if datatype is None else datatype)

    def rect(self, name, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layer(name)).insert(box)

    def cuts(self, name, x1, y1, x2, y2, size, space, enclosure):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        pitch = size + space
        nx = max(1, int((x2 - x1 - 2 * enclosure + space) / pitch + 1e-6))
        ny = max(1, int((y2 - y1 - 2 * enclosure + space) / pitch + 1e-6))
        x0 = snap((x1 + x2) / 2 - (nx * pitch - space) / 2)
        y0 = snap((y1 + y2) / 2 - (ny * pitch - space) / 2)
        for i in range(nx):
            for j in range(ny):
                self.rect(name, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)

    def stack(self, x1, y1, x2, y2, low, high):
        lo, hi = METALS.index(low), METALS.index(high)
        for k in range(lo, hi + 1):
            self.rect(METALS[k], x1, y1, x2, y2)
        for k in range(lo, hi):
            self.cuts(*CUTS[k][:1], x1, y1, x2, y2, *CUTS[k][1:])

    def pin(self, metal, net, x1, y1, x2, y2):
        num, _ = LAYERS[metal]
        self.top.shapes(self.ly.layer(num, 2)).insert(db.DBox(x1, y1, x2, y2))
        label = db.DText(net, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2)))
        self.top.shapes(self.ly.layer(num, 25)).insert(label)

    def place(self, pcell, params, x, y):
        cell = self.ly.create_cell(pcell, 'SG13_dev', params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        return cell

    def boxes(self, cell, name, x, y):
        found = [s.dbox.moved(db.DVector(x, y)) for s in cell.each_shape(self.layer(name)) if s.is_box()]
        return sorted(found, key=lambda b: (b.left, b.bottom))

    def mos_row(self, kind, w, l, ng, count, x, y, drain_bar=0.8, source_bar=0.8, gap=1.0, tap=True):
        """Devices side by side: source bar (Metal1) below, gate bar (poly, Metal1) and drain bar (Metal2) above.

        Only the drain strips rise to Metal2, so the source and drain strips face
        each other on Metal1 alone."""
        finger = w / ng
        params = {'w': f'{w}u', 'l': f'{l}u', 'ng': str(ng)}
        strips, gates = [], []
        at = x
        for _ in range(count):
            cell = self.place(kind, params, at, y)
            own = [b for b in self.boxes(cell, 'Metal1', at, y) if b.height() > finger / 2]
            strips += [(b, k % 2 == 0) for k, b in enumerate(own)]
            gates += self.boxes(cell, 'GatPoly', at, y)
            at = snap(at + cell.bbox().to_dtype(self.ly.dbu).right + gap)
        left, right = strips[0][0].left - 0.05, strips[-1][0].right + 0.05
        top = y + finger

        # gate bar above the fingers
        for g in gates:
            self.rect('GatPoly', g.left, g.top - 0.05, g.right, top + 0.3)
        gate = (gates[0].left, top + 0.24, gates[-1].right, top + 0.62)
        self.rect('GatPoly', *gate)
        self.cuts('Cont', *gate, 0.16, 0.2, 0.1)
        self.rect('Metal1', *gate)
        if kind == 'nmosHV':
            self.rect('ThickGateOx', left - 0.4, y - 0.6, right + 0.4, top + 1.0)

        # sources join on Metal1 below, drains rise to Metal2 over the gate bar
        drain = (left, top + 1.0, right, top + 1.0 + drain_bar)
        source = (left, y - 0.4 - source_bar, right, y - 0.4)
        for b, is_source in strips:
            c = (b.left + b.right) / 2
            if is_source:
                self.rect('Metal1', b.left, source[1], b.right, y + 0.3)
            else:
                self.rect('Metal1', c - 0.105, y, c + 0.105, top)
                self.cuts('Via1', c - 0.105, y, c + 0.105, top, 0.19, 0.29, 0.05)
                self.rect('Metal2', c - 0.105, y, c + 0.105, drain[3])
        self.rect('Metal1', *source)
        self.rect('Metal2', *drain)
        row = {'gate': gate, 'drain': drain, 'source': source, 'left': left, 'right': right}
        if not tap:
            return row

        # substrate tie under the source bar, on Metal1 to it and on Metal2 for the spines
        tap = self.tie(left, right, source[1] - 2.0)
        self.rect('Metal1', left, tap[1], right, source[1])
        self.rect('Metal2', *tap)
        self.cuts('Via1', left + 0.3, tap[1], right - 0.3, tap[3], 0.19, 0.29, 0.05)
        row['tap'] = tap
        return row

    def tie(self, x1, x2, y):
        """A substrate tie (ptap1) from x1 to x2 with its bottom edge at y; returns its Metal1 strip."""
        self.place('ptap1', {'w': f'{snap(x2 - x1):.3f}u', 'l': '0.78u'}, x1, y)
        return (x1, y + 0.09, x2, y + 0.69)

    def gate_exit(self, row, x, top_metal):
        """Metal1 gate bar out to x, with a stack up to top_metal there; returns the stack."""
        g = row['gate']
        if x < g[0]:
            self.rect('Metal1', x, g[1], g[0] + 0.1, g[3])
        else:
            self.rect('Metal1', g[2] - 0.1, g[1], x + 0.8, g[3])
        box = (x, g[1] - 0.21, x + 0.8, g[3] + 0.21)
        self.stack(*box, 'Metal1', top_metal)
        return box

    def rppd(self, w, l, x, y):
        """A straight rppd; returns its two Metal1 heads, low then high."""
        self.place('rppd', {'w': f'{w}u', 'l': f'{l}u', 'b': '0'}, x, y)
        return ((x + 0.02, y - 0.43, x + w - 0.02, y - 0.13),
                (x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43))

    def mim(self, side, x, y):
        self.place('cmim', {'w': f'{side}u', 'l': f'{side}u'}, x, y)
        # MIM, its TopMetal1 plate and its Metal5 plate
        return ((x, y, x + side, y + side), (x + 0.28, y + 0.28, x + side - 0.28, y + side - 0.28),
                (x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6))


def write(drawing, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    drawing.ly.write(path)
