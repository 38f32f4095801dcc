import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import ObcellError
from .units import microns


# The plan's row template allows at most 8 tracks of the kit's Metal1 pitch.
MOST_TRACKS = 8


class TemplateError(ObcellError):
    pass


def region(boxes):
    """Merged klayout.db region of (left, bottom, right, top) boxes in nm."""
    import klayout.db as db
    result = db.Region()
    for box in boxes:
        result.insert(db.Box(*box))
    return result.merged()


def _um(table, section, key, where):
    try:
        value = table[section][key]
    except (KeyError, TypeError):
        raise TemplateError(f"{where} has no {section}.{key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise TemplateError(f"{where}: {section}.{key} must be a positive number, not {value!r}")
    nm = value * 1000
    if abs(nm - round(nm)) > 1e-6:
        raise TemplateError(f"{where}: {section}.{key} = {value} um is not a whole number of nanometres")
    return round(nm)


@dataclass
class Template:
    site_name: str
    site: int
    height: int
    track_pitch: int
    rail_width: int
    pin_offset: int
    pin_pitch: int
    length: int
    nmos_max: int
    pmos_max: int
    planned: dict
    grid: int
    margin: int = 0
    tie_half: int = 0
    tie_psd_top: int = 0
    tie_psd_side: int = 0
    nmos_bottom: int = 0
    nmos_top: int = 0
    pmos_bottom: int = 0
    pmos_top: int = 0
    psd_bottom: int = 0
    psd_top: int = 0
    psd_side: int = 0
    nwell_bottom: int = 0
    nwell_top: int = 0
    nwell_side: int = 0
    row_low: int = 0
    row_high: int = 0
    split_max: int = 0
    inner_pitch: int = 0
    finger_min: int = 0
    rows: tuple = ()
    rules: object = field(default=None, repr=False)

    @classmethod
    def load(cls, path, rules):
        path = Path(path)
        try:
            table = tomllib.loads(path.read_text())
        except OSError as problem:
            raise TemplateError(f"cannot read template {path}: {problem.strerror}") from problem
        except tomllib.TOMLDecodeError as problem:
            raise TemplateError(f"template {path} is garbled: {problem}") from problem
        where = f"template {path}"
        tracks = table.get("row", {}).get("tracks")
        if not isinstance(tracks, int) or isinstance(tracks, bool) or tracks < 2:
            raise TemplateError(f"{where}: row.tracks must be a whole number of at least 2")
        if tracks > MOST_TRACKS:
            raise TemplateError(f"{where}: row.tracks = {tracks}, but the row may hold at most {MOST_TRACKS} tracks")
        site_name = table.get("row", {}).get("site")
        if not isinstance(site_name, str) or not site_name:
            raise TemplateError(f"{where} has no row.site name")
        planned = table.get("planned_sites")
        if not isinstance(planned, dict) or not planned:
            raise TemplateError(f"{where} has no planned_sites table")
        for cell, sites in planned.items():
            if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
                raise TemplateError(f"{where}: planned_sites.{cell} must be a whole number of sites")
        policy = table.get("ties", {}).get("policy")
        if policy != "self-tapped":
            raise TemplateError(f"{where}: ties.policy is {policy!r}; obcell draws only self-tapped cells")
        pitch = _um(table, "row", "track_pitch", where)
        template = cls(site_name=site_name, site=_um(table, "row", "site_width", where), height=tracks * pitch,
                       track_pitch=pitch, rail_width=_um(table, "row", "rail_width", where),
                       pin_offset=_um(table, "pins", "track_offset", where), pin_pitch=_um(table, "pins", "track_pitch", where),
                       length=_um(table, "devices", "channel_length", where),
                       nmos_max=_um(table, "devices", "nmos_finger_max", where),
                       pmos_max=_um(table, "devices", "pmos_finger_max", where),
                       planned=dict(planned), grid=rules.grid_nm, rules=rules)
        template.derive()
        return template

    # DERIVED LINES
    def derive(self):
        r = self.rules
        for name in ("site", "height", "track_pitch", "rail_width", "pin_offset", "pin_pitch", "nmos_max", "pmos_max"):
            if getattr(self, name) % self.grid:
                raise TemplateError(f"template value {name} = {getattr(self, name)} nm is off the {self.grid} nm grid")
        # Rails are centred on the cell edges and tie contacts on each site's centre.
        for name, key in (("site", "row.site_width"), ("rail_width", "row.rail_width")):
            if getattr(self, name) % (2 * self.grid):
                raise TemplateError(f"template value {key} = {getattr(self, name)} nm: half of it is drawn, so it must "
                                    f"be an even number of {self.grid} nm grid steps")
        if self.length != r.nm("Gat_a"):
            raise TemplateError(f"channel length {self.length} nm differs from Gat.a = {r.nm('Gat_a')} nm")
        self.margin = r.snap_up(r.nm("Act_b") / 2)
        self.tie_half = r.nm("Cnt_a") // 2 + r.nm("Cnt_c")
        self.tie_psd_top = self.tie_half + r.nm("pSD_c1")
        # Half a site, so that the tie implants of two taps one site apart merge and leave no pSD.b gap.
        self.tie_psd_side = r.snap_up(self.site // 2)
        if (self.site + 2 * self.tie_psd_side) * 2 * self.tie_psd_top < r["pSD_k"] * 1e6:
            raise TemplateError("the tie implant is smaller than pSD.k")
        # A tap in the next row sits right under any NMOS gate, so pSD.j, Gat.d and Cnt.f hold across the rail.
        self.nmos_bottom = max(self.tie_psd_top + max(r.nm("pSD_j"), r.nm("pSD_d")),
                               self.tie_half + r.nm("Gat_d") + r.nm("Gat_c"),
                               r.nm("Cnt_a") // 2 + r.nm("Cnt_f") + r.nm("Gat_c"))
        self.nmos_top = self.nmos_bottom + self.nmos_max
        self.psd_top = self.height - self.tie_half - r.nm("pSD_d1")
        self.pmos_top = self.psd_top - max(r.nm("pSD_i"), r.nm("pSD_c"))
        self.pmos_bottom = self.pmos_top - self.pmos_max
        self.finger_min = r.nm("Cnt_a") + 2 * r.nm("Cnt_c")
        for name, key in (("nmos_max", "nmos_finger_max"), ("pmos_max", "pmos_finger_max")):
            if getattr(self, name) < self.finger_min:
                raise TemplateError(f"devices.{key} = {microns(getattr(self, name))} um is under "
                                    f"{microns(self.finger_min)} um, the narrowest finger that holds a contact "
                                    "(Cnt.a and Cnt.c each side)")
        self.nwell_bottom = self._between("NWell bottom", self.nmos_top + r.nm("NW_d"), self.pmos_bottom - r.nm("NW_c"))
        self.psd_bottom = self._between("pSD bottom", self.nmos_top + max(r.nm("pSD_j"), r.nm("pSD_d")),
                                        self.pmos_bottom - max(r.nm("pSD_i"), r.nm("pSD_c")))
        self.nwell_top = self.height + self.tie_half + r.nm("NW_e")
        # The TAP's well tie reaches the side edge, so NW.e can outweigh NW.c there.
        self.nwell_side = max(r.nm("NW_c") - self.margin, r.nm("NW_e"))
        self.psd_side = max(r.nm("pSD_c") - self.margin, 0)
        half_contact = r.nm("Cnt_a") // 2
        self.row_low = self.nmos_top + r.nm("Cnt_e") + half_contact
        self.row_high = self.pmos_bottom - r.nm("Cnt_e") - half_contact
        # A split column's two gate contacts stand one above the other in the channel, each kept Cnt.e and
        # Gat.d from its diffusion, so the channel must hold two pads and Gat.b between them.
        pad = r.nm("Cnt_a") + 2 * r.nm("Cnt_d")
        clear = max(r.nm("Cnt_e") + half_contact, r.nm("Gat_d") + pad // 2)
        self.split_max = self.pmos_top - self.nmos_bottom - 2 * clear - pad - r.nm("Gat_b")
        self.inner_pitch = r.nm("M1_a") + r.nm("M1_b")

        # In-cell Metal1 rows run from the two channel rows toward the rails at the in-cell pitch; only pins
        # meet the block's 0.42 um grid.
        lowest = self.rail_width // 2 + r.nm("M1_b") + r.nm("M1_a") // 2
        highest = self.height - lowest
        below = range(self.row_low, lowest - 1, -self.inner_pitch)
        above = range(self.row_high, highest + 1, self.inner_pitch)
        self.rows = tuple(sorted(set(below) | set(above)))
        if self.row_high - self.row_low < r.nm("Cnt_a") + r.nm("M1_b"):
            raise TemplateError(f"{self.chosen()} leave a channel between NMOS and PMOS of fewer than two Metal1 rows")

    def chosen(self):
        """The template's numbers that set the device heights, as the template file gives them."""
        return (f"row.tracks = {self.height // self.track_pitch} of {microns(self.track_pitch)} um, "
                f"devices.nmos_finger_max = {microns(self.nmos_max)} um and devices.pmos_finger_max = "
                f"{microns(self.pmos_max)} um")

    def lines(self):
        return [("row height", self.height), ("diffusion side margin", self.margin),
                ("tie line half height", self.tie_half), ("tie implant top", self.tie_psd_top),
                ("tie implant side overhang", self.tie_psd_side), ("NMOS diffusion bottom", self.nmos_bottom),
                ("NMOS finger top", self.nmos_top), ("PMOS finger bottom", self.pmos_bottom),
                ("PMOS diffusion top", self.pmos_top), ("pSD bottom", self.psd_bottom), ("pSD top", self.psd_top),
                ("pSD side overhang", self.psd_side), ("NWell bottom", self.nwell_bottom),
                ("NWell top", self.nwell_top), ("NWell side overhang", self.nwell_side),
                ("lower channel row", self.row_low), ("upper channel row", self.row_high),
                ("split column NMOS plus PMOS width", self.split_max), ("in-cell Metal1 pitch", self.inner_pitch)] + \
            [(f"in-cell Metal1 row {index + 1}", y) for index, y in enumerate(self.rows)]

    def _between(self, what, low, high):
        if low > high:
            raise TemplateError(f"{self.chosen()} do not fit: the {what} would have to lie above {microns(low)} um "
                                f"and below {microns(high)} um")
        middle = (low + high) // 2
        return middle - middle % self.grid

    def planned_width(self, cell):
        if cell not in self.planned:
            raise TemplateError(f"cell {cell} has no planned sites in the template")
        return self.planned[cell] * self.site

    def pin_tracks(self, width):
        x, tracks = self.pin_offset, []
        while x < width:
            tracks.append(x)
            x += self.pin_pitch
        return tracks

    def rail_boxes(self, width):
        half = self.rail_width // 2
        return [(0, -half, width, half), (0, self.height - half, width, self.height + half)]

    def tie_lines(self, width):
        """(net, box) of the substrate tie under VSS and the well tie under VDD, across the whole cell."""
        return [("VSS", (0, -self.tie_half, width, self.tie_half)),
                ("VDD", (0, self.height - self.tie_half, width, self.height + self.tie_half))]

    def tie_contacts(self, width):
        """One contact on each site's centre in both tie lines, so that the rows of a shared rail put theirs at one x."""
        half = self.rules.nm("Cnt_a") // 2
        found = []
        for net, y in (("VSS", 0), ("VDD", self.height)):
            for site in range(width // self.site):
                x = site * self.site + self.site // 2
                found.append((net, (x - half, y - half, x + half, y + half)))
        return found

    def tie_implant(self, width):
        return (-self.tie_psd_side, -self.tie_psd_top, width + self.tie_psd_side, self.tie_psd_top)

    def via_landing(self):
        """Metal1 around a Via1: (across, along) in nm."""
        r = self.rules
        return r.nm("V1_a") + 2 * r.nm("V1_c"), r.nm("V1_a") + 2 * r.nm("V1_c1")

    def via_pad(self):
        """Metal2 around a Via1 on a vertical track: (across, along) in nm."""
        r = self.rules
        return max(r.nm("Mn_a"), r.nm("V1_a") + 2 * r.nm("Mn_c")), r.nm("V1_a") + 2 * r.nm("Mn_c1")


# CONTACT STACKS

def stack_place(template, low, high, side, supply, full=True):
    """Count and lowest contact of a stack. A supply stack is packed toward its rail, a signal stack goes where
    its Metal1 blocks the fewest rows for other nets and then farthest from the channel, which keeps the channel
    clear for gate contacts. A full stack holds as many contacts as fit; otherwise a stack holds the most
    contacts that still block no more rows than the fewest possible."""
    r = template.rules
    size, space, enclosure, cap = r.nm("Cnt_a"), r.nm("Cnt_b"), r.nm("Cnt_c"), r.nm("M1_c1")
    most = max(1, (high - low - 2 * enclosure + space) // (size + space))
    half, clear = r.nm("M1_a") // 2, r.nm("M1_b")
    channel = (template.row_low + template.row_high) // 2
    choices = []
    for count in range(most, most - 1 if full else 0, -1):
        length = count * size + (count - 1) * space
        if supply:
            bottoms = [high - enclosure - length] if side == "p" else [low + enclosure]
        else:
            bottoms = range(low + enclosure, high - enclosure - length + 1, template.grid)
        for bottom in bottoms:
            strip = (bottom - cap, bottom + length + cap)
            if supply:
                strip = (strip[0], template.height) if side == "p" else (0, strip[1])
            blocked = sum(strip[0] - clear < y + half and strip[1] + clear > y - half for y in template.rows)
            choices.append((blocked, -count, -abs((strip[0] + strip[1]) // 2 - channel), bottom, count))
    best = min(choices)
    return best[4], best[3]


# TEMPLATE CHECK

def drawn_ties(layout, cell, rules):
    """Tie lines and tie contacts as drawn: diffusion with no gate, and the contacts on it."""
    import klayout.db as db

    def drawn(name):
        index = layout.find_layer(*rules.layer(name))
        return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()

    lines = drawn("Activ").not_interacting(drawn("GatPoly"))
    return lines.count(), drawn("Cont").interacting(lines).count()


def write_report(rows, template, out):
    """reports/template.md from (cell, width in nm, (tie lines, tie contacts), template findings, rule findings)
    rows; returns its text."""
    lines = ["# Row template and rule check", "",
             "Generated by `build/venv/bin/python -m obcell cells`, which checks each drawn cell before it writes the GDS.",
             "A cell wider than its planned sites still fits the template, and sign-off's area goals judge its width.",
             "The rule check holds each cell to the kit's width, space, enclosure and area rules that "
             "obcell/rulecheck.py names.", "",
             "| cell | sites | planned | width (um) | tie lines | tie contacts | template | rules | findings |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, width, (tie_lines, tie_contacts), findings, broken in rows:
        lines.append(f"| {name} | {width // template.site} | {template.planned.get(name, '-')} | {width / 1000:.2f} | "
                     f"{tie_lines} | {tie_contacts} | {'fails' if findings else 'fits'} | "
                     f"{_count(broken)} | {'; '.join([*findings, *broken])} |")
    lines += ["", "## Derived lines", "", "Derived from the rule table by obcell/template.py; y is measured from the VSS "
              "rail's centre.", "", "| line | um |", "|---|---|"]
    lines += [f"| {label} | {value / 1000:.3f} |" for label, value in template.lines()]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out.read_text()


def _count(broken):
    if not broken:
        return "clean"
    return f"{len(broken)} finding{'s' if len(broken) > 1 else ''}"


def _box(box):
    return (box.left, box.bottom, box.right, box.top)


def check_cell(layout, cell, template, is_tap=False):
    """Findings of one built cell against the row template; empty when it fits."""
    import klayout.db as db

    found = []
    rules = template.rules

    def drawn(name):
        index = layout.find_layer(*rules.layer(name))
        return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()

    # BOUNDARY
    boundary = drawn("prBoundary")
    if boundary.count() != 1 or not boundary.is_box():
        return [f"{cell.name}: the boundary is not one box"]
    left, bottom, width, height = _box(boundary.bbox())
    if (left, bottom) != (0, 0):
        found.append(f"boundary starts at ({left}, {bottom}) nm, not at the origin")
    if height != template.height:
        found.append(f"height {height} nm, the row is {template.height} nm")
    if width % template.site:
        found.append(f"width {width} nm is not a whole number of {template.site} nm sites")
    if cell.name not in template.planned:
        found.append("the cell has no planned sites")

    # GRID
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            points = []
            if shape.is_text():
                points = [(shape.text.x, shape.text.y)]
            elif shape.is_box():
                points = [(shape.box.left, shape.box.bottom), (shape.box.right, shape.box.top)]
            else:
                points = [(p.x, p.y) for p in shape.polygon.each_point_hull()]
            if any(x % template.grid or y % template.grid for x, y in points):
                found.append(f"a shape on {layout.get_info(index)} is off the {template.grid} nm grid")
                break

    # RAILS
    half = template.rail_width // 2
    metal = drawn("Metal1").merged()
    if metal.is_empty():
        found.append("no Metal1")
    else:
        low, high = metal.bbox().bottom, metal.bbox().top
        if low != -half or high != template.height + half:
            found.append(f"Metal1 spans y {low} to {high} nm, the rails end at {-half} and {template.height + half}")
    pins = drawn("Metal1.pin")
    for rail in template.rail_boxes(width):
        box = db.Box(*rail)
        if (db.Region(box) - metal).count() or (db.Region(box) - pins).count():
            found.append(f"rail {rail} is not drawn and pinned")
        edge = db.Region(db.Box(0, rail[1] - template.grid, width, rail[3] + template.grid))
        if not (edge & pins & db.Region(db.Box(0, rail[1] - template.grid, width, rail[1]))).is_empty() or \
           not (edge & pins & db.Region(db.Box(0, rail[3], width, rail[3] + template.grid))).is_empty():
            found.append(f"rail {rail} is wider than {template.rail_width} nm")

    # WELL
    nwell = drawn("NWell").merged()
    expected = (-template.nwell_side, template.nwell_bottom, width + template.nwell_side, template.nwell_top)
    if nwell.count() != 1 or not nwell.is_box() or _box(nwell.bbox()) != expected:
        found.append(f"NWell is {[_box(p.bbox()) for p in nwell.each()]}, the template's is {expected}")

    # DIFFUSION
    active, poly = drawn("Activ").merged(), drawn("GatPoly")
    devices = active.interacting(poly)
    if not devices.is_empty():
        box = devices.bbox()
        if box.left < template.margin or box.right > width - template.margin:
            found.append(f"diffusion at x {box.left} to {box.right} nm is inside the {template.margin} nm side margin")

    # TIES AND IMPLANT
    # Compared by XOR, so that a tie moved, missing, extra or merged into a device's diffusion shows.
    tied = is_tap or not devices.is_empty()
    lines = region(box for _, box in template.tie_lines(width)) if tied else db.Region()
    contacts = region(box for _, box in template.tie_contacts(width)) if tied else db.Region()
    implant = region([(-template.psd_side, template.psd_bottom, width + template.psd_side, template.psd_top)]
                     + ([template.tie_implant(width)] if tied else []))
    drawn_lines = active.not_interacting(poly)
    drawn_contacts = drawn("Cont").not_interacting(devices).not_interacting(poly)
    for what, drawn, wanted in (("tie diffusion", drawn_lines, lines), ("tie contacts", drawn_contacts, contacts),
                                ("pSD", drawn("pSD").merged(), implant)):
        difference = drawn ^ wanted
        if not difference.is_empty():
            where = _box(difference.bbox())
            if not tied:
                found.append(f"{what} in a cell that holds no tie, at {where}")
            else:
                found.append(f"{what} {'differ' if what.endswith('s') else 'differs'} from the template's by XOR at {where}")

    # PINS
    across, along = template.via_landing()
    labels = {}
    text_index = layout.find_layer(*rules.layer("Metal1.pin.text"))
    if text_index is not None:
        for shape in cell.shapes(text_index).each():
            if shape.is_text():
                labels[shape.text.string] = db.Point(shape.text.x, shape.text.y)
    for name, point in sorted(labels.items()):
        if name in ("VDD", "VSS"):
            continue
        pin = pins.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
        if pin.is_empty():
            found.append(f"label {name} is on no Metal1 pin shape")
            continue
        if not any(_holds(pin, x, across, along) or _holds(pin, x, along, across) for x in template.pin_tracks(width)):
            found.append(f"pin {name} holds no Via1 landing on a pin track")
    return found


def _holds(pin, x, wide, tall):
    import klayout.db as db
    core = pin.sized(-(wide // 2 - 1), -(tall // 2 - 1), 2)
    return not core.interacting(db.Region(db.Box(x - 1, -10**7, x + 1, 10**7))).is_empty()
