import klayout.db as db

from .errors import ObcellError


class RuleCheckError(ObcellError):
    pass


# Rule table keys that check_rules covers
COVERED = ("Act_a", "Act_b", "Act_c", "Act_d",
           "Gat_a", "Gat_b", "Gat_c", "Gat_d", "Gat_e",
           "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f",
           "M1_a", "M1_b", "M1_c", "M1_c1", "M1_d",
           "V1_a", "V1_b", "V1_c", "V1_c1",
           "Mn_a", "Mn_b", "Mn_c", "Mn_c1", "Mn_d")

# The kit gives these two contact rules no value, so the rule table has no key for them.
# Cnt.g is a contact on neither Activ nor GatPoly and Cnt.j one on both.
UNVALUED = ("Cnt_g", "Cnt_j")

AREAS = ("Act_d", "Gat_e", "M1_d", "Mn_d")

# The kit's decks measure widths, spaces, separations and enclosures as Euclidean distances and
# only the endcap rules (M1.c1, V1.c1, Mn.c1) and Act.c by projection, so we do the same.
EUCLIDIAN = db.Region.Euclidian
PROJECTION = db.Region.Projection


def _endcap(shapes, metal, limit):
    # A contact or via may fall short of the endcap on one side or on two opposite sides. The Python
    # API has no union of rectangle filters, so we join the two by their bits as the deck's DRC does.
    # The filter only knows a side by its whole edge, so a side covered in part must come whole.
    kind = type(db.Region.OneSideAllowed)
    allowed = kind.new(db.Region.OneSideAllowed.to_i() | db.Region.TwoOppositeSidesAllowed.to_i())
    return shapes.enclosed_check(metal, limit, whole_edges=True, metrics=PROJECTION, rect_filter=allowed)


def _dotted(key):
    return key.replace("_", ".", 1)


def _at(box):
    centre = box.center()
    return f"at ({centre.x / 1000:.3f}, {centre.y / 1000:.3f}) um"


class _Findings:
    def __init__(self, lengths, areas):
        self.lines = []
        self.lengths = lengths
        self.areas = areas

    def pairs(self, key, what, pairs, endcap=False):
        """An endcap finding sits on the enclosed shape's side, since its metal edge comes whole."""
        limit = self.lengths[key]
        for pair in pairs.each():
            where = pair.first.bbox() if endcap else pair.bbox()
            note = ", and no two opposite sides reach it" if endcap else ""
            self.lines.append(f"{_dotted(key)}: {what} {pair.distance() / 1000:.3f} um, under {limit / 1000:.3f} um"
                              f"{note}, {_at(where)}")

    def shapes(self, key, what, region):
        for polygon in region.each():
            self.lines.append(f"{_dotted(key)}: {what} {_at(polygon.bbox())}")

    def small(self, key, layer, region):
        limit = self.areas[key]
        for polygon in region.each():
            if polygon.area() < limit:
                self.lines.append(f"{_dotted(key)}: {layer} area {polygon.area() / 1e6:.4f} um2, under "
                                  f"{limit / 1e6:.4f} um2, {_at(polygon.bbox())}")

    def squares(self, key, layer, region):
        side = self.lengths[key]
        for polygon in region.each():
            box = polygon.bbox()
            if not polygon.is_box() or box.width() != side or box.height() != side:
                self.lines.append(f"{_dotted(key)}: {layer} {box.width() / 1000:.3f} by {box.height() / 1000:.3f} um, "
                                  f"not {side / 1000:.3f} um square, {_at(box)}")


