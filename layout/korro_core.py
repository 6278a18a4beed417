import os
import sys
import klayout.db as db

# ---- layers (GDS layer, datatype) --------------------------------------------
LY = {'nwell': (64, 20), 'diff': (65, 20), 'tap': (65, 44), 'poly': (66, 20), 'licon': (66, 44),
      'npc': (95, 20), 'nsdm': (93, 44), 'psdm': (94, 20), 'lvtn': (125, 44), 'hvtp': (78, 44),
      'li': (67, 20), 'mcon': (67, 44), 'm1': (68, 20), 'via': (68, 44), 'm2': (69, 20),
      'via2': (69, 44), 'm3': (70, 20), 'via3': (70, 44), 'm4': (71, 20), 'capm': (89, 44),
      'hvi': (75, 20)}
TXT = {'li': (67, 5), 'm1': (68, 5), 'm2': (69, 5), 'm4': (71, 5)}
PIN = {'li': (67, 16), 'm1': (68, 16), 'm2': (69, 16), 'm4': (71, 16)}


def g(v):
    return round(v / 0.005) * 0.005


class Cell:
    """Shapes by layer; implants, Vt marks and npc are grown from what the
    devices record and merged when the cell is finished."""

    def __init__(self, ly, name, lift=None):
        self.ly, self.c = ly, ly.create_cell(name)
        self.reg = {k: db.Region() for k in ('ndiff', 'pdiff', 'ntap', 'ptap', 'lvt', 'hvt', 'npc')}
        self.lift = lift        # everything drawn above this y goes up by DY (the taller leak stack)

    def up(self, y):
        return y + DY if self.lift is not None and y > self.lift else y

    def lifted(self, b):
        """b as drawn: lifted by DY above self.lift, stretched where it crosses."""
        if self.lift is None or b.top <= self.lift:
            return b
        return db.DBox(b.left, b.bottom + DY if b.bottom >= self.lift else b.bottom, b.right, b.top + DY)

    def box(self, lay, x0, y0, x1, y1):
        """Returns the box in the unlifted frame, which callers measure from."""
        b = db.DBox(g(min(x0, x1)), g(min(y0, y1)), g(max(x0, x1)), g(max(y0, y1)))
        self.c.shapes(self.ly.layer(*LY[lay])).insert(self.lifted(b))
        return b

    def add(self, key, b):
        self.reg[key].insert(self.lifted(b).to_itype(self.ly.dbu))

    def label(self, lay, x, y, text, pin=True):
        y = self.up(y)
        self.c.shapes(self.ly.layer(*TXT[lay])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        if pin:
            self.c.shapes(self.ly.layer(*PIN[lay])).insert(db.DBox(x - 0.07, y - 0.07, x + 0.07, y + 0.07))

    def place(self, sub, x, y):
        self.c.insert(db.DCellInstArray(sub.c.cell_index(), db.DTrans(db.DVector(x, y))))

    def finish(self):
        u = lambda v: int(round(v / self.ly.dbu))
        grow = lambda r, s, close: r.sized(u(s)).sized(u(close)).sized(-u(close))
        r = self.reg
        for lay, reg in (('nsdm', grow(r['ndiff'] + r['ntap'], 0.125, 0.19)),
                         ('psdm', grow(r['pdiff'] + r['ptap'], 0.125, 0.19)),
                         ('lvtn', grow(r['lvt'], 0.18, 0.19)), ('hvtp', grow(r['hvt'], 0.18, 0.19)),
                         ('npc', grow(r['npc'], 0.1, 0.135))):
            self.c.shapes(self.ly.layer(*LY[lay])).insert(reg.merged())
        return self


# ---- wires and vias ------------------------------------------------------------
def hw(c, lay, y, x0, x1, w=0.3):
    return c.box(lay, x0, y - w / 2, x1, y + w / 2)


def vw(c, lay, x, y0, y1, w=0.3):
    return c.box(lay, x - w / 2, y0, x + w / 2, y1)


def mcon(c, x, y):
    c.box('mcon', x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    c.box('li', x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    c.box('m1', x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via1(c, x, y):
    c.box('via', x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    c.box('m1', x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    c.box('m2', x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(c, x, y):
    c.box('via2', x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    c.box('m2', x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    c.box('m3', x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via3(c, x, y):
    c.box('via3', x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    c.box('m3', x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    c.box('m4', x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def stack(c, x, y, top):
    """li up to metal 'top' at one point."""
    mcon(c, x, y)
    if top in ('m2', 'm3'):
        via1(c, x, y)
    if top == 'm3':
        via2(c, x, y)


# ---- a MOS strip: diffusion along x, gates across it -----------------------------
class Strip:
    pass


def strip(c, x, y, kind, w, seq, vert=False):
    """Diffusion of width w from (x, y) along x (or along y if vert), with seq of
    ('c'[, end]) a contacted source/drain (end 'lo' or 'hi': two contacts at
    that edge only, for leakage currents), ('u', gap) a plain gap, or
    ('g', L, vt, side[, at]) a gate: side 'n' or 's' a contact pad above or below
    (right or left if vert), 'N' or 'S' a poly bar shared by all such gates,
    at the pad's place along a long gate. Returns the li boxes: .sd, .pad, .bar."""
    def put(lay, x0, y0, x1, y1):
        if vert:
            return c.box(lay, x + y0, y + x0, x + y1, y + x1)
        return c.box(lay, x + x0, y + y0, x + x1, y + y1)

    def contact(cx, py):       # poly licon, li and npc at (cx, py..py+0.33)
        c.add('npc', put('licon', cx - 0.085, py + 0.08, cx + 0.085, py + 0.25))
        return put('li', cx - 0.165, py + 0.08, cx + 0.165, py + 0.25)

    s = Strip()
    s.sd, s.pad, s.bar, s.gate = [], [], {}, []
    bars, t = {'N': [], 'S': []}, 0.0
    for it in seq:
        if it[0] == 'c':
            cx = t + 0.165
            nl = max(1, int((w - 0.29) / 0.34 + 1e-6) + 1)
            y0 = g(w / 2 - (nl * 0.34 - 0.17) / 2)
            l0, l1 = min(y0 - 0.08, w / 2 - 0.2), max(y0 + nl * 0.34 - 0.09, w / 2 + 0.2)
            if len(it) > 1:
                nl, y0 = 2, (0.2 if it[1] == 'lo' else w - 0.71)
                l0, l1 = y0 - 0.08, y0 + 0.59
            for k in range(nl):
                put('licon', cx - 0.085, y0 + k * 0.34, cx + 0.085, y0 + k * 0.34 + 0.17)
            s.sd.append(put('li', cx - 0.085, l0, cx + 0.085, l1))
            t += 0.33
        elif it[0] == 'u':
            t += it[1]
        else:
            L, vt, side = it[1], it[2], it[3]
            at = it[4] if len(it) > 4 else L / 2
            lo, hi, pads = -0.13, w + 0.13, {}
            for sd_ in side:
                py = w + 0.17 if sd_ in 'nN' else -0.5
                if sd_ in 'nN':
                    hi = w + 0.17
                else:
                    lo = -0.17
                if sd_ in 'NS':
                    bars[sd_].append((t, t + L))
                    continue
                pw = max(0.33, min(L, 0.5))
                put('poly', t + at - pw / 2, py, t + at + pw / 2, py + 0.33)
                pads[sd_] = contact(t + at, py)
            put('poly', t, lo, t + L, hi)
            s.gate.append(put('poly', t, 0, t + L, w))
            if vt:
                c.add(vt, s.gate[-1])
            s.pad.append(pads)
            t += L
    for sd_, spans in bars.items():
        if spans:
            a, b = spans[0][0], spans[-1][1]
            if b - a < 0.33:
                a, b = (a + b) / 2 - 0.165, (a + b) / 2 + 0.165
            py = w + 0.17 if sd_ == 'N' else -0.5
            put('poly', a, py, b, py + 0.33)
            s.bar[sd_] = contact((a + b) / 2, py)
    c.add(kind + 'diff', put('diff', 0, 0, t, w))
    s.len = t
    return s


def tap(c, x0, y0, x1, y1, kind):
    """Contacted tap (kind 'p' substrate, 'n' well), licons along x; returns its li."""
    c.add(kind + 'tap', c.box('tap', x0, y0, x1, y1))
    n = int((x1 - x0 - 0.41) / 0.34 + 1e-6) + 1
    cy, xs = (y0 + y1) / 2, g((x0 + x1) / 2 - (n * 0.34 - 0.17) / 2)
    for k in range(n):
        c.box('licon', xs + k * 0.34, cy - 0.085, xs + k * 0.34 + 0.17, cy + 0.085)
    return c.box('li', xs - 0.08, cy - 0.085, xs + n * 0.34 - 0.09, cy + 0.085)


def mid(b):
    return (b.left + b.right) / 2, (b.bottom + b.top) / 2


# ---- row geometry ------------------------------------------------------------
# Channel under the row: eleven metal-2 tracks over a metal-1 VSS sheet, under
# the metal-3 VSS plate; each leak node between VSS tracks.
# Leak nodes' tracks 1 um from their VSS shields, over slots in the sheet
TRACK = [-10.7, -10.1, -9.5, -8.9, -8.3, -7.3, -6.3, -5.3, -4.3, -3.3, -2.3]
SLOT = 0.84                   # half width of the sheet's slot under each leak node's track
VSS_T = (0, 4, 6, 8, 10)
T = {'XC': 1, 'XB': 2, 'XA': 3, 'T3': 5, 'T2': 7, 'T1': 9}
SHEET = (-11.1, 0.7)          # metal-1 VSS sheet, y (3 um of it above the top hole)
RISE = 1.2                    # metal 1 to li riser
RB = -0.3                     # risers' li ends here, under the sheet; the row takes each on to its track
NW0, HC = 23.0, 34.5          # VDDS n-well from NW0; row top
Y_NTIE, Y_NBYP, Y_PBYPB = 1.70, 2.30, 25.255
Y_EN, Y_VDD, Y_NLEAK, Y_PLEAK = 30.2, 31.2, 28.2, 29.2


# N-leak section: xmnl1 fingers W1, xmnl2 fingers W2 (cells/korro_cell.spice);
# the block above the leak stack is lifted by DY over the 7 and 12 um first cut
W1, W2 = 11.2, 19.2
DY = W1 - 7 + W2 - 12 + 1.0
LIFT, LIFT_B = 22.1, 22.9     # lift from here up: cells, dummies, row; NAND, header, squarer

# Stage 1 of the cell (xmph, xmp1a, xmp1b, xmn1a, xmn1b, xmnf0, xmnf1), which the
# NAND's Y5 branch copies (xnh, xnp1, xnp2, xnn1, xnn2, xnnf0, xnnf1): both drawn
# by stage1()
HEAD_L, HEAD_VT = 1.75, 'lvt'  # head, lvt PMOS
P_L, P_VT = 0.45, ('lvt', 'lvt')  # PMOS pair: the one next to X, the one next to the head
P_GAP = 0.3                   # between the pair (one lvtn over both gates)
N_L = 0.4                     # NMOS pair, standard-Vt
THICK_L = 3                   # footer's thick-oxide NMOS (g5v0d10v5), its own strip in hvi
FOOT_L = 3.5                  # footer's standard-Vt NMOS, below it


def well_top(c, x0, x1):
    """VDDS n-well band, its tap and rail over x0..x1."""
    c.box('nwell', x0, NW0, x1, HC)
    t = tap(c, x0 + 0.35, 33.75, x1 - 0.35, 34.16, 'n')
    c.box('m1', x0, 33.6, x1, 34.3)
    for k in range(int((x1 - x0 - 1.6) / 1.2) + 1):
        x = x0 + 0.8 + 1.2 * k
        c.box('mcon', x - 0.085, 33.87, x + 0.085, 34.04)
    return t


# ---- korro_cell ----------------------------------------------------------------
WC = 23.3
XR = {'A': 0.6, 'X': 3.3, 'K': 3.9, 'Y': 8.3}      # risers into the channel
SHIELD = (0.15, 1.6, 4.5, 7.4, 9.2)                # VSS li between risers
ON_TAP = (1.6, 9.2)


def risers(c, xs, shields, top=RISE):
    for x in xs:
        vw(c, 'li', x, RB, top + 0.1, 0.17)
        mcon(c, x, top)
    for x in shields:
        vw(c, 'li', x, SHEET[0], 0.49 if x in ON_TAP else 0.46, 0.17)
        if x not in ON_TAP:                     # else tied through the tap's li
            mcon(c, x, 0.3)


def leak_block(c, x, y):
    """xmnl2 (28 x W2) under xmnl1 (8 x W1), lvt, gates tied to VSS; drawn
    where it stands (not lifted); returns both strips and the Y strap."""
    lift, c.lift = c.lift, None
    f2 = [('c',)] + [('g', 0.15, 'lvt', 'S'), ('c',)] * 28
    # xmnl1's strips contacted at their strap's end only (pA): nm's li and Y's
    # li no longer run side by side over the fingers
    f1 = [('c', 'lo')] + [('g', 0.15, 'lvt', 'N'), ('c', 'hi'), ('g', 0.15, 'lvt', 'N'),
                          ('c', 'lo')] * 4
    s2 = strip(c, x, y, 'n', W2, f2)
    y1 = y + W2 + 1.8                 # a substrate tap between the two (LU.2)
    tap(c, x + 0.7, y + W2 + 0.5, x + 13.7, y + W2 + 0.91, 'p')
    for k in range(12):
        mcon(c, x + 1.2 + k * 1.0, y + W2 + 0.705)
    hw(c, 'm1', y + W2 + 0.705, x + 0.7, x + 14.4, 0.32)
    s1 = strip(c, x, y1, 'n', W1, f1)
    # gates: poly bars to the taps below and above
    bx, by = mid(s2.bar['S'])
    vw(c, 'li', bx, y - 1.3, by, 0.17)
    bx, by = mid(s1.bar['N'])
    vw(c, 'li', bx, by, y1 + W1 + 1.2, 0.17)
    # xmnl2: even strips nb, odd nm; xmnl1: even nm, odd Y
    for k, b in enumerate(s2.sd):
        mcon(c, mid(b)[0], y + 2.4 if k % 2 == 0 else y + W2 - 0.4)
    hw(c, 'm1', y + 2.4, s2.sd[0].left - 0.075, s2.sd[-1].right + 0.075, 0.32)
    hw(c, 'm1', y + W2 - 0.4, s2.sd[0].left - 0.075, s2.sd[-2].right + 0.075, 0.32)
    for k, b in enumerate(s1.sd):
        mcon(c, mid(b)[0], y1 + 0.4 if k % 2 == 0 else y1 + W1 - 0.4)
    hw(c, 'm1', y1 + 0.4, s1.sd[0].left - 0.075, s1.sd[-1].right + 0.075, 0.32)
    vw(c, 'm1', mid(s1.sd[0])[0], y + W2 - 0.4, y1 + 0.4, 0.32)
    ys = hw(c, 'm1', y1 + W1 - 0.4, s1.sd[1].left - 0.075, s1.sd[-2].right + 0.075, 0.32)
    c.lift = lift
    return s2, s1, ys


def stage1(c, xa, xo, foot=FOOT_L, en=False):
    """Stage 1 as vertical strips at x = 1.95: from y = 1.0 the thin footer's
    NMOS strip (VSS, gate, nf), the thick footer's strip in its hvi (nf, gate,
    n2), the input strip (n2, EN's series gate if en, the input pair, X),
    joined by li on their contacts; the PMOS strip (the pair, then the head)
    from 23.3, the output li between them out to the line at xo; the input
    line at xa. Not lifted: the PMOS stand in a VDDS n-well column down from
    the band, so the input line (a leak node) ends low whatever the stack's
    height. Returns the input and PMOS strips; EN's pad is sn.pad[0]['n']."""
    c.lift, lift = None, c.lift
    c.box('nwell', 0, NW0, 4.3, NW0 + DY)
    tap(c, 0.25, 27.0, 0.85, 27.41, 'n')                          # LU.3
    mcon(c, 0.55, 27.205)
    vw(c, 'm1', 0.5, 27.05, 33.6 + DY, 0.32)
    x1 = 1.95
    sf = strip(c, x1, 1.0, 'n', 0.42, [('c',), ('g', foot, None, 'n', max(foot - 0.3, foot / 2)), ('c',)], vert=True)
    yt = sf.sd[1].top + 0.85                                    # thick strip: hvi 0.4 round its diff
    st = strip(c, x1, yt, 'n', 0.42, [('c',), ('u', 0.1), ('g', THICK_L, None, 'n', THICK_L - 0.3),
                                       ('u', 0.1), ('c',)], vert=True)
    yd = st.sd[1].top + 0.08                                    # its diffusion's end: 0.08 past the last li
    c.box('hvi', x1 - 0.4, yt - 0.4, x1 + 0.42 + 0.4, yd + 0.4)
    seq = [('c',)]
    if en:
        seq += [('g', 0.15, None, 'n'), ('u', 0.3)]
    sn = strip(c, x1, yd + 0.85, 'n', 0.42, seq + [('g', N_L, None, 'S'), ('u', 0.3),
                                                  ('g', N_L, None, 'S'), ('c',)], vert=True)
    sp = strip(c, x1, 23.3, 'p', 0.42, [('c',), ('g', P_L, P_VT[0], 'S'), ('u', P_GAP),
                                         ('g', P_L, P_VT[1], 'S'), ('u', 0.5),
                                         ('g', HEAD_L, HEAD_VT, 's', 0.4), ('c',)], vert=True)
    vw(c, 'li', 2.155, 0.32, sf.sd[0].top, 0.17)               # thin footer's source to tap
    vw(c, 'li', 2.155, sf.sd[1].bottom, st.sd[0].top, 0.17)    # nf
    vw(c, 'li', 2.155, st.sd[1].bottom, sn.sd[0].top, 0.17)    # n2
    xg, yg = mid(sf.pad[0]['n'])                                # footers' gates: VDDS
    mcon(c, xg, yg)
    x, y = mid(st.pad[0]['n'])
    mcon(c, x, y)
    vw(c, 'm1', xg, yg, 33.6 + DY, 0.32)
    vw(c, 'm1', xa, RISE - 0.16, mid(sp.bar['S'])[1], 0.14)    # input
    for b in (sn.bar['S'], sp.bar['S']):                        # input gates
        y = mid(b)[1]
        hw(c, 'li', y, xa - 0.085, b.right, 0.17)
        mcon(c, xa, y)
    x, y = mid(sp.pad[-1]['s'])                                 # head gate: VSS
    hw(c, 'li', y, 1.115, x, 0.17)
    mcon(c, 1.2, y)
    vw(c, 'li', 2.155, sn.sd[1].bottom, sp.sd[0].top, 0.17)    # output
    hw(c, 'li', 22.3, 2.07, xo + 0.085, 0.17)
    mcon(c, xo, 22.3)
    vw(c, 'li', 2.155, sp.sd[1].bottom, 34.04 + DY, 0.17)      # head source: VDDS
    c.lift = lift
    return sn, sp


def korro_cell(ly):
    c = Cell(ly, 'korro_cell', LIFT)
    risers(c, XR.values(), SHIELD)
    # VSS: left shield line, stage-2 shield line, right edge line, taps
    vw(c, 'm1', 1.2, SHEET[1], 25.7)
    vw(c, 'm1', 4.5, SHEET[1], 23.5)
    vw(c, 'm1', WC - 0.15, SHEET[1], 22.8)
    tap(c, 1.5, 0.2, 2.8, 0.61, 'p')
    mcon(c, 2.155, 0.405)
    tap(c, 8.9, 0.2, 22.7, 0.61, 'p')
    for k in range(14):
        mcon(c, 9.25 + k * 1.0, 0.405)
    t = tap(c, 8.9, 22.2, 22.7, 22.61, 'p')
    hw(c, 'm1', 22.405, 9.0, WC, 0.32)
    for k in range(13):
        mcon(c, 9.4 + k * 1.0, 22.405)
    # signal lines, metal 1, from the risers up (leak nodes A and Y narrow: less wiring on Y)
    vw(c, 'm1', XR['X'], RISE - 0.16, 23.3)
    vw(c, 'm1', XR['K'], RISE - 0.16, 5.95)
    vw(c, 'm1', XR['Y'], RISE - 0.16, 23.8, 0.14)

    # ---- stage 1: vertical strips, footer below, head above -----------------
    stage1(c, XR['A'], XR['X'])

    # ---- stage 2, N side: xmnt, xmnb; xmn2; keeper ---------------------------
    x2 = 5.0
    st = strip(c, x2, 3.2, 'n', 0.42, [('c',), ('g', 0.15, None, 's'), ('c',)])
    sb = strip(c, x2 + 1.5, 3.2, 'n', 0.42, [('c',), ('g', 0.15, None, 's'), ('c',)])
    s2 = strip(c, x2, 4.4, 'n', 0.42, [('c',), ('g', 0.15, None, 'n'), ('c',)])
    sk = strip(c, x2, 6.2, 'n', 1.3, [('c',), ('g', 0.15, None, 'n'), ('u', 0.5),
                                       ('g', 0.25, 'lvt', 's'), ('c',)])
    for s, yl in ((st, Y_NTIE), (sb, Y_NBYP)):                  # NTIE, NBYP
        x, y = mid(s.pad[0]['s'])
        mcon(c, x, y)
        vw(c, 'm1', x, yl, y, 0.32)
        via1(c, x, yl)
    for s in (st, s2, sk):                                      # VSS sources
        y = mid(s.sd[0])[1]
        hw(c, 'li', y, 4.415, s.sd[0].right, 0.17)
        mcon(c, 4.5, y)
    for b in (sb.sd[1], sk.sd[-1]):                             # Y drains
        y = mid(b)[1]
        hw(c, 'li', y, b.left, XR['Y'] + 0.085, 0.17)
        mcon(c, XR['Y'], y)
    for b in (s2.pad[0]['n'], sk.pad[0]['n']):                  # X gates
        y = mid(b)[1]
        hw(c, 'li', y, XR['X'] - 0.085, b.right, 0.17)
        mcon(c, XR['X'], y)
    y = mid(sk.pad[1]['s'])[1]                                  # K gate
    hw(c, 'li', y, XR['K'] - 0.085, sk.pad[1]['s'].right, 0.17)
    mcon(c, XR['K'], y)
    # nb: xmnt, xmnb and xmn2 joined in li, then over the Y line in metal 2
    y = mid(st.sd[1])[1]
    hw(c, 'li', y, st.sd[1].left, sb.sd[0].right, 0.17)
    vw(c, 'li', mid(st.sd[1])[0], y, mid(s2.sd[1])[1], 0.17)
    x = mid(st.sd[1])[0]
    mcon(c, x, 4.0)
    via1(c, x, 4.0)

    # ---- leak stack --------------------------------------------------------------
    l2, l1, ys = leak_block(c, 8.9, 1.6)
    c.lift, lift = None, c.lift
    hw(c, 'm1', ys.center().y, XR['Y'], ys.left)
    c.lift = lift
    hw(c, 'm2', 4.0, x, mid(l2.sd[0])[0] + 0.16, 0.32)
    via1(c, mid(l2.sd[0])[0], 4.0)

    # ---- stage 2, P side: xmp2a, xmp2b (hvt); P-leak pair and bypass ----------
    c.box('nwell', 0, NW0, WC, HC)
    well_top(c, 0, WC)
    p2 = strip(c, x2, 23.4, 'p', 0.42, [('c',), ('g', 0.15, 'hvt', 'S'), ('u', 0.3),
                                         ('g', 0.15, 'hvt', 'S'), ('c',)])
    pl = strip(c, 9.5, 24.5, 'p', 2.0, [('c',), ('g', 0.35, 'lvt', 'N'), ('u', 0.3),
                                         ('g', 0.35, 'lvt', 'N'), ('c',)])
    pb = strip(c, 12.0, 24.5, 'p', 0.42, [('c',), ('g', 0.15, None, 'n'), ('c',)])
    b = p2.bar['S']                                             # X gates
    hw(c, 'li', mid(b)[1], XR['X'] - 0.085, b.right, 0.17)
    mcon(c, XR['X'], mid(b)[1])
    y = mid(p2.sd[1])[1]                                        # Y drain
    hw(c, 'li', y, p2.sd[1].left, XR['Y'] + 0.085, 0.17)
    mcon(c, XR['Y'], y)
    # pp: xmp2a source to the P-leak pair and the bypass
    xp = mid(p2.sd[0])[0]
    mcon(c, xp, mid(p2.sd[0])[1])
    vw(c, 'm1', xp, mid(p2.sd[0])[1], 24.2, 0.32)
    hw(c, 'm1', 24.2, xp - 0.16, mid(pb.sd[0])[0] + 0.16, 0.32)
    for b in (pl.sd[0], pb.sd[0]):
        x, y = mid(b)
        mcon(c, x, y)
        vw(c, 'm1', x, 24.2, y, 0.32)
    for b in (pl.sd[1], pb.sd[1]):                              # VDDS
        x, y = mid(b)
        mcon(c, x, y)
        vw(c, 'm1', x, y, 33.6, 0.32)
    b = pl.bar['N']                                             # P-leak gates: VDDS
    hw(c, 'li', mid(b)[1], b.left, pl.sd[1].right, 0.17)
    vw(c, 'li', mid(pl.sd[1])[0], pl.sd[1].top - 0.1, mid(b)[1], 0.17)
    x, y = mid(pb.pad[0]['n'])                                  # PBYPB
    hw(c, 'li', y, x, x + 0.8, 0.17)
    stack(c, x + 0.8, y, 'm2')
    return c.finish()


def cmos(c, xs, yn, yp, ln=0.15, lp=0.15, vtn=None, vtp=None, wn=0.42, wp=0.42, py=None):
    """A CMOS column: N strip [S] G [D] at yn, P strip [S] G [D] at yp, one poly
    gate between them with its pad at py, fed from the left at (xs - 0.35).
    Returns the N and P drain li boxes and the input point."""
    n = strip(c, xs, yn, 'n', wn, [('c',), ('g', ln, vtn, ''), ('c',)])
    p = strip(c, xs, yp, 'p', wp, [('c',), ('g', lp, vtp, ''), ('c',)])
    lg = min(ln, lp)
    c.box('poly', xs + 0.33, yn + wn, xs + 0.33 + lg, yp)
    py = py if py is not None else yn + wn + 0.43
    gx = xs + 0.33 + lg / 2
    c.box('poly', gx - 0.165, py, gx + 0.165, py + 0.33)
    c.add('npc', c.box('licon', gx - 0.085, py + 0.08, gx + 0.085, py + 0.25))
    hw(c, 'li', py + 0.165, xs - 0.435, gx + 0.165, 0.17)
    mcon(c, xs - 0.35, py + 0.165)
    return n, p, (xs - 0.35, py + 0.165)


def nor2(c, xn, yn, yp, wp=0.42, dy=0.0, vtp=None):
    """NOR2: N strip [D] G1 [S] G2 [D], P strip [S] G1 . G2 [D] (vtp: the PMOS
    pair's implant); gate 1 fed from the left at (xn - 0.35, yn + dy + 0.915),
    gate 2 from the right at (xn + 1.6, yn + dy + 1.515)."""
    yg = yn + dy
    n = strip(c, xn, yn, 'n', 0.42, [('c',), ('g', 0.15, None, ''), ('c',), ('g', 0.15, None, ''),
                                      ('c',)])
    p = strip(c, xn, yp, 'p', wp, [('c',), ('g', 0.15, vtp, ''), ('u', 0.33),
                                    ('g', 0.15, vtp, ''), ('c',)])
    for k, py in ((0, yg + 0.75), (1, yg + 1.35)):
        gx = xn + 0.405 + 0.48 * k
        c.box('poly', gx - 0.075, yn + 0.42, gx + 0.075, yp)
        c.box('poly', gx - 0.165, py, gx + 0.165, py + 0.33)
        c.box('licon', gx - 0.085, py + 0.08, gx + 0.085, py + 0.25)
    c.add('npc', db.DBox(xn + 0.32, yg + 0.83, xn + 0.97, yg + 1.60))   # one npc for both
    hw(c, 'li', yg + 0.915, xn - 0.435, xn + 0.57, 0.17)
    mcon(c, xn - 0.35, yg + 0.915)
    hw(c, 'li', yg + 1.515, xn + 0.72, xn + 1.685, 0.17)
    mcon(c, xn + 1.6, yg + 1.515)
    return n, p


def ptap_bus(c, x0, x1, y, vss_x):
    """A substrate tap row whose li is the VSS bus, tied to the VSS line at vss_x."""
    t = tap(c, x0, y, x1, y + 0.41, 'p')
    mcon(c, vss_x, y + 0.205)
    hw(c, 'li', y + 0.205, vss_x - 0.085, t.left, 0.17)
    return t


# ---- NAND2 (EN, Y5) and the mode decoder ------------------------------------------
WN = 14.2
XN = {'y5': 0.6, 'a1': 3.3}


def nand_block(ly):
    c = Cell(ly, 'korro_nand', LIFT_B)
    risers(c, XN.values(), (0.15, 1.05, 3.75))
    vw(c, 'm1', 1.2, SHEET[1], 25.7)                            # VSS
    vw(c, 'm1', 4.5, SHEET[1], 20.8)
    vw(c, 'm1', WN - 0.15, SHEET[1], 22.8)
    tap(c, 1.5, 0.2, 2.8, 0.61, 'p')
    mcon(c, 2.155, 0.405)
    vw(c, 'm1', XN['a1'], RISE - 0.16, 25.0)
    # the Y5 branch: stage 1 of the cell, with EN in series (N) and parallel (P)
    sn, sp = stage1(c, XN['y5'], XN['a1'], en=True)
    x, y = mid(sn.pad[0]['n'])                                  # EN, series
    hw(c, 'li', y, x, 3.985, 0.17)
    mcon(c, 3.9, y)
    vw(c, 'm1', 3.9, y, Y_EN)
    via1(c, 3.9, Y_EN)
    pe = strip(c, 4.9, 24.6, 'p', 0.42, [('c',), ('g', 0.15, None, 'n'), ('c',)])
    y = mid(pe.sd[0])[1]                                        # EN, parallel
    hw(c, 'li', y, XN['a1'] - 0.085, pe.sd[0].right, 0.17)
    mcon(c, XN['a1'], y)
    x, y = mid(pe.pad[0]['n'])
    hw(c, 'li', y, 3.815, x, 0.17)
    mcon(c, 3.9, y)
    x, y = mid(pe.sd[1])
    mcon(c, x, y)
    vw(c, 'm1', x, y, 33.6, 0.32)
    # decoder, VDDS: NBYP = not NLEAK, PBYPB = PLEAK restored, NTIE = NOR(NBYP, PBYPB)
    ptap_bus(c, 4.3, 13.4, 20.2, 4.5)
    xs = [6.8, 8.3, 9.8, 11.3]
    outs = []
    for x in xs[:3]:
        n, p, _ = cmos(c, x, 21.0, 23.6)
        vw(c, 'li', mid(n.sd[0])[0], 20.3, n.sd[0].top, 0.17)
        x0, y0 = mid(p.sd[0])
        mcon(c, x0, y0)
        vw(c, 'm1', x0, y0, 33.6, 0.32)
        for b in (n.sd[1], p.sd[1]):
            mcon(c, *mid(b))
        vw(c, 'm1', mid(n.sd[1])[0], mid(n.sd[1])[1], mid(p.sd[1])[1], 0.32)
        outs.append(mid(n.sd[1])[0])
    xn = xs[3]                                                  # NOR
    n, p = nor2(c, xn, 21.0, 23.6, dy=0.1)                      # gates PBYPB, NBYP
    via1(c, xn + 1.6, 22.615)
    for b in (n.sd[0], n.sd[2]):
        vw(c, 'li', mid(b)[0], 20.3, b.top, 0.17)
    x0, y0 = mid(p.sd[1])
    mcon(c, x0, y0)
    vw(c, 'm1', x0, y0, 33.6, 0.32)
    for b in (n.sd[1], p.sd[0]):                                # NTIE
        mcon(c, *mid(b))
    vw(c, 'm1', mid(p.sd[0])[0], 22.44, mid(p.sd[0])[1], 0.32)
    hw(c, 'm1', 22.6, mid(p.sd[0])[0] - 0.16, mid(n.sd[1])[0] + 0.16, 0.32)
    vw(c, 'm1', mid(n.sd[1])[0], Y_NTIE, 22.76, 0.32)
    via1(c, mid(n.sd[1])[0], Y_NTIE)
    # links: NLEAK, PLEAK in; PLB; NBYP to the NOR and the cells; PBYPB
    for x, yl in ((xs[0], Y_NLEAK), (xs[1], Y_PLEAK)):
        vw(c, 'm1', x - 0.35, 22.015, yl, 0.32)
        via1(c, x - 0.35, yl)
    hw(c, 'm1', 22.015, outs[1], xs[2] - 0.35)
    hw(c, 'm1', 22.015, outs[2], xn - 0.35)
    vw(c, 'm1', outs[0], Y_NBYP, 21.21, 0.32)
    via1(c, outs[0], Y_NBYP)
    via1(c, outs[0], 22.615)
    hw(c, 'm2', 22.615, outs[0], xn + 1.6, 0.32)
    vw(c, 'm1', outs[2], 23.81, Y_PBYPB, 0.32)
    via1(c, outs[2], Y_PBYPB)
    c.box('nwell', 0, NW0, WN, HC)
    well_top(c, 0, WN)
    return c.finish()


# ---- header: EN restore, switch, clamp ---------------------------------------------
WH = 6.2


def header_block(ly):
    c = Cell(ly, 'korro_header', LIFT_B)
    vw(c, 'm1', WH - 0.15, SHEET[1], 22.8)                      # VSS
    ptap_bus(c, 0.6, WH - 0.6, 12.8, WH - 0.15)
    c.box('nwell', 0.3, 15.5, WH - 0.5, 19.6)                   # VDD well
    t = tap(c, 0.9, 18.8, WH - 1.1, 19.21, 'n')
    # restore EN -> enb (hvt PMOS, L = 1) and switch/clamp enb -> VDDS (PMOS 1.26 / 0.6)
    na, pa, ia = cmos(c, 1.3, 13.6, 16.2, lp=1.0, vtp='hvt', py=14.45)
    nb, pb, ib = cmos(c, 3.6, 13.6, 16.2, lp=0.6, wp=1.26, py=14.45)
    for n in (na, nb):
        vw(c, 'li', mid(n.sd[0])[0], 12.9, n.sd[0].top, 0.17)
    for p in (pa, pb):                                          # VDD sources
        x, y = mid(p.sd[0])
        mcon(c, x, y)
        vw(c, 'm1', x, y, 19.0, 0.32)
    hw(c, 'm1', 19.0, mid(pa.sd[0])[0] - 0.16, mid(pb.sd[0])[0] + 0.16, 0.32)
    mcon(c, mid(pa.sd[0])[0], 19.005)
    mcon(c, mid(pb.sd[0])[0], 19.005)
    vw(c, 'm1', mid(pb.sd[0])[0], 19.0, Y_VDD, 0.32)
    via1(c, mid(pb.sd[0])[0], Y_VDD)
    for n, p in ((na, pa), (nb, pb)):                           # enb, VDDS
        xn_, yn_ = mid(n.sd[1])
        xp_, yp_ = mid(p.sd[1])
        mcon(c, xn_, yn_)
        mcon(c, xp_, yp_)
        vw(c, 'm1', xn_, yn_, 15.4, 0.32)
        hw(c, 'm1', 15.4, xn_ - 0.16, xp_ + 0.16, 0.32)
        vw(c, 'm1', xp_, 15.4, yp_, 0.32)
    hw(c, 'm1', 14.615, mid(na.sd[1])[0], ib[0])
    vw(c, 'm1', ia[0], ia[1], Y_EN, 0.32)                       # EN
    via1(c, ia[0], Y_EN)
    x = mid(pb.sd[1])[0]                                        # VDDS up to the rail
    vw(c, 'm1', x, mid(pb.sd[1])[1], 33.6, 0.32)
    c.box('nwell', 0, NW0, WH, HC)
    well_top(c, 0, WH)
    return c.finish()


# ---- squarer: starved Schmitt on VDDS, inverter, EN restore and NOR on VDD -------
WS = 14.6
XS = {'TAP': 0.6}


def squarer_block(ly):
    c = Cell(ly, 'korro_squarer', LIFT_B)
    risers(c, XS.values(), (0.15, 1.05))
    vw(c, 'm1', 1.2, SHEET[1], 25.7)                            # VSS
    vw(c, 'm1', 5.9, SHEET[1], 24.1)
    vw(c, 'm1', WS - 0.15, SHEET[1], 22.8)
    vw(c, 'm1', XS['TAP'], RISE - 0.16, 24.2)
    ptap_bus(c, 1.5, 5.6, 11.7, 5.9)
    sn = strip(c, 1.95, 12.4, 'n', 0.42, [('c',), ('g', 8, None, 'n', 7.7), ('u', 0.3),
                                           ('g', 0.15, None, 'S'), ('c',), ('g', 0.15, None, 'S'),
                                           ('c',)], vert=True)
    sp = strip(c, 1.95, 23.3, 'p', 0.42, [('c',), ('g', 0.15, None, 'S'), ('c',),
                                           ('g', 0.15, None, 'S'), ('u', 0.3),
                                           ('g', 8, None, 's', 0.4), ('c',)], vert=True)
    vw(c, 'li', 2.155, 11.9, sn.sd[0].top, 0.17)                # foot source: VSS
    x, y = mid(sn.pad[0]['n'])                                  # foot gate: VDDS
    mcon(c, x, y)
    vw(c, 'm1', x, y, 33.6, 0.32)
    for b in (sn.bar['S'], sp.bar['S']):                        # IN
        y = mid(b)[1]
        hw(c, 'li', y, XS['TAP'] - 0.085, b.right, 0.17)
        mcon(c, XS['TAP'], y)
    x, y = mid(sp.pad[2]['s'])                                  # head gate: VSS
    hw(c, 'li', y, 1.115, x, 0.17)
    mcon(c, 1.2, y)
    vw(c, 'li', 2.155, sp.sd[2].bottom, 34.04, 0.17)            # head source: VDDS
    vw(c, 'li', 2.155, sn.sd[2].bottom, sp.sd[0].top, 0.17)    # z
    hw(c, 'li', 22.6, 2.07, 3.385, 0.17)
    mcon(c, 3.3, 22.6)
    vw(c, 'm1', 3.3, 19.5, 23.6, 0.32)
    # feedback: xsn3 (sn, z, VDDS), xsp3 (sp, z, VSS)
    ysn, ysp = mid(sn.sd[1])[1], mid(sp.sd[1])[1]
    f3 = strip(c, 4.2, ysn - 0.21, 'n', 0.42, [('c',), ('g', 0.3, None, 's'), ('c',)])
    p3 = strip(c, 5.0, ysp - 0.21 + 0.3, 'p', 0.42, [('c',), ('g', 0.3, None, 's'), ('c',)])
    hw(c, 'li', ysn, 2.07, f3.sd[0].right, 0.17)
    hw(c, 'li', ysp, 2.07, 2.4, 0.17)
    vw(c, 'li', 2.8, ysp - 0.085, mid(p3.sd[0])[1] + 0.085, 0.17)
    hw(c, 'li', ysp, 2.3, 2.885, 0.17)
    hw(c, 'li', mid(p3.sd[0])[1], 2.715, p3.sd[0].right, 0.17)
    for b in (f3.pad[0]['s'], p3.pad[0]['s']):
        y = mid(b)[1]
        hw(c, 'li', y, 3.215, b.right, 0.17)
        mcon(c, 3.3, y)
    x, y = mid(f3.sd[1])
    mcon(c, x, y)
    vw(c, 'm1', x, y, 33.6, 0.32)
    x, y = mid(p3.sd[1])
    hw(c, 'li', y, x, 5.985, 0.17)
    mcon(c, 5.9, y)
    # inverter z -> zb on VDDS
    ptap_bus(c, 6.2, 9.0, 20.2, 5.9)
    n, p, ip = cmos(c, 7.0, 21.0, 23.6)
    vw(c, 'li', mid(n.sd[0])[0], 20.3, n.sd[0].top, 0.17)
    x, y = mid(p.sd[0])
    mcon(c, x, y)
    vw(c, 'm1', x, y, 33.6, 0.32)
    for b in (n.sd[1], p.sd[1]):
        mcon(c, *mid(b))
    xzb = mid(n.sd[1])[0]
    vw(c, 'm1', xzb, 13.8, mid(p.sd[1])[1], 0.32)
    via1(c, 3.3, 19.5)
    hw(c, 'm2', 19.5, 3.3, ip[0], 0.32)
    via1(c, ip[0], 19.5)
    vw(c, 'm1', ip[0], 19.5, ip[1], 0.32)
    # VDD: EN restore (hvt, L = 1) and the NOR (hvt PMOS pair 0.84 wide)
    c.box('nwell', 6.4, 14.9, WS - 0.5, 19.6)
    tap(c, 7.0, 18.8, WS - 1.1, 19.21, 'n')
    ptap_bus(c, 6.6, WS - 0.6, 12.4, WS - 0.15)
    xn, xr = 8.4, 11.2                                          # NOR, restore
    ne, pe, ie = cmos(c, xr, 13.2, 15.8, lp=1.0, vtp='hvt', py=14.05)
    nn, pn = nor2(c, xn, 13.2, 15.8, 0.84, vtp='hvt')
    hw(c, 'm1', 14.115, xzb - 0.16, xn - 0.19, 0.32)            # zb gate
    vw(c, 'm1', xzb, 13.8, 14.27, 0.32)
    for b in (ne.sd[0], nn.sd[1]):                              # VSS
        vw(c, 'li', mid(b)[0], 12.5, b.top, 0.17)
    for b in (pe.sd[0], pn.sd[0]):                              # VDD, to the n-tap
        x, y = mid(b)
        mcon(c, x, y)
        vw(c, 'm1', x, y, 19.0, 0.32)
        mcon(c, x, 19.005)
    vw(c, 'm1', mid(pn.sd[0])[0], 19.0, Y_VDD, 0.32)
    via1(c, mid(pn.sd[0])[0], Y_VDD)
    xn_, yn_ = mid(ne.sd[1])                                    # enb
    xp_, yp_ = mid(pe.sd[1])
    mcon(c, xn_, yn_)
    mcon(c, xp_, yp_)
    vw(c, 'm1', xn_, yn_, 15.0, 0.32)
    hw(c, 'm1', 15.0, xn_ - 0.16, xp_ + 0.16, 0.32)
    vw(c, 'm1', xp_, 15.0, yp_, 0.32)
    via1(c, xp_, 15.2)
    hw(c, 'm2', 15.2, xp_, xn + 1.6, 0.32)
    via1(c, xn + 1.6, 15.2)
    vw(c, 'm1', xn + 1.6, 14.715, 15.2, 0.32)
    vw(c, 'm1', ie[0], ie[1], Y_EN, 0.32)                       # EN
    via1(c, ie[0], Y_EN)
    for b in (nn.sd[0], nn.sd[2], pn.sd[1]):                    # OUT
        mcon(c, *mid(b))
    hw(c, 'm1', 12.6, mid(nn.sd[0])[0] - 0.16, mid(nn.sd[2])[0] + 0.16, 0.32)
    for b in (nn.sd[0], nn.sd[2]):
        vw(c, 'm1', mid(b)[0], 12.6, mid(b)[1], 0.32)
    vw(c, 'm1', mid(pn.sd[1])[0], mid(nn.sd[2])[1], mid(pn.sd[1])[1], 0.32)
    via1(c, mid(nn.sd[2])[0], 12.6)
    hw(c, 'm2', 12.6, mid(nn.sd[2])[0], WS, 0.32)
    c.box('nwell', 0, NW0, WS, HC)
    well_top(c, 0, WS)
    return c.finish()


# ---- end dummy: the leak stack with every terminal on VSS ----------------------------
WD = 15.4


def dummy_block(ly):
    c = Cell(ly, 'korro_dummy', LIFT)
    tap(c, 0.8, 0.2, 14.6, 0.61, 'p')
    for k in range(14):
        mcon(c, 1.15 + k * 1.0, 0.405)
    tap(c, 0.8, 22.2, 14.6, 22.61, 'p')
    l2, l1, ys = leak_block(c, 0.8, 1.6)
    vw(c, 'm1', WD - 0.15, SHEET[1], 22.8)
    hw(c, 'm1', 22.405, 0.9, WD, 0.32)
    for k in range(13):
        mcon(c, 1.3 + k * 1.0, 22.405)
    c.lift, lift = None, c.lift
    for y in (4.0, 1.6 + W2 + 2.2, ys.center().y):              # every strap to VSS
        hw(c, 'm1', y, 4.0, WD, 0.32)
    c.lift = lift
    c.box('nwell', 0, NW0, WD, HC)
    well_top(c, 0, WD)
    return c.finish()


# ---- C_VDDS: eighteen 30 x 30 um MIM units below the row ----------------------------
MIM_Y = -43.4                  # capm bottom edge; the row's channel ends at -11.1


def mim_bank(c, x0, n=6, rows=3, w=30.0, gap=2.0):
    """rows of n capm units on one metal-3 VSS plate (it reaches up to VSS
    track 0), each under its own metal-4 VDDS plate with via3s, the plates
    joined along each row and up each column."""
    x1 = x0 + n * w + (n - 1) * gap
    y0 = MIM_Y - (rows - 1) * (w + gap)
    c.box('m3', x0 - 0.5, y0 - 0.5, x1 + 0.5, TRACK[0] + 0.4)
    for r in range(rows):
        cy = MIM_Y - r * (w + gap)
        for k in range(n):
            cx = x0 + k * (w + gap)
            c.box('capm', cx, cy, cx + w, cy + w)
            c.box('m4', cx + 0.2, cy + 0.2, cx + w - 0.2, cy + w - 0.2)
            for i in range(29):
                for j in range(29):
                    x, y = cx + 1.0 + i, cy + 1.0 + j
                    c.box('via3', x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            if k:
                c.box('m4', cx - gap - 0.2, cy + w / 2 - 1, cx + 0.2, cy + w / 2 + 1)
            if r:
                c.box('m4', cx + w / 2 - 1, cy + w - 0.2, cx + w / 2 + 1, cy + w + gap + 0.2)
    return x1


# ---- korro_core: the abutted row -------------------------------------------------
# Folded ring order: every link spans at most two cell pitches, TAP (X3) beside
# the squarer. Riser points: (block, riser) as in each block's X dictionary.
ORDER = ('dummy', 'header', 'nand', 'c5', 'c1', 'c4', 'c2', 'c3', 'squarer', 'dummy')
RX = {'A': XR['A'], 'X': XR['X'], 'K': XR['K'], 'Y': XR['Y'], 'y5': XN['y5'], 'a1': XN['a1'],
      'TAP': XS['TAP']}
ROUTE = {                      # net: channel track, riser points
    'a1': ('XC', [('nand', 'a1'), ('c5', 'K'), ('c1', 'A')]),
    'x2': ('XC', [('c1', 'K'), ('c2', 'X')]),
    'TAP': ('XC', [('c2', 'K'), ('c3', 'X'), ('squarer', 'TAP')]),
    'x5': ('XB', [('c5', 'X'), ('c4', 'K')]),
    'x4': ('XA', [('c4', 'X'), ('c3', 'K')]),
    'y5': ('T1', [('nand', 'y5'), ('c5', 'Y')]),
    'y1': ('T1', [('c1', 'Y'), ('c2', 'A')]),
    'y4': ('T2', [('c4', 'Y'), ('c5', 'A')]),
    'y2': ('T2', [('c2', 'Y'), ('c3', 'A')]),
    'y3': ('T3', [('c4', 'A'), ('c3', 'Y')]),
}


def korro_core(ly):
    top = Cell(ly, 'korro_core', LIFT)
    blocks = {'dummy': (dummy_block(ly), WD), 'header': (header_block(ly), WH),
              'nand': (nand_block(ly), WN), 'cell': (korro_cell(ly), WC),
              'squarer': (squarer_block(ly), WS)}
    x, at = 0.0, {}
    for name in ORDER:
        blk, w = blocks['cell' if name[0] == 'c' and name[1:].isdigit() else name]
        top.place(blk, x, 0)
        at.setdefault(name, x)
        x += w
    xe = x
    c = top
    # VSS: the metal-1 sheet under the channel, with a hole at each riser's via
    sheet = db.Region(db.DBox(0, SHEET[0], xe, SHEET[1]).to_itype(ly.dbu))
    holes = db.Region()
    for net, (tr, pts) in ROUTE.items():
        y = TRACK[T[tr]]
        xs = [at[b] + RX[r] for b, r in pts]
        for xr in xs:
            holes.insert(db.DBox(xr - 0.44, y - 0.44, xr + 0.44, y + 0.44).to_itype(ly.dbu))
            vw(c, 'li', xr, y, RB + 0.1, 0.17)
            mcon(c, xr, y)
            via1(c, xr, y)
        hw(c, 'm2', y, min(xs) - 0.16, max(xs) + 0.16, 0.14 if net[0] == 'y' else 0.32)
    # no sheet under the leak nodes' tracks (less capacitance on Y), except
    # where another net's riser passes under the track
    slots = db.Region()
    for net, (tr, pts) in ROUTE.items():
        if net[0] != 'y':
            continue
        y = TRACK[T[tr]]
        xs = [at[b] + RX[r] for b, r in pts]
        slot = db.Region(db.DBox(min(xs), y - SLOT, max(xs), y + SLOT).to_itype(ly.dbu))
        for other, (tr2, pts2) in ROUTE.items():
            if other != net and TRACK[T[tr2]] < y:
                for b, r in pts2:
                    xr = at[b] + RX[r]
                    slot -= db.Region(db.DBox(xr - 0.5, y - 1, xr + 0.5, y + 1).to_itype(ly.dbu))
        slots += slot
    c.c.shapes(ly.layer(*LY['m1'])).insert(sheet - holes - slots)
    # VSS tracks between the signal tracks, tied to the sheet; track 0 to the MIM plate
    x0, x1 = at['nand'], at['squarer'] + WS
    for t in VSS_T:
        hw(c, 'm2', TRACK[t], x0, x1, 0.32)
        for k in range(int((x1 - x0) / 2.0)):
            xv = x0 + 1.0 + 2.0 * k
            c.box('via', xv - 0.075, TRACK[t] - 0.075, xv + 0.075, TRACK[t] + 0.075)
            if t == 0:
                c.box('via2', xv - 0.1, TRACK[t] - 0.1, xv + 0.1, TRACK[t] + 0.1)
    # mode and enable lines along the row (metal 2)
    xc3 = at['c3'] + WC
    for y, a, b in ((Y_NTIE, x0, xc3), (Y_NBYP, x0, xc3), (Y_PBYPB, x0, xc3),
                    (Y_NLEAK, 0, at['nand'] + WN), (Y_PLEAK, 0, at['nand'] + WN),
                    (Y_EN, 0, x1), (Y_VDD, 0, x1)):
        hw(c, 'm2', y, a, b, 0.32)
    hw(c, 'm2', 12.6, x1, xe, 0.32)                             # OUT to the row's end
    # C_VDDS below the channel; its VDDS plates up to the rail over the left dummy
    mim_bank(c, -4.0)
    vw(c, 'm4', 6.0, MIM_Y + 29.0, 34.2, 2.0)
    for xv in (5.5, 6.5):
        via3(c, xv, 33.95)
        via2(c, xv, 33.95)
        via1(c, xv, 33.95)
    # ports: each line carried out to the block's edge (the MIM bank's plate
    # sets it, 4.5 um past the row's ends), so that an SoC reaches it from
    # outside the block; its pin shape (layout/lef.py's PIN) runs from the edge
    # through the label, 0.32 um wide
    bb = c.c.dbbox()
    for name, lay, x, y in (('VSS', 'm1', 2.0, -3.0), ('VDD', 'm2', 0.5, Y_VDD),
                            ('EN', 'm2', 0.5, Y_EN), ('NLEAK', 'm2', 0.5, Y_NLEAK),
                            ('PLEAK', 'm2', 0.5, Y_PLEAK), ('OUT', 'm2', xe - 0.5, 12.6)):
        edge = bb.left if x < xe / 2 else bb.right
        hw(c, lay, y, edge, x, 0.32)
        c.label(lay, x, y, name, pin=False)
        yp = c.up(y)
        c.c.shapes(ly.layer(*PIN[lay])).insert(
            db.DBox(min(edge, x - 0.07), yp - 0.16, max(edge, x + 0.07), yp + 0.16))
    return c.finish()


def cell_test(ly):
    """korro_cell alone, with its own rails and labels, for a first LVS."""
    c = korro_cell(ly)
    c.box('m1', -0.3, SHEET[0], WC, SHEET[1])
    c.box('nwell', -0.5, NW0, WC + 0.5, HC + 0.3)
    for n, x in XR.items():
        c.label('li', x, RB + 0.1, n)
    for n, y in (('NTIE', Y_NTIE), ('NBYP', Y_NBYP), ('PBYPB', Y_PBYPB)):
        hw(c, 'm2', y, -0.3, WC, 0.32)
        c.label('m2', 0, y, n)
    c.label('m1', 0.2, 33.95, 'VDDS')
    c.label('m1', 0.2, -3.0, 'VSS')
    return c


if __name__ == '__main__':
    ly = db.Layout()
    ly.dbu = 0.001
    os.makedirs('build/gds', exist_ok=True)
    if len(sys.argv) > 1 and sys.argv[1] == 'cell':
        cell_test(ly)
        ly.write('build/gds/korro_cell.gds')
    else:
        korro_core(ly)
        ly.write(sys.argv[1] if len(sys.argv) > 1 else 'build/gds/korro_core.gds')
