# ==============================================================
# core.py   Drawn sense core cells for sky130A
# ==============================================================

import sys
from pathlib import Path

import gdstk

GRID = 0.005

NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA   = (68, 44)
MET2  = (69, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
NPC   = (95, 20)
POLY_RESISTOR = (66, 13)
RPM   = (86, 20)
LVTN  = (125, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5)}

# --------------------------------------------------------------
# Rules used by the helpers
# --------------------------------------------------------------

CUT       = 0.17    # licon and mcon
END       = 0.31    # diffusion past the last gate
MID       = 0.30    # diffusion between two gates
HEAD      = 0.33    # poly head of a gate contact
HEAD_GAP  = 0.20    # head to diffusion
PITCH     = 0.48    # met1 track pitch
TIGHT     = 0.40    # packed track pitch
TRACK     = 0.26    # met1 track width
RAIL      = 0.48    # met1 width of a tap rail
GROUP_GAP   = 0.30  # diffusion to diffusion of one flavour
FLAVOUR_GAP = 0.80  # lvt to plain


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Sheet:
    """One leaf cell: shapes, the nets of its routing shapes and its tracks."""

    def __init__(self, name, reserve=None, draft=False):
        self.cell = gdstk.Cell(name)
        self.draft = draft
        self.nets = {LI: [], MET1: [], MET2: [], POLY: []}
        self.tracks = {}
        self.diffs = {"n": [], "p": [], "ntap": [], "ptap": []}
        self.lvt = []
        self.wells = {}
        self.heads = []
        self.drops = {}
        self.used = {}
        self.columns = []
        self.rails = set()
        self.reached = {}
        self.straps = []
        self.bands = {}
        self.reserve = reserve or {}

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, y0, x1, y1 = map(snap, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        if layer in self.nets and net is not None:
            self.nets[layer].append((x0, y0, x1, y1, net))
        return x0, y0, x1, y1

    def cut(self, layer, x, y, size=CUT, net=None):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, net, y, x=None, layer=MET1):
        """Port label on the track of net at y, over its first contact unless x is given."""
        if x is None and (net, snap(y)) in self.rails:
            x = min(x0 for ty, x0, _ in self.tracks[net] if ty == snap(y)) + 0.4
        elif x is None:
            x = min(self.used[(net, snap(y))])
        self.use(net, x, y)
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    # ----------------------------------------------------------
    # Tracks, rails and links
    # ----------------------------------------------------------

    def track(self, net, y, x0, x1, band=None):
        """A met1 track that may run from x0 to x1; it is drawn at the end over its contacts only."""
        if net in self.reserve:
            x0, x1 = max(x0, self.reserve[net][0]), min(x1, self.reserve[net][1])
        self.tracks.setdefault(net, []).append((snap(y), snap(x0), snap(x1)))
        self.used[(net, snap(y))] = []
        if band is not None:
            self.bands.setdefault(band, {})[net] = snap(y)

    def use(self, net, x, y):
        key = (net, snap(y))
        if key in self.used:
            self.used[key].append(x)
            self.reached.setdefault(key, []).append(x)

    def strap(self, net, x, start, y):
        """Li from start up or down to a track at y, kept for the packing of the tracks."""
        self.rect(LI, x - 0.085, min(start, y - 0.085), x + 0.085, max(start, y + 0.085), net)
        self.straps.append((net, snap(x), snap(start), snap(y)))

    def rail(self, net, y, x0, x1, kind, well=None):
        """Tap strip under a met1 rail: kind "ptap" on the substrate, "ntap" in a well."""
        # The tap stops short of the ends, so its well and implant stay inside the cell.
        tap = self.rect(TAP, x0 + 0.2, y - 0.205, x1 - 0.2, y + 0.205)
        self.diffs[kind].append(tap)
        if kind == "ntap":
            self.wells.setdefault(well or net, []).append(tap)
        self.rect(LI, x0, y - 0.165, x1, y + 0.165, net)
        count = int((x1 - x0 - 0.64 - CUT) / 0.51) + 1
        start = (x0 + x1) / 2 - (count - 1) * 0.51 / 2
        for index in range(count):
            self.cut(LICON, start + index * 0.51, y)
            self.cut(MCON, start + index * 0.51, y)
        self.rect(MET1, x0, y - RAIL / 2, x1, y + RAIL / 2, net)
        self.rails.add((net, snap(y)))
        self.tracks.setdefault(net, []).append((snap(y), snap(x0), snap(x1)))

    def link(self, net, x=None):
        """Met2 column joining every track of net; with no x, the free place nearest their contacts."""
        if x is None:
            xs = [value for (name, _), values in self.used.items() if name == net for value in values]
            ys = [y for y, _, _ in self.tracks[net]]
            centre = snap(sum(xs) / len(xs))
            for step in range(200):
                x = snap(centre + (step + 1) // 2 * 0.25 * (1 if step % 2 else -1))
                if all(x0 + 0.2 <= x <= x1 - 0.2 for _, x0, x1 in self.tracks[net]) and not any(
                        abs(x - other) < 0.55 and low < max(ys) + 0.5 and high > min(ys) - 0.5
                        for other, low, high in self.columns):
                    break
            else:
                raise ValueError(f"{self.cell.name}: no place for the link of {net}")
        ys = [y for y, x0, x1 in self.tracks[net] if x0 + 0.2 <= x <= x1 - 0.2]
        if len(ys) < 2:
            raise ValueError(f"{self.cell.name}: link of {net} at x = {x} meets {len(ys)} track")
        for y in ys:
            self.cut(VIA, x, y, 0.15)
            if (net, snap(y)) in self.used:
                self.used[(net, snap(y))].append(x)
        self.rect(MET2, x - 0.13, min(ys) - 0.16, x + 0.13, max(ys) + 0.16, net)
        self.columns.append((x, min(ys), max(ys)))

    def drop(self, net, x, y):
        """Contact from a gate's li to its track, merged with a near one of the same net.

        Heads of the two rows meet on a shared track; drops closer than a contact pitch would
        leave a notch in li and two overlapping mcons, so they are bridged and share one mcon.
        """
        key = (net, snap(y))
        if key in self.rails:
            return
        for other in self.drops.get(key, []):
            if abs(other - x) < 0.5:
                self.rect(LI, min(x, other) - 0.085, y - 0.085, max(x, other) + 0.085, y + 0.085, net)
                return
        self.drops.setdefault(key, []).append(x)
        self.cut(MCON, x, y)
        self.use(net, x, y)

    # ----------------------------------------------------------
    # Finger row
    # ----------------------------------------------------------

    def fingers(self, x, yd, w, gates, nets, kind, up, sd, gate, lvt=False, well="VDD"):
        """One diffusion with gates [(net, l)] between S/D nets (None: no contact).

        up: S/D contacts run up to their tracks in sd and gates down to theirs in gate;
        otherwise the row is mirrored. An S/D net with no track in sd but one in gate
        crosses to the gate channel. Returns the right edge of the diffusion.
        """
        sign = 1 if up else -1
        base = yd if up else yd + w

        def ry(dy):
            return base - sign * dy

        def across(net):
            return net is not None and net not in sd and net in gate

        # A lone gate shorter than its head spreads the head over the diffusion beside it,
        # so the gap to the next group grows to keep poly spacing between heads.
        def joined(index, other):
            return gates[index][0] == gates[other][0] and not across(nets[max(index, other)])

        def spread(index):
            length = gates[index][1]
            alone = not any(joined(index, other) for other in (index - 1, index + 1) if 0 <= other < len(gates))
            return max(0.0, (HEAD - length) / 2) if alone else 0.0

        # A contact crossing to the channel passes between two heads, so it keeps
        # li spacing to the head contacts of the gates beside it.
        clear = 2 * CUT

        ends = [END, END]
        if across(nets[0]):
            ends[0] = max(END, clear - gates[0][1] / 2 + 0.145)
        if across(nets[-1]):
            ends[1] = max(END, clear - gates[-1][1] / 2 + 0.145)
        spans, cursor = [], x + ends[0]
        for index, (net, length) in enumerate(gates):
            if index:
                gap = MID
                if not joined(index, index - 1):
                    gap = max(MID, spread(index - 1) + spread(index) + 0.21)
                if across(nets[index]):
                    gap = max(gap, 2 * clear - min(length, gates[index - 1][1]))
                cursor += snap(gap)
            spans.append((cursor, cursor + length))
            cursor += length
        right = cursor + ends[1]
        diff = self.rect(DIFF, x, yd, right, yd + w)
        self.diffs[kind].append(diff)
        if lvt:
            self.lvt.append(diff)
        if kind == "p":
            self.wells.setdefault(well, []).append(diff)

        # source and drain contacts
        centres = [x + 0.145] + [(spans[i][1] + spans[i + 1][0]) / 2 for i in range(len(spans) - 1)] + [right - 0.145]
        count = int((w - 0.12 - CUT) / 0.34 + 1e-6) + 1
        lows = [yd + w / 2 + (i - (count - 1) / 2) * 0.34 for i in range(count)]
        for cx, net in zip(centres, nets):
            if net is None:
                continue
            for cy in lows:
                self.cut(LICON, cx, cy)
            ty = gate[net] if across(net) else sd[net]
            bottom, top = lows[0] - CUT / 2 - 0.08, lows[-1] + CUT / 2 + 0.08
            self.rect(LI, cx - 0.085, bottom, cx + 0.085, top, net)
            self.strap(net, cx, bottom if ty < bottom else top, ty)
            self.drop(net, cx, ty)

        # gate groups, each with one poly head
        groups = []
        for index, ((net, _), span) in enumerate(zip(gates, spans)):
            if groups and groups[-1][0] == net and not across(nets[index]):
                groups[-1][1].append(span)
                groups[-1][2].append(index)
            else:
                groups.append((net, [span], [index]))
        heads = []
        for net, group, members in groups:
            far = HEAD_GAP + HEAD
            centre = (group[0][0] + group[-1][1]) / 2

            # A lone end gate beside a crossing drain takes its head out over the end
            # of the diffusion, away from the drain's strap, to cut their coupling.
            if len(members) == 1 and len(gates) > 1:
                index = members[0]
                if index == 0 and across(nets[1]) and not across(nets[0]):
                    centre -= max(0.0, min(0.3, centre - x - 0.2))
                elif index == len(gates) - 1 and across(nets[index]) and not across(nets[index + 1]):
                    centre += max(0.0, min(0.3, right - centre - 0.2))
            left = min(group[0][0], centre - HEAD / 2)
            right_edge = max(group[-1][1], centre + HEAD / 2)
            self.rect(POLY, left, ry(far - HEAD), right_edge, ry(far), net)
            for g0, g1 in group:
                self.rect(POLY, g0, ry(far - HEAD), g1, ry(-(w + 0.13)), net)
            cy = ry(far - HEAD / 2)
            self.cut(LICON, centre, cy)
            heads.append((centre, cy))
            self.heads.append((snap(centre), net, kind))
            self.rect(LI, centre - 0.085, cy - HEAD / 2, centre + 0.085, cy + HEAD / 2, net)
            if net in gate:
                self.strap(net, centre, cy, gate[net])
                self.drop(net, centre, gate[net])
                continue

            # a dummy's gate ties to its own source beside it
            side = members[0] if nets[members[0]] == net else members[-1] + 1
            if nets[side] != net:
                raise ValueError(f"{self.cell.name}: gate {net} has no track and no contact beside it")
            cx = centres[side]
            self.rect(LI, cx - 0.085, min(cy, lows[0]), cx + 0.085, max(cy, lows[-1]), net)
            self.rect(LI, min(cx, centre) - 0.085, cy - 0.085, max(cx, centre) + 0.085, cy + 0.085, net)
        xs = [hx for hx, _ in heads]
        ys = [hy for _, hy in heads]
        self.rect(NPC, min(xs) - 0.185, min(ys) - 0.185, max(xs) + 0.185, max(ys) + 0.185)
        return right

    # ----------------------------------------------------------
    # Implants, wells and checks
    # ----------------------------------------------------------

    def grown(self, rects, margin, close=0.5):
        shapes = [gdstk.rectangle((a, b), (c, d)) for a, b, c, d in rects]
        if not shapes:
            return []
        opened = gdstk.offset(shapes, margin + close, join="miter")
        return gdstk.offset(opened, -close, join="miter")

    def finish(self, wells):
        for (net, y), xs in self.used.items():
            if xs:
                left, right = min(xs) - 0.2, max(xs) + 0.2
                if right - left < 0.4:
                    left, right = left - 0.1, right + 0.1
                self.rect(MET1, left, y - TRACK / 2, right, y + TRACK / 2, net)
        for polygon in self.grown(self.diffs["n"] + self.diffs["ntap"], 0.125, 0.3):
            self.cell.add(gdstk.Polygon(polygon.points, *NSDM))
        for polygon in self.grown(self.diffs["p"] + self.diffs["ptap"], 0.125, 0.3):
            self.cell.add(gdstk.Polygon(polygon.points, *PSDM))
        for polygon in self.grown(self.lvt, 0.18, 0.3):
            self.cell.add(gdstk.Polygon(polygon.points, *LVTN))
        for name, rects in self.wells.items():
            if name.split(":")[0] not in wells:
                raise ValueError(f"{self.cell.name}: well {name} has no tie")
            x0 = min(r[0] for r in rects) - 0.2
            y0 = min(r[1] for r in rects) - 0.2
            x1 = max(r[2] for r in rects) + 0.2
            y1 = max(r[3] for r in rects) + 0.2
            self.rect(NWELL, x0, y0, x1, y1)
        if not self.draft:
            self.check()

    def check(self):
        """Different nets too close on li, met1, met2 or poly: a slip in the tables."""
        spacing = {LI: 0.17, MET1: 0.14, MET2: 0.14, POLY: 0.21}
        problems = []
        for layer, shapes in self.nets.items():
            shapes = sorted(shapes)
            for i, (a0, b0, a1, b1, net) in enumerate(shapes):
                for c0, d0, c1, d1, other in shapes[i + 1:]:
                    if c0 >= a1 + spacing[layer]:
                        break
                    gap_x = max(c0 - a1, a0 - c1)
                    gap_y = max(d0 - b1, b0 - d1)
                    if other == net:
                        continue
                    if max(gap_x, gap_y) < spacing[layer] - 1e-6:
                        problems.append(f"{layer}: {net} {(a0, b0, a1, b1)} against {other} {(c0, d0, c1, d1)}")
        if problems:
            raise ValueError(f"{self.cell.name}:\n  " + "\n  ".join(problems[:20]))


def ranks(plan, band, nets):
    """Rows of a band from the bottom: a row each on the first pass, then as packed."""
    if plan is None:
        return {net: index for index, net in enumerate(nets)}
    return {net: plan[band][net] for net in nets}


def height(rows):
    return max(rows.values()) + 1 if rows else 0


def column(sheet, rows, y, x0, x1, band, pitch=TIGHT):
    """Tracks of a band from y up, one a pitch: {net: y}."""
    placed = {}
    for net, rank in rows.items():
        placed[net] = y + rank * pitch
        sheet.track(net, placed[net], x0, x1, band)
    return placed


def bands(sheet, plan, x0, x1, bottom, nets_n, nets_mid, nets_p, n_height, p_height, n_reach, p_reach, well="VDD",
          nets_upper=()):
    """Tracks of a cell with an NMOS row under a PMOS row: {side: {net: y}} and the rows' gate-side edges.

    S/D tracks start over their own diffusion, so short lists cost no height. Nets in
    nets_upper get a second track of the channel, above the first, for the PMOS row.
    """
    low, mid, upper, high = (ranks(plan, band, nets) for band, nets in
                             (("low", nets_n), ("mid", nets_mid), ("upper", nets_upper), ("high", nets_p)))
    rail_n = bottom + 0.3
    n_top = max(rail_n + 0.5 + n_height, rail_n + 0.55 + 0.3 + (height(low) - 1) * TIGHT if low else 0)
    low = column(sheet, low, n_top - 0.3 - (height(low) - 1) * TIGHT, x0, x1, "low")
    y = n_top + n_reach + 0.35
    rows_mid, rows_upper = height(mid), height(upper)
    mid = column(sheet, mid, y, x0, x1, "mid")
    y += (rows_mid - 1) * TIGHT
    if upper:
        upper = column(sheet, upper, y + TIGHT, x0, x1, "upper")
        y += rows_upper * TIGHT
    yd_p = y + 0.35 + p_reach
    high = column(sheet, high, yd_p + 0.3, x0, x1, "high")
    rail_p = max([ty + 0.55 for ty in high.values()] + [yd_p + p_height + 0.5])
    low["VSS"], high[well] = rail_n, rail_p
    for net, y in (("VSS", rail_n), (well, rail_p)):
        sheet.rails.add((net, snap(y)))
    return {"low": low, "mid": mid, "upper": upper, "high": high}, n_top, yd_p


def rails(sheet, tracks, width, well="VDD"):
    """Substrate and well rails across the finished rows."""
    sheet.rail("VSS", tracks["low"]["VSS"], 0, width, "ptap")
    sheet.rail(well, tracks["high"][well], 0, width, "ntap")


def pack(sheet):
    """Rows of every band, packed by the spans of their contacts: {band: {net: row}}.

    Nets on one row keep met1 spacing. A strap that comes into the band from below
    must end under any strap of another net that comes from above beside it, so the
    rows follow those pairs; a net reaching more than one band keeps the span of all
    its contacts, where its link column will be placed.
    """
    spans, count = {}, {}
    for (net, _), xs in sheet.reached.items():
        if xs:
            count[net] = count.get(net, 0) + 1
    plan = {}
    for band, members in sheet.bands.items():
        for net, y in members.items():
            keys = [key for key in sheet.reached if key[0] == net] if count.get(net, 0) > 1 else [(net, y)]
            xs = [x for key in keys for x in sheet.reached.get(key, [])]
            spans[(band, net)] = (min(xs) - 0.3, max(xs) + 0.3) if xs else None
        low, high = min(members.values()), max(members.values())
        below = {net: [] for net in members}
        above = {net: [] for net in members}
        for net, x, start, end in sheet.straps:
            if members.get(net) != end:
                continue
            if start < low - 1e-6:
                below[net].append(x)
            elif start > high + 1e-6:
                above[net].append(x)
        under = {net: set() for net in members}
        for first in members:
            for second in members:
                if first != second and any(abs(a - b) < 2 * CUT - 1e-6 for a in below[first] for b in above[second]):
                    under[second].add(first)
        placed, rows, pending = {}, [], [net for net in members if spans[(band, net)]]
        while pending:
            ready = [net for net in pending if under[net] <= set(placed)]
            if not ready:
                raise ValueError(f"{sheet.cell.name}: straps of {pending} cross in band {band}")
            net = ready[0]
            left, right = spans[(band, net)]
            rank = max([placed[other] + 1 for other in under[net]], default=0)
            while rank < len(rows) and any(left < r + 0.14 and l < right + 0.14 for l, r in rows[rank]):
                rank += 1
            while len(rows) <= rank:
                rows.append([])
            rows[rank].append((left, right))
            placed[net] = rank
            pending.remove(net)
        plan[band] = placed
    reserve = {}
    for (band, net), span in spans.items():
        if span and count.get(net, 0) > 1:
            reserve[net] = span
    return plan, reserve


def imbalance(sheet, pairs, partners=(), swings=None):
    """Track beside track, in um of overlap, that one net of each pair has and the other lacks.

    A neighbour that is one of partners is matched by its partner, so A beside OUT
    balances AB beside OUTB. Neighbours in swings, {net: +1 rising or -1 falling},
    switch together, so their overlaps are summed with those signs before the
    difference is taken, and that kick is returned apart: (kick, rest).
    """
    swings = swings or {}
    spans = [(net, y, min(xs) - 0.2, max(xs) + 0.2) for (net, y), xs in sheet.used.items() if xs]
    partner = {}
    for a, b in list(pairs) + list(partners):
        partner[a], partner[b] = b, a

    def beside(first, second):
        return sum(max(0.0, min(a1, b1) - max(a0, b0))
                   for net, ya, a0, a1 in spans if net == first
                   for other, yb, b0, b1 in spans if other == second and 0 < abs(ya - yb) < PITCH)

    nets = {net for net, _, _, _ in spans}
    kick = sum(abs(sum(sign * (beside(other, a) - beside(other, b)) for other, sign in swings.items()))
               for a, b in pairs)
    rest = sum(abs(beside(other, a) - beside(partner.get(other, other), b))
               for a, b in pairs for other in nets - {a, b} - set(swings))
    return kick, rest


def drawn(build, steps=40, pairs=(), spare=0, swings=None):
    """A cell drawn twice: once to find where its contacts fall, then with its tracks packed.

    The PMOS row is slid right in 50 nm steps until no two straps into a channel cross.
    Of the slides within spare rows of the fewest, the one whose pairs of nets have the
    most alike neighbours is kept, pair by pair in the order given and the kick of the
    switching nets ahead of the rest, and among equals the one with fewer rows.
    """
    found = []
    for step in range(steps):
        shift = snap(0.05 * step)
        try:
            plan, reserve = pack(build(None, {}, shift))
        except ValueError:
            continue
        rows = sum(height(band) for band in plan.values())
        found.append((rows, shift, plan, reserve))
    if not found:
        raise ValueError(f"{build.__name__}: straps cross at every shift of the PMOS row")
    fewest = min(rows for rows, _, _, _ in found)
    best = None
    for rows, shift, plan, reserve in found:
        if rows > fewest + spare:
            continue
        sheet = build(plan, reserve, shift)
        score = tuple(round(part, 3) for pair in pairs for part in imbalance(sheet, [pair], pairs, swings))
        if best is None or (score, rows) < best[:2]:
            best = (score, rows, shift, plan, reserve)
    _, _, shift, plan, reserve = best
    return build(plan, reserve, shift)


def row(sheet, x, edge, up, groups, sd, gate, kind):
    """Groups of fingers left to right, gate sides aligned on edge: the right edge and each group's span.

    A group is (w, gates, S/D nets, lvt, well); wells of other nets keep the nwell spacing.
    """
    previous, spans = None, []
    for w, gates, nets, lvt, well in groups:
        if previous is not None:
            if kind == "p" and well != previous[1]:
                x += 1.7
            elif lvt != previous[0]:
                x += FLAVOUR_GAP
            else:
                x += GROUP_GAP
        yd = edge if up else edge - w
        left, x = x, sheet.fingers(x, yd, w, gates, nets, kind, up, sd, gate, lvt, well)
        spans.append((left, x))
        previous = (lvt, well)
    return x, spans


def stacked(sheet, nets, y, x0, x1, step=PITCH):
    """Tracks from y, one a pitch (step < 0 goes down): {net: y}."""
    placed = {}
    for index, net in enumerate(nets):
        placed[net] = y + index * step
        sheet.track(net, placed[net], x0, x1)
    return placed


def reach():
    return HEAD_GAP + HEAD


# --------------------------------------------------------------
# Poly resistors
# --------------------------------------------------------------

# width, licon slots and mcon columns across the body, half width of the head metal
RESISTORS = {
    "sky130_fd_pr__res_high_po_0p35": (0.35, [0.0],            [0.0],                      0.125),
    "sky130_fd_pr__res_high_po_0p69": (0.69, [0.0],            [-0.18, 0.18],              0.295),
    "sky130_fd_pr__res_high_po_1p41": (1.41, [-0.355, 0.355],  [-0.54, -0.18, 0.18, 0.54], 0.655),
    "sky130_fd_pr__res_high_po_2p85": (2.85, [-1.065, -0.355, 0.355, 1.065],
                                       [-1.26, -0.9, -0.54, -0.18, 0.18, 0.54, 0.9, 1.26],  1.405),
}
RESISTOR_HEAD = 2.08    # poly past each end of the body
RESISTOR_SLOT = 2.0     # licon slot along the head
RESISTOR_GAP  = 0.48    # poly to poly in a row, as the kit's generator spaces an array

# Magic reads the body as l less 0.16 um under the head contacts and holds that to
# 0.35 um (P+ poly.1a), so the kit's own l = 0.5 fails there; l starts at 0.51.
RESISTOR_MIN_L = 0.51


def resistor(sheet, model, x, y, l, ends, along="y"):
    """A kit high-value poly resistor centred on (x, y), body of length l along x or y.

    ends names the nets of the low and high heads (r0, r1). Returns the centres of the
    two heads' met1, low end first. The substrate under it is the third terminal.
    """
    w, slots, columns, metal = RESISTORS[model]
    if l < RESISTOR_MIN_L - 1e-9:
        raise ValueError(f"{sheet.cell.name}: {model} at l = {l} fails Magic's P+ poly.1a")
    reach_end = l / 2 + RESISTOR_HEAD

    def box(layer, u0, v0, u1, v1, net=None):
        if along == "y":
            sheet.rect(layer, x + v0, y + u0, x + v1, y + u1, net)
        else:
            sheet.rect(layer, x + u0, y + v0, x + u1, y + v1, net)

    box(POLY, -reach_end, -w / 2, reach_end, w / 2)
    box(POLY_RESISTOR, -l / 2, -w / 2, l / 2, w / 2)
    box(PSDM, -reach_end - 0.11, -w / 2 - 0.11, reach_end + 0.11, w / 2 + 0.11)
    box(NPC, -reach_end - 0.095, -w / 2 - 0.095, reach_end + 0.095, w / 2 + 0.095)
    box(RPM, -reach_end - 0.2, -max(0.635, w / 2 + 0.2), reach_end + 0.2, max(0.635, w / 2 + 0.2))
    heads = []
    for sign, net in zip((-1, 1), ends):
        def span(a, b):
            return (sign * a, sign * b) if sign > 0 else (sign * b, sign * a)

        low, high = span(l / 2, l / 2 + RESISTOR_SLOT)
        for offset in slots:
            box(LICON, low, offset - 0.095, high, offset + 0.095)
        low, high = span(l / 2 - 0.08, reach_end)
        box(LI, low, -w / 2, high, w / 2, net)
        for row_index in range(6):
            centre = sign * (l / 2 + 0.095 + row_index * 0.36)
            for offset in columns:
                box(MCON, centre - 0.085, offset - 0.085, centre + 0.085, offset + 0.085)
        low, high = span(l / 2 - 0.055, l / 2 + 2.05)
        box(MET1, low, -metal, high, metal, net)
        middle = sign * (l / 2 + 1.0)
        heads.append((x, y + middle) if along == "y" else (x + middle, y))
    return heads


def resistor_row(sheet, model, x, y, l, rows):
    """Resistors of one model and l, bodies along x, stacked from y up at the kit generator's pitch.

    rows holds the nets of each resistor's left and right heads, bottom first. Every head is
    kept as a track of its net, so that link() can drop a met2 column onto it. Returns the
    heads of each resistor.
    """
    w = RESISTORS[model][0]
    pitch = w + RESISTOR_GAP
    reach_end = l / 2 + RESISTOR_HEAD
    heads = []
    for index, ends in enumerate(rows):
        centre = y + index * pitch
        pair = resistor(sheet, model, x, centre, l, ends, along="x")
        for sign, net in zip((-1, 1), ends):
            low, high = sorted((x + sign * (l / 2 - 0.055), x + sign * (l / 2 + 2.05)))
            sheet.tracks.setdefault(net, []).append((snap(centre), snap(low), snap(high)))
        heads.append(pair)

    # The resistors' own RPM and P+ implant leave slivers between neighbours, so
    # one of each covers the row.
    top = y + (len(rows) - 1) * pitch
    margin = max(0.635, w / 2 + 0.2)
    sheet.rect(RPM, x - reach_end - 0.2, y - margin, x + reach_end + 0.2, top + margin)
    sheet.rect(PSDM, x - reach_end - 0.11, y - w / 2 - 0.11, x + reach_end + 0.11, top + w / 2 + 0.11)
    return heads


def row_height(model, count):
    """Height of a resistor_row of count resistors, RPM edge to RPM edge."""
    w = RESISTORS[model][0]
    return (count - 1) * (w + RESISTOR_GAP) + 2 * max(0.635, w / 2 + 0.2)


# --------------------------------------------------------------
# Header
# --------------------------------------------------------------

HEADER_FINGERS = 10     # xh: fingers of 3 um


def header(plan=None, reserve=None, shift=0.0):
    p_groups = [(1.0, [("SLEEP", 0.25)], ["SB", "VDD"], False, "VDD"),
                (2.0, [("SB", 0.25)], ["GATE", "VDD"], False, "VDD"),
                (3.0, [("GATE", 0.5)] * HEADER_FINGERS,
                 ["VVDD", "VDD"] * (HEADER_FINGERS // 2) + ["VVDD"], False, "VDD")]
    n_groups = [(0.5, [("SLEEP", 0.15)], ["SB", "VSS"], False, None),
                (1.0, [("SB", 0.15)], ["GATE", "VSS"], False, None),
                (4.0, [("VVDD", 4.0)], ["VSS", "VSS"], False, None)]

    sheet = Sheet("header", reserve, plan is None)
    tracks, n_top, yd_p = bands(
        sheet, plan, 0, 60, 0,
        nets_n=[], nets_mid=["SLEEP", "SB", "GATE", "VVDD"], nets_p=["VVDD"],
        n_height=4.0, p_height=3.0, n_reach=reach(), p_reach=reach())
    right_n, _ = row(sheet, 0.3, n_top, False, n_groups, tracks["low"], tracks["mid"], "n")
    right_p, _ = row(sheet, 0.3 + shift, yd_p, True, p_groups, tracks["high"], tracks["mid"], "p")
    rails(sheet, tracks, max(right_n, right_p) + 0.3)

    sheet.link("VVDD")
    sheet.label("SLEEP", tracks["mid"]["SLEEP"])
    sheet.label("VVDD", tracks["high"]["VVDD"])
    sheet.label("VDD", tracks["high"]["VDD"])
    sheet.label("VSS", tracks["low"]["VSS"])
    sheet.finish(wells={"VDD"})
    return sheet


# --------------------------------------------------------------
# Output latch
# --------------------------------------------------------------

def output_latch(plan=None, reserve=None, shift=0.0):
    # left to right; DOUT and D either side of the write-0 and write-1 stacks, DB between the other two
    parts = {
        "dout": ([(0.5, [("DB", 0.15)], ["VSS", "DOUT"])],
                 [(1.0, [("DB", 0.25)], ["VDD", "DOUT"])]),
        "d_side": ([(3.0, [("OUTB", 0.15), ("SEN", 0.15)], ["DOUT", None, "VSS"]),
                    (1.0, [("SEN", 0.15), ("OUTB", 0.15)], ["VSS", None, "D"])],
                   [(3.0, [("SENB", 0.25), ("OUTN", 0.15), ("OUTN", 0.15), ("SENB", 0.25)], ["VDD", "U2", "DOUT", "U2", "VDD"]),
                    (1.5, [("SENB", 0.25), ("OUTN", 0.15)], ["VDD", None, "D"])]),
        "holding": ([(0.42, [("DB", 0.5), ("D", 0.5)], ["D", "VSS", "DB"])],
                    [(0.42, [("DB", 0.25), ("D", 0.25)], ["D", "VDD", "DB"])]),
        "db_side": ([(3.0, [("OUT", 0.15), ("SEN", 0.15)], ["DB", None, "VSS"])],
                    [(1.5, [("SENB", 0.25), ("OBN", 0.15), ("OBN", 0.15), ("SENB", 0.25)], ["VDD", "U0", "DB", "U0", "VDD"])]),
        "inverters": ([(2.0, [("OUT", 0.15)], ["OUTN", "VSS"]), (1.0, [("OUTB", 0.15)], ["VSS", "OBN"])],
                      [(1.0, [("OUT", 0.25), ("OUTB", 0.25)], ["OUTN", "VDD", "OBN"])]),
        "sen": ([(0.5, [("SEN", 0.15)], ["VSS", "SENB"])],
                [(1.0, [("SEN", 0.25)], ["VDD", "SENB"])]),
    }

    sheet = Sheet("output_latch", reserve, plan is None)
    tracks, n_top, yd_p = bands(
        sheet, plan, 0, 60, 0,
        nets_n=[], nets_mid=["SEN", "SENB", "OUT", "OUTN", "OUTB", "OBN", "D", "DB", "DOUT"],
        nets_p=["U2", "U0"],
        n_height=3.0, p_height=3.0, n_reach=reach(), p_reach=reach())
    n_groups = [group + (False, None) for n, _ in parts.values() for group in n]
    p_groups = [group + (False, "VDD") for _, p in parts.values() for group in p]
    right_n, _ = row(sheet, 0.3, n_top, False, n_groups, tracks["low"], tracks["mid"], "n")
    right_p, _ = row(sheet, 0.3 + shift, yd_p, True, p_groups, tracks["high"], tracks["mid"], "p")
    rails(sheet, tracks, max(right_n, right_p) + 0.3)

    for net in ("OUT", "OUTB", "SEN", "DOUT"):
        sheet.label(net, tracks["mid"][net])
    sheet.label("VDD", tracks["high"]["VDD"])
    sheet.label("VSS", tracks["low"]["VSS"])
    sheet.finish(wells={"VDD"})
    return sheet


# --------------------------------------------------------------
# Current latch
# --------------------------------------------------------------

LATCH = {
    "l":            0.35,
    "mirror_w":     5.0,         # xma, xmb: 16 fingers each, ABBAABBA
    "mirror_unit":  4,
    "drains":       ["XB", "SMB", "SMA", "XA"],
    "resistor":     "sky130_fd_pr__res_high_po_2p85",
    "resistor_l":   6.65,
    "cross_n_w":    2.0,         # xna, xnb: 4 fingers each
    "cross_n_unit": 2,
    "separation_w": 4.0,         # xsa, xsb: 2 fingers each
    "equaliser_w":  2.0,         # xeqx
    "cross_p_w":    3.0,         # xpa, xpb: 4 fingers each
    "output_p_w":   2.5,         # xoap, xobp: 3 fingers each
    "output_n_w":   1.0,         # xoan, xobn
    "short_l":      0.15,
}


def current_latch(plan=None, reserve=None, shift=0.0):
    size = LATCH
    L = size["l"]
    sheet = Sheet("current_latch", reserve, plan is None)

    # vertical plan
    # The copies' source resistors lie in a row under the mirror.
    model, length = size["resistor"], size["resistor_l"]
    margin = max(0.635, RESISTORS[model][0] / 2 + 0.2)
    y_resistor = RAIL / 2 + margin
    rail_n = RAIL + row_height(model, 2) + 0.5
    y_mirror = rail_n + 0.5
    mirror_top = y_mirror + size["mirror_w"]
    # Every row of this band spans the mirror, so the rows are fixed, mirrored about the
    # middle. XB lies beside the substrate rail and XA beside the copies' gates, which
    # offsets the heavier AB, so the reads of 0 and of 1 take the same time.
    order = {net: rank for rank, net in enumerate(size["drains"])}
    # These rows run the full width over the copies, so they are spread over the
    # diffusion rather than packed, which keeps their couplings small.
    spread = snap((size["mirror_w"] - 1.0) / (len(order) - 1))
    drains = column(sheet, order, y_mirror + 0.5, 0, 80, None, spread)
    inputs = column(sheet, ranks(plan, "inputs", ["DL", "DLB"]), mirror_top + reach() + 0.35, 0, 80, "inputs")
    # The NMOS row above the mirror is over 15 um from the bottom rail (LU.2), so a
    # substrate rail runs between the mirror's gates and that row.
    rail_mid = max(inputs.values()) + 0.55
    sources = ranks(plan, "sources", ["XA", "XB", "YA", "YB"])
    n_height = max(size["cross_n_w"], size["separation_w"])
    n_top = max(rail_mid + 0.5 + n_height, rail_mid + 0.55 + (height(sources) - 1) * TIGHT + 0.3)
    sources = column(sheet, sources, rail_mid + 0.55, 0, 80, "sources")
    latch = ranks(plan, "latch", ["OUT", "OUTB", "A", "AB", "SENI", "SENB", "SEN"])
    latch = column(sheet, latch, n_top + reach() + 0.35, 0, 80, "latch")
    yd_p = max(latch.values()) + 0.35 + reach()
    p_height = max(size["cross_p_w"], size["output_p_w"])
    supply = column(sheet, ranks(plan, "supply", ["VVDD"]), yd_p + 0.3, 0, 80, "supply")
    rail_p = max(max(supply.values()) + 0.55, yd_p + p_height + 0.5)
    for net, y in (("VSS", rail_n), ("VSS", rail_mid), ("VDD", rail_p)):
        sheet.rails.add((net, snap(y)))
    drains["VSS"] = rail_n
    inputs["VSS"] = sources["VSS"] = rail_mid
    supply["VDD"] = rail_p

    # mirror copies in common centroid, each run of one letter an island on its own source
    unit, w = size["mirror_unit"], size["mirror_w"]

    def copy(drain, source, gate, fingers):
        return (w, [(gate, L)] * fingers, [source if index % 2 == 0 else drain for index in range(fingers + 1)],
                True, None)

    letters = {"A": ("XA", "SMA", "DL"), "B": ("XB", "SMB", "DLB")}
    end = (w, [("VSS", L)], ["VSS", "VSS"], True, None)
    islands = [copy(*letters[letter], unit * count) for letter, count in (("A", 1), ("B", 2), ("A", 2), ("B", 2), ("A", 1))]
    right_mirror, _ = row(sheet, 0.2, mirror_top, False, [end] + islands + [end], drains, inputs, "n")

    # separation either side of the equaliser, cross-coupled NMOS in ABBA islands, outputs, SEN buffer
    # Drains of the pair sit between split heads, so A and AB cross to the gate channel.
    def island(drain, source, gate):
        unit = size["cross_n_unit"]
        return (size["cross_n_w"], [(gate, L)] * unit, [source if index % 2 == 0 else drain for index in range(unit + 1)],
                True, None)

    dummy = (size["cross_n_w"], [("VSS", L)], ["VSS", "VSS"], True, None)
    pair_n = {"A": island("A", "YA", "AB"), "B": island("AB", "YB", "A")}
    # separation next to the SEN buffer, so SENI stays short
    short = size["short_l"]
    groups = ([dummy] + [pair_n[letter] for letter in "ABBA"] + [dummy]
              + [(size["output_n_w"], [("A", short), ("AB", short)], ["OUT", "VSS", "OUTB"], True, None),
                 (size["separation_w"], [("SENI", L)] * 2, ["XA", "YA", "XA"], True, None),
                 (size["equaliser_w"], [("SENB", short)], ["XA", "XB"], True, None),
                 (size["separation_w"], [("SENI", L)] * 2, ["XB", "YB", "XB"], True, None),
                 (1.5, [("SENB", short), ("SEN", short), ("SEN", short), ("SENB", short)],
                  ["SENI", "VSS", "SENB", "VSS", "SENI"], False, None)])
    right_n, spans = row(sheet, 0.2, n_top, False, groups, sources, latch, "n")

    # precharge, cross-coupled PMOS, outputs, SEN buffer
    # The PMOS pair repeats the NMOS islands right above them, so the straps of A and
    # AB from the two rows meet on one line and never cross; the rest of the row slides.
    def island_p(drain, gate):
        unit = size["cross_n_unit"]
        return (size["cross_p_w"], [(gate, L)] * unit,
                ["VVDD" if index % 2 == 0 else drain for index in range(unit + 1)], True, "VDD")

    pair_p = {"A": island_p("A", "AB"), "B": island_p("AB", "A")}
    right = [(size["output_p_w"], [("A", L)] * 3, ["OUT", "VVDD", "OUT", "VVDD"], True, "VDD"),
             (size["output_p_w"], [("AB", L)] * 3, ["VVDD", "OUTB", "VVDD", "OUTB"], True, "VDD"),
             (0.42, [("SENI", L)] * 3, ["VVDD", "AB", "A", "VVDD"], True, "VDD"),
             (1.5, [("SEN", 0.25)] * 2, ["SENB", "VDD", "SENB"], False, "VDD"),
             (2.0, [("SENB", 0.25)] * 5, ["SENI", "VDD", "SENI", "VDD", "SENI", "VDD"], False, "VDD")]
    edge, _ = row(sheet, spans[1][0], yd_p, True, [pair_p[letter] for letter in "ABBA"], supply, latch, "p")
    right_p, _ = row(sheet, edge + GROUP_GAP + shift, yd_p, True, right, supply, latch, "p")

    width = max(right_mirror, right_n, right_p) + 0.2
    sheet.rail("VSS", rail_n, 0, width, "ptap")
    sheet.rail("VSS", rail_mid, 0, width, "ptap")
    sheet.rail("VDD", rail_p, 0, width, "ntap")

    # source resistors, the copies' ends tied to their tracks by met2, the far ends to the rail
    heads = resistor_row(sheet, model, snap(width / 2), y_resistor, length, [("SMA", "VSS"), ("SMB", "VSS")])
    ends = [hy for _, (_, hy) in heads]
    far = heads[0][1][0]
    sheet.rect(MET1, far - 0.8, min(ends), far + 0.8, rail_n, "VSS")
    near = heads[0][0][0] - 0.85
    for net, x in (("SMA", near), ("SMB", near + 0.55)):
        sheet.use(net, x, drains[net])
        sheet.link(net, x)

    sheet.link("XA")
    sheet.link("XB")
    sheet.link("VSS", width - 0.5)

    # ABBAABBA puts A at both ends, so the B rows are drawn as long as the A rows
    # to keep the two sides' wiring equal.
    reached = [x for net in size["drains"] for x in sheet.used[(net, snap(drains[net]))]]
    for net in size["drains"]:
        sheet.use(net, min(reached), drains[net])
        sheet.use(net, max(reached), drains[net])
    for net in ("DL", "DLB"):
        sheet.label(net, inputs[net])
    for net in ("SEN", "OUT", "OUTB"):
        sheet.label(net, latch[net])
    sheet.label("VVDD", supply["VVDD"])
    sheet.label("VDD", rail_p)
    sheet.label("VSS", rail_n)
    sheet.finish(wells={"VDD"})
    return sheet


# --------------------------------------------------------------
# Conveyor
# --------------------------------------------------------------

CONVEYOR = {
    "l":            0.35,
    "sink_w":       5.0,         # xn1, xn2: 8 fingers each, ABBAABBA
    "pair_w":       8.0,         # xp1, xp2: 4 fingers each, P1 either side of P2
    "pair_fingers": 2,
    "foot_w":       5.0,         # xfa, xfb: 2 fingers each
    "resistor":     "sky130_fd_pr__res_high_po_2p85",
    "resistor_l":   14.5,
}


def conveyor(plan=None, reserve=None, shift=0.0):
    size = CONVEYOR
    L = size["l"]
    model, length = size["resistor"], size["resistor_l"]
    sheet = Sheet("conveyor", reserve, plan is None)

    # vertical plan
    # The source resistors lie in a row under the transistors, between two substrate rails.
    rail_low = 0.3
    order = [("VSS", "VSS"), ("SN1", "FA"), ("RBL", "SP1"), ("RBLB", "SP2"), ("SN2", "FB"), ("VSS", "VSS")]
    y_resistor = rail_low + RAIL / 2 + 0.5 + max(0.635, RESISTORS[model][0] / 2 + 0.2)
    bottom = rail_low + RAIL / 2 + 0.5 + row_height(model, len(order)) + 0.5 + RAIL / 2 - 0.3
    tracks, n_top, yd_p = bands(
        sheet, plan, 0, 60, bottom,
        nets_n=["SN1", "SN2", "FA", "FB"],
        nets_mid=["DL", "DLB", "VPRE", "PE", "SLEEP", "CL", "SLB", "VB"],
        nets_p=["SP1", "SP2"], nets_upper=["DL", "DLB"],
        n_height=size["sink_w"], p_height=size["pair_w"], n_reach=reach(), p_reach=reach())
    channel_p = dict(tracks["mid"], **tracks["upper"])
    rail_n, rail_p = tracks["low"]["VSS"], tracks["high"]["VDD"]
    supply = dict(tracks["high"])

    # diode sinks in common centroid, dummies apart, feet and preset
    # Drains of the sinks and of P1 and P2 cross to the gate channel. A data line
    # from one row would meet the other line from the other row beside it, so each
    # row has its own track of DL and DLB, the PMOS row's above the NMOS row's.
    sink_w = size["sink_w"]
    dummy = (sink_w, [("VSS", L)], ["VSS", "VSS"], True, None)

    def sink(gate, source, fingers):
        return (sink_w, [(gate, L)] * fingers, [source if index % 2 == 0 else gate for index in range(fingers + 1)],
                True, None)

    islands = [sink("DL", "SN1", 2), sink("DLB", "SN2", 4), sink("DL", "SN1", 4), sink("DLB", "SN2", 4),
               sink("DL", "SN1", 2)]
    foot_w = size["foot_w"]
    groups = [dummy] + islands + [dummy] + [
        (2.5, [("VPRE", L)] * 2, ["VSS", "VPRE", "VSS"], True, None),
        (1.0, [("PE", 0.15)] * 2, ["DL", "VPRE", "DLB"], False, None),
        (0.5, [("SLEEP", 0.15), ("CL", 0.15), ("SLEEP", 0.15)], ["SLB", "VSS", "PE", "VSS"], False, None),
        (foot_w, [("CL", 0.15)] * 2, ["FA", "VSS", "FA"], False, None),
        (foot_w, [("CL", 0.15)] * 2, ["FB", "VSS", "FB"], False, None),
    ]
    right_n, _ = row(sheet, 0.2, n_top, False, groups, tracks["low"], tracks["mid"], "n")

    # cross-coupled pair: P1 either side of P2, each in a well on its own source
    def pair(source, drain, gate, fingers, well):
        nets = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
        return (size["pair_w"], [(gate, L)] * fingers, nets, True, well)

    fingers = size["pair_fingers"]
    groups = [pair("SP1", "DL", "DLB", fingers, "VDD"),
              pair("SP2", "DLB", "DL", 2 * fingers, "VDD"),
              pair("SP1", "DL", "DLB", fingers, "VDD"),
              (0.5, [("SLB", 0.25)] * 2, ["DL", "VDD", "DLB"], False, "VDD"),
              (1.0, [("SLEEP", 0.25), ("SLEEP", 0.25), ("VB", 0.5)], ["SLB", "VDD", None, "VPRE"], False, "VDD"),
              (2.0, [("CL", 0.25), ("SLEEP", 0.25)], ["VDD", None, "PE"], False, "VDD")]
    right_p, spans = row(sheet, 0.2 + shift, yd_p, True, groups, supply, channel_p, "p")
    width = snap(max(right_n, right_p) + 0.2)

    # rails
    sheet.rail("VSS", rail_low, 0, width, "ptap")
    sheet.rail("VSS", rail_n, 0, width, "ptap")
    sheet.rail("VDD", rail_p, spans[0][0], spans[-1][1], "ntap")

    # source resistors, N1 and N2 outermost, dummies at both ends
    centre = snap(width / 2)
    heads = resistor_row(sheet, model, centre, y_resistor, length, order)
    for pair_heads, y in ((heads[0], rail_low), (heads[-1], rail_n)):
        for hx, hy in pair_heads:
            sheet.rect(MET1, hx - 0.8, min(y, hy), hx + 0.8, max(y, hy), "VSS")

    # met2 columns from the heads to their tracks
    left = heads[0][0][0] - 1.0 + 0.2
    right = heads[0][1][0] - 1.0 + 0.2
    columns = [("SN1", left, tracks["low"]), ("SN2", left + 0.55, tracks["low"]),
               ("FA", right, tracks["low"]), ("FB", right + 0.55, tracks["low"]),
               ("SP1", right + 1.1, tracks["high"]), ("SP2", right + 1.65, tracks["high"])]
    for net, x, band in columns:
        sheet.use(net, x, band[net])
        sheet.link(net, x)

    sheet.link("DL")
    sheet.link("DLB")
    for net in ("DL", "DLB", "CL", "SLEEP", "VB"):
        sheet.label(net, tracks["mid"][net])
    for net, (hx, hy) in (("RBL", heads[2][0]), ("RBLB", heads[3][0])):
        sheet.cell.add(gdstk.Label(net, (snap(hx), snap(hy)), layer=LABEL[MET1][0], texttype=LABEL[MET1][1]))
    sheet.label("VDD", rail_p, spans[3][0] + 0.3)
    sheet.label("VSS", rail_n)
    sheet.finish(wells={"VDD"})
    return sheet


PACKED = {"conveyor", "current_latch", "header", "output_latch"}
# A weak read at ss_cold is decided by less than a femtofarad between the latch nodes.
PAIRS = {"current_latch": [("A", "AB"), ("XA", "XB"), ("YA", "YB"), ("SMA", "SMB"), ("OUT", "OUTB")]}
# One more row of the latch channel is worth a layout whose latch nodes see alike neighbours.
SPARE = {"current_latch": 1}
# SENB falls while xeq still shorts A to AB, so only the rise of SENI, which releases
# them, leaves its kick on the latch.
SWINGS = {"current_latch": {"SENI": 1}}
CELLS = {"conveyor": conveyor, "current_latch": current_latch, "header": header, "output_latch": output_latch}


def main(names):
    out = Path(__file__).resolve().parent.parent / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    for name in names or CELLS:
        sheet = (drawn(CELLS[name], pairs=PAIRS.get(name, ()), spare=SPARE.get(name, 0), swings=SWINGS.get(name))
                 if name in PACKED else CELLS[name]())
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(sheet.cell)
        library.write_gds(out / f"{name}.gds")
        (x0, y0), (x1, y1) = sheet.cell.bounding_box()
        print(f"{name:14s} {x1 - x0:6.2f} x {y1 - y0:6.2f} um  {(x1 - x0) * (y1 - y0):7.1f} um2")


if __name__ == "__main__":
    main(sys.argv[1:])
