from .router import CONTACT, POLY, GraphBuilder, reach
from .shapes import centred, hull


class GridBuilder(GraphBuilder):
    """The exact router's fine grid: Metal1 nodes at half the in-cell pitch in y and at most half the contacted
    poly pitch apart in x over the whole cell, gate contacts at every grid point of a line's contact window, and
    poly bars between any two lines of one net with no poly between them. Via1, Metal2, strips and landings are
    those of the graph, on the finer rows."""

    def __init__(self, devices, template, pins):
        super().__init__(devices, template, pins)
        self.rows = fine_rows(template)

    # GRID
    def xs(self):
        coarse = super().xs()
        if not coarse:
            return coarse
        r = self.r
        step = (self.t.length + 2 * r.nm("Cnt_f") + r.nm("Cnt_a")) // 2
        edge = r.nm("M1_b") // 2 + self.half
        anchors = sorted({edge, *coarse, self.cell.width - edge})
        found = set(anchors)
        for left, right in zip(anchors, anchors[1:]):
            count = -(-(right - left) // step)
            for index in range(1, count):
                x = left + (right - left) * index // count
                found.add(x - x % self.t.grid)
        return sorted(found)

    # GATE CONTACTS
    def gates(self):
        g, r = self.graph, self.r
        contact, cover, pad = r.nm("Cnt_a"), r.nm("Cnt_a") + 2 * r.nm("M1_c1"), r.nm("Cnt_a") + 2 * r.nm("Cnt_d")
        bar, pitch = r.nm("Gat_a"), self.t.inner_pitch
        contacted = self.t.length + 2 * r.nm("Cnt_f") + r.nm("Cnt_a")
        step = contacted // 2
        # Shifts off the grid as well, so that a pad can touch its line from the side or keep Gat.b from it.
        flush = pad // 2 + self.t.length // 2
        sizes = (r.snap_up(step / 3), r.snap_up(2 * step / 3), flush, flush + r.nm("Gat_b"))
        reach_rows = self.rows[1] - self.rows[0]
        for index, line in enumerate(self.d.lines):
            vertex = ("gate", index)
            g.terminals.setdefault(line.net, []).append(vertex)
            xs = {value for value in self.columns_x if abs(value - line.x) <= contacted}
            xs |= {line.x + sign * size for sign in (-1, 1) for size in sizes}
            for x in sorted(xs):
                low, high = self.window(line, x)
                if low > high:
                    continue
                heights = {value for value in self.rows if low <= value <= high}
                heights |= {value for value in (low, high) if any(abs(value - row) < reach_rows for row in self.rows)}
                for y in sorted(heights):
                    poly = [("GatPoly", centred(x, y, pad, pad))]
                    if x != line.x:
                        poly.append(("GatPoly", (min(x, line.x) - bar // 2, y - bar // 2, max(x, line.x) + bar // 2,
                                                 y + bar // 2)))
                    extension = reach(line, y, bar)
                    if extension:
                        poly.append(("GatPoly", extension))
                    if not self.poly_clear(poly, {index}):
                        continue
                    hole = centred(x, y, contact, contact)
                    if not self.contact_clear(hole):
                        continue
                    # The cover joins the nearest grid node on each side, on the nearest row.
                    row = min(self.rows, key=lambda value: (abs(value - y), value))
                    left = max((value for value in self.columns_x if value <= x), default=None)
                    right = min((value for value in self.columns_x if value >= x), default=None)
                    for node in sorted({value for value in (left, right) if value is not None and abs(value - x) <= step}):
                        node_box = centred(node, row, 2 * self.half, 2 * self.half)
                        for wide, tall in ((cover, contact), (contact, cover)):
                            metal = hull(centred(x, y, wide, tall), node_box)
                            cost = CONTACT + (abs(x - line.x) + abs(node - x) + abs(y - row)) / pitch + (wide < tall) * 0.1
                            shapes = poly + [("Cont", hole), ("Metal1", metal)]
                            g.join(vertex, ("m1", node, row), g.resource(shapes, cost, line.net), line.net)
        self.bars()

    # POLY BARS
    def bars(self):
        """A bar between two lines of one net in different columns, the halves lengthened to meet it, at every half
        bar width across the channel; poly_clear refuses any bar that passes within Gat.b of another line or Gat.d
        of diffusion, so no bar passes poly of another net."""
        g, bar, pitch = self.graph, self.r.nm("Gat_a"), self.t.inner_pitch
        step = bar // 2 - (bar // 2) % self.t.grid
        heights = range(self.t.nmos_bottom, self.t.pmos_top, step)
        lines = list(enumerate(self.d.lines))
        for first, left in lines:
            for second, right in lines:
                if left.net != right.net or left.x >= right.x:
                    continue
                for y in heights:
                    shapes = [("GatPoly", (left.x - bar // 2, y - bar // 2, right.x + bar // 2, y + bar // 2))]
                    shapes += [("GatPoly", box) for box in (reach(left, y, bar), reach(right, y, bar)) if box]
                    if self.poly_clear(shapes, {first, second}):
                        resource = g.resource(shapes, POLY * (right.x - left.x) / pitch, left.net)
                        g.join(("gate", first), ("gate", second), resource, left.net)


def fine_rows(template):
    """Metal1 rows at half the in-cell pitch, through both channel rows and between them, out to the rails."""
    t, r = template, template.rules
    half = t.inner_pitch // 2
    half -= half % t.grid
    lowest = t.rail_width // 2 + r.nm("M1_b") + r.nm("M1_a") // 2
    highest = t.height - lowest
    found = set(range(t.row_low, lowest - 1, -half)) | set(range(t.row_high, highest + 1, half))
    found |= set(range(t.row_low, t.row_high, half))
    return tuple(sorted(found))