def check_rules(layout, cell, rules):
    """Findings of the named cell against the kit rules of COVERED and UNVALUED; empty when clean."""
    if not isinstance(cell, str) or not layout.has_cell(cell):
        raise RuleCheckError(f"the layout holds no cell {cell}")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise RuleCheckError(f"the layout of {cell} has a database unit of {layout.dbu} um, not 0.001 um")
    top = layout.cell(cell)
    lengths = {key: rules.nm(key) for key in COVERED if key not in AREAS}
    areas = {key: round(rules[key] * 1e6) for key in AREAS}
    found = _Findings(lengths, areas)

    def drawn(name):
        index = layout.find_layer(*rules.layer(name))
        return db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()

    activ, poly, cont = drawn("Activ"), drawn("GatPoly"), drawn("Cont")
    metal1, via1, metal2 = drawn("Metal1"), drawn("Via1"), drawn("Metal2")

    # ACTIV
    found.pairs("Act_a", "Activ width", activ.width_check(lengths["Act_a"], metrics=EUCLIDIAN))
    found.pairs("Act_b", "Activ space", activ.space_check(lengths["Act_b"], metrics=EUCLIDIAN))
    found.pairs("Act_c", "Activ past the gate", poly.enclosed_check(activ, lengths["Act_c"], metrics=PROJECTION))
    found.small("Act_d", "Activ", activ)

    # GATPOLY
    found.pairs("Gat_a", "GatPoly width", poly.width_check(lengths["Gat_a"], metrics=EUCLIDIAN))
    found.pairs("Gat_b", "GatPoly space", poly.space_check(lengths["Gat_b"], metrics=EUCLIDIAN))
    found.pairs("Gat_c", "GatPoly end cap past Activ", activ.enclosed_check(poly, lengths["Gat_c"], metrics=EUCLIDIAN))
    found.shapes("Gat_c", "GatPoly inside Activ with no end cap", poly.inside(activ))

    # A gate's poly edges inside Activ must run from one Activ edge to another; an end that
    # stops inside leaves the gate open, and the enclosure check above never sees it.
    gate_edges = poly.edges().inside_part(activ)
    ends = gate_edges.start_segments(1, 0) + gate_edges.end_segments(1, 0)
    loose = ends.not_interacting(activ.edges())
    found.shapes("Gat_c", "GatPoly ends inside Activ", (activ & poly).interacting(loose))
    found.pairs("Gat_d", "GatPoly space to Activ", poly.separation_check(activ, lengths["Gat_d"], metrics=EUCLIDIAN))
    found.small("Gat_e", "GatPoly", poly)

    # CONT
    on_both = cont.overlapping(activ).overlapping(poly)
    on_activ = cont.overlapping(activ).not_overlapping(poly)
    on_poly = cont.overlapping(poly).not_overlapping(activ)
    found.squares("Cnt_a", "Cont", cont)
    found.pairs("Cnt_b", "Cont space", cont.space_check(lengths["Cnt_b"], metrics=EUCLIDIAN))
    found.pairs("Cnt_c", "Activ enclosure of Cont", on_activ.enclosed_check(activ, lengths["Cnt_c"], metrics=EUCLIDIAN))
    found.shapes("Cnt_c", "Cont on Activ reaches past it", on_activ - activ)
    found.pairs("Cnt_d", "GatPoly enclosure of Cont", on_poly.enclosed_check(poly, lengths["Cnt_d"], metrics=EUCLIDIAN))
    found.shapes("Cnt_d", "Cont on GatPoly reaches past it", on_poly - poly)
    found.pairs("Cnt_e", "Cont on GatPoly space to Activ",
                on_poly.separation_check(activ, lengths["Cnt_e"], metrics=EUCLIDIAN))
    found.pairs("Cnt_f", "Cont on Activ space to GatPoly",
                on_activ.separation_check(poly, lengths["Cnt_f"], metrics=EUCLIDIAN))
    found.shapes("Cnt_g", "Cont on neither Activ nor GatPoly", cont.not_overlapping(activ).not_overlapping(poly))
    found.shapes("Cnt_j", "Cont on both GatPoly and Activ", on_both)

    def metal(width_key, space_key, name, region):
        found.pairs(width_key, f"{name} width", region.width_check(lengths[width_key], metrics=EUCLIDIAN))
        found.pairs(space_key, f"{name} space", region.space_check(lengths[space_key], metrics=EUCLIDIAN))

    def covered(cover_key, endcap_key, cut_name, cut, metal_name, region):
        found.shapes(cover_key, f"{cut_name} not covered by {metal_name}", cut - region)
        found.pairs(cover_key, f"{metal_name} enclosure of {cut_name}",
                    cut.enclosed_check(region, lengths[cover_key], metrics=EUCLIDIAN))
        found.pairs(endcap_key, f"{metal_name} endcap of {cut_name}", _endcap(cut, region, lengths[endcap_key]),
                    endcap=True)

    # METAL1
    metal("M1_a", "M1_b", "Metal1", metal1)
    covered("M1_c", "M1_c1", "Cont", cont, "Metal1", metal1)
    found.small("M1_d", "Metal1", metal1)

    # VIA1 AND METAL2
    found.squares("V1_a", "Via1", via1)
    found.pairs("V1_b", "Via1 space", via1.space_check(lengths["V1_b"], metrics=EUCLIDIAN))
    covered("V1_c", "V1_c1", "Via1", via1, "Metal1", metal1)
    metal("Mn_a", "Mn_b", "Metal2", metal2)
    covered("Mn_c", "Mn_c1", "Via1", via1, "Metal2", metal2)
    found.small("Mn_d", "Metal2", metal2)

    # A corner-to-corner space comes back as two edge pairs with one centre.
    return list(dict.fromkeys(found.lines))
