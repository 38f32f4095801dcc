from dataclasses import dataclass, field, replace

from .errors import ObcellError
from .netlist import SUPPLIES
from .template import stack_place
from .units import microns


class PlaceError(ObcellError):
    pass


@dataclass(frozen=True)
class Gate:
    """One gate column: an NMOS and a PMOS on one poly line or on a line cut in the channel, or one device alone."""
    nmos: object
    pmos: object

    @property
    def split(self):
        return self.nmos is not None and self.pmos is not None and self.nmos.gate != self.pmos.gate

    @property
    def lone(self):
        return self.nmos is None or self.pmos is None

    def nets(self):
        return {device.gate for device in (self.nmos, self.pmos) if device is not None}


@dataclass(frozen=True)
class Contact:
    """One diffusion column: the net of the NMOS side and of the PMOS side, None where that row has no diffusion.
    A column between two gates whose nets are internal in both rows is drawn without a contact."""
    nmos: str
    pmos: str
    contacted: bool = True

    def nets(self):
        return {net for net in (self.nmos, self.pmos) if net is not None and net not in SUPPLIES}


@dataclass(frozen=True)
class Break:
    """A diffusion break of Act.b between the end contacts of two strips."""

    def nets(self):
        return set()


@dataclass
class Placement:
    columns: list
    score: tuple = field(default=(), compare=False)
    candidates: int = field(default=0, compare=False)
    # Nets that join two devices in one row and nothing else; their diffusion takes no contact
    internal: frozenset = field(default=frozenset(), compare=False)

    def gates(self):
        return [column for column in self.columns if isinstance(column, Gate)]

    def breaks(self):
        return sum(isinstance(column, Break) for column in self.columns)

    def crossings(self, template):
        return crossings(self.columns, template, self.internal)

    def key(self):
        def name(device):
            return device.gate if device is not None else "-"
        key = []
        for column in self.columns:
            if isinstance(column, Contact):
                key.append((column.nmos or "-", column.pmos or "-"))
            elif isinstance(column, Gate):
                key.append((name(column.nmos), name(column.pmos)))
            else:
                key.append(("|", "|"))
        return tuple(key)

    def length(self, template):
        """Diffusion length in nm, from the first diffusion edge to the last."""
        r = template.rules
        enclosure, contact, to_gate = r.nm("Cnt_c"), r.nm("Cnt_a"), r.nm("Cnt_f")
        total = 2 * enclosure
        for index, column in enumerate(self.columns):
            if isinstance(column, Break):
                total += 2 * enclosure + r.nm("Act_b")
            elif isinstance(column, Gate):
                total += template.length
            elif column.contacted:
                total += contact + to_gate * sum(isinstance(c, Gate) for c in self._around(index))
            else:
                total += r.nm("Gat_b")
        return total

    def sites(self, template):
        return -(-(self.length(template) + 2 * template.margin) // template.site)

    def _around(self, index):
        return [self.columns[i] for i in (index - 1, index + 1) if 0 <= i < len(self.columns)]


# FOLDING

def fold(device, fingers, grid):
    """A device as equal fingers in parallel, each on the grid; their widths add up to the device's."""
    base = device.width // fingers
    base -= base % grid
    widths = [base] * fingers
    rest = device.width - base * fingers
    for index in range(rest // grid):
        widths[index % fingers] += grid
    if sum(widths) != device.width or len(set(widths)) > 2:
        raise PlaceError(f"{device.name} of {device.width} nm does not fold into {fingers} fingers on the grid")
    return [replace(device, name=f"{device.name}_{index}" if fingers > 1 else device.name, width=width)
            for index, width in enumerate(widths)]


def folded(netlist, nmos_max, pmos_max, grid, narrowest):
    """Every device no wider than its finger limit; an NMOS and a PMOS on one gate fold alike. A finger
    narrower than narrowest, the least that holds a contact, is an error that names the limit which set the
    finger count."""
    nmos = sorted((d for d in netlist.transistors if d.kind == "n"), key=lambda d: d.name)
    pmos = sorted((d for d in netlist.transistors if d.kind == "p"), key=lambda d: d.name)
    limits = {"n": ("nmos_finger_max", nmos_max), "p": ("pmos_finger_max", pmos_max)}
    groups = []
    for device in pmos:
        partner = next((n for n in nmos if n.gate == device.gate), None)
        if partner is not None:
            nmos.remove(partner)
        groups.append([d for d in (partner, device) if d is not None])
    groups += [[device] for device in nmos]

    result = []
    for group in groups:
        counts = [(-(-d.width // limits[d.kind][1]), d) for d in group]
        count, widest = max(counts, key=lambda item: (item[0], item[1].kind))
        for device in group:
            fingers = fold(device, count, grid)
            finger = min(d.width for d in fingers)
            if finger < narrowest:
                key, limit = limits[widest.kind]
                raise PlaceError(f"{netlist.name}: devices.{key} = {microns(limit)} um folds {widest.name} of "
                                 f"{microns(widest.width)} um into {count} fingers, and {device.name} of "
                                 f"{microns(device.width)} um folds alike into fingers of {microns(finger)} um, "
                                 f"under the {microns(narrowest)} um that holds a contact")
            result += fingers
    return sorted(result, key=lambda d: d.name)


# STAGES

def stages(devices):
    """Channel-connected groups: devices joined through source and drain without passing a supply."""
    parent = {device.name: device.name for device in devices}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    by_net = {}
    for device in devices:
        for net in (device.drain, device.source):
            if net not in SUPPLIES:
                by_net.setdefault(net, []).append(device.name)
    for names in by_net.values():
        for name in names[1:]:
            parent[root(name)] = root(names[0])
    groups = {}
    for device in sorted(devices, key=lambda d: d.name):
        groups.setdefault(root(device.name), []).append(device)
    return sorted(groups.values(), key=lambda group: group[0].name)


def _ends(device, flipped):
    return (device.drain, device.source) if flipped else (device.source, device.drain)


class Counter:
    """Candidates tried across the whole placement of one cell, against a fixed limit."""

    def __init__(self, cell, limit):
        self.cell, self.limit, self.count = cell, limit, 0

    def tick(self):
        self.count += 1
        if self.count > self.limit:
            raise PlaceError(f"{self.cell}: the placement search used all {self.limit} candidates of its limit "
                             f"and had not finished")


# COLUMNS OF A STAGE

@dataclass(frozen=True)
class Run:
    """Columns of one stage or of one cross-stage pair, starting and ending with a contact column."""
    columns: tuple
    rank: tuple

    def flipped(self):
        return Run(tuple(reversed(self.columns)), self.rank)

    @property
    def left(self):
        return self.columns[0]

    @property
    def right(self):
        return self.columns[-1]


def _columns(sequence):
    """Gate steps (gate, NMOS ends, PMOS ends) or None for a break, as contact and gate columns."""
    columns, last = [], None
    for step in sequence:
        if step is None:
            columns.append(Break())
            last = None
            continue
        gate, n_ends, p_ends = step
        left = Contact(n_ends[0] if n_ends else None, p_ends[0] if p_ends else None)
        if last is None:
            columns.append(left)
        else:
            previous = columns[-1]
            columns[-1] = Contact(previous.nmos if previous.nmos is not None else left.nmos,
                                  previous.pmos if previous.pmos is not None else left.pmos)
        columns.append(gate)
        columns.append(Contact(n_ends[1] if n_ends else None, p_ends[1] if p_ends else None))
        last = step
    return tuple(columns)


def stage_runs(stage, template, counter):
    """Column sequences of one stage with the fewest lone devices and then breaks, best first by lone devices,
    split gates and mixed contacts."""
    nmos = [d for d in stage if d.kind == "n"]
    pmos = [d for d in stage if d.kind == "p"]
    base = abs(len(nmos) - len(pmos))
    size = len(stage)
    for lone in range(base, size + 1, 2):
        for breaks in range(size):
            found = _search(nmos, pmos, template, counter, breaks, lone)
            if found:
                return _distinct(found)
    raise PlaceError(f"stage {', '.join(d.name for d in stage)} found no column sequence")


def _search(nmos, pmos, template, counter, most_breaks, most_lone):
    found = []

    def walk(sequence, left_n, left_p, breaks, lone):
        counter.tick()
        if not left_n and not left_p:
            found.append(tuple(sequence))
            return
        last = sequence[-1] if sequence else None
        if last is not None and breaks < most_breaks:
            sequence.append(None)
            walk(sequence, left_n, left_p, breaks + 1, lone)
            sequence.pop()
        tried = set()
        for n in [*left_n, None]:
            for p in [*left_p, None]:
                if n is None and p is None:
                    continue
                alone = n is None or p is None
                if alone and lone >= most_lone:
                    continue
                if n is not None and p is not None and n.gate != p.gate and n.width + p.width > template.split_max:
                    continue
                for n_ends in (_ends(n, False), _ends(n, True)) if n is not None else (None,):
                    if n_ends is not None and last is not None and last[1] is not None and last[1][1] != n_ends[0]:
                        continue
                    for p_ends in (_ends(p, False), _ends(p, True)) if p is not None else (None,):
                        if p_ends is not None and last is not None and last[2] is not None and last[2][1] != p_ends[0]:
                            continue
                        signature = (n and n.gate, n and n.width, n_ends, p and p.gate, p and p.width, p_ends)
                        if signature in tried:
                            continue
                        tried.add(signature)
                        sequence.append((Gate(n, p), n_ends, p_ends))
                        walk(sequence, [d for d in left_n if d is not n], [d for d in left_p if d is not p],
                             breaks, lone + alone)
                        sequence.pop()

    walk([], nmos, pmos, 0, 0)
    return found


def _distinct(found):
    """Runs best first by lone devices, split gates and contacts of two signal nets; one for each pair of end
    columns and outer split gates."""
    runs = {}
    for sequence in found:
        columns = _columns(sequence)
        gates = [c for c in columns if isinstance(c, Gate)]
        mixed = sum(isinstance(c, Contact) and c.nmos != c.pmos and c.nmos not in SUPPLIES and c.pmos not in SUPPLIES
                    and c.nmos is not None and c.pmos is not None for c in columns)
        rank = (sum(g.lone for g in gates), sum(g.split for g in gates), mixed)
        run = Run(columns, rank)
        ends = (run.left, run.right, outer_splits(run))
        if ends not in runs or (rank, _names(columns)) < (runs[ends].rank, _names(runs[ends].columns)):
            runs[ends] = run
    return sorted(runs.values(), key=lambda run: (run.rank, _names(run.columns)))


def outer_splits(run):
    """NMOS gate nets of the split columns at either end of a run, where another unit's split column can meet them."""
    gates = [c for c in run.columns if isinstance(c, Gate)]
    return frozenset(g.nmos.gate for g in {gates[0], gates[-1]} if g.split) if gates else frozenset()


def kept_runs(units, keep=4):
    """For each unit, its best runs with distinct end columns, at most keep, and then for each set of its outer
    split NMOS gate nets that another unit's runs also hold at an end, the best run that offers it. Split columns
    on one NMOS gate net can then sit side by side across two units, where they cross nothing."""
    offered = [set().union(*(outer_splits(run) for run in runs)) for runs in units]
    result = []
    for number, runs in enumerate(units):
        others = set().union(*(offered[other] for other in range(len(units)) if other != number))
        chosen, ends = [], set()
        for run in runs:
            if len(ends) < keep and (run.left, run.right) not in ends:
                ends.add((run.left, run.right))
                chosen.append(run)
        met = {outer_splits(run) & others for run in chosen}
        for run in runs:
            meets = outer_splits(run) & others
            if meets and meets not in met:
                met.add(meets)
                chosen.append(run)
        result.append(chosen)
    return result


def _names(columns):
    return Placement(list(columns)).key()


def cross_pairs(singles, template):
    """One-device stages with no partner in their stage, an NMOS with a PMOS in one split column: same gate first."""
    nmos = [stage[0] for stage in singles if stage[0].kind == "n"]
    pmos = [stage[0] for stage in singles if stage[0].kind == "p"]
    pairs = []
    for n in list(nmos):
        p = next((p for p in pmos if p.gate == n.gate), None)
        if p is not None:
            pairs.append((n, p))
            nmos.remove(n)
            pmos.remove(p)
    pairs += list(zip(nmos, pmos))
    for n, p in pairs:
        if n.gate != p.gate and n.width + p.width > template.split_max:
            raise PlaceError(f"the split column of {n.name} and {p.name} holds {n.width + p.width} nm of NMOS plus "
                             f"PMOS, over the template's split column limit of {template.split_max} nm")
    paired = {d.name for pair in pairs for d in pair}
    rest = [stage for stage in singles if stage[0].name not in paired]
    return pairs, rest


def pair_runs(n, p):
    found = [((Gate(n, p), _ends(n, flip_n), _ends(p, flip_p)),) for flip_n in (False, True) for flip_p in (False, True)]
    return _distinct(found)


# METAL1 ROWS

def free_rows(template, column, around, internal=frozenset()):
    """Metal1 rows at the in-cell pitch that fit beside a contact column's strips, between the rails, with the
    full contact stacks that the drawing tries first."""
    r = template.rules
    space, width, cap = r.nm("M1_b"), r.nm("M1_a"), r.nm("M1_c1")
    contact, contact_space = r.nm("Cnt_a"), r.nm("Cnt_b")
    blocked = [(-template.rail_width // 2, template.rail_width // 2),
               (template.height - template.rail_width // 2, template.height + template.rail_width // 2)]
    for side, net in (("n", column.nmos), ("p", column.pmos)):
        devices = [getattr(g, "nmos" if side == "n" else "pmos") for g in around if isinstance(g, Gate)]
        widths = [d.width for d in devices if d is not None]
        if net is None or net in internal or not widths or not column.contacted:
            continue
        narrow = min(widths)
        if side == "n":
            low, high = template.nmos_bottom, template.nmos_bottom + narrow
        else:
            low, high = template.pmos_top - narrow, template.pmos_top
        count, bottom = stack_place(template, low, high, side, net in SUPPLIES)
        strip = (bottom - cap, bottom + count * contact + (count - 1) * contact_space + cap)
        if net in SUPPLIES:
            strip = (0, strip[1]) if net == "VSS" else (strip[0], template.height)
        blocked.append(strip)
    blocked.sort()
    rows = 0
    for (_, low), (high, _) in zip(blocked, blocked[1:]):
        room = high - low - 2 * space
        if room >= width:
            rows += (room - width) // template.inner_pitch + 1
    return rows


# CROSSINGS

@dataclass(frozen=True)
class Crossing:
    """Two neighbouring split columns, by column index, whose gate nets swap rows; nets are the left column's NMOS
    and PMOS gate nets."""
    left: int
    right: int
    nets: tuple
    room: bool


def crossings(columns, template, internal=frozenset()):
    """Neighbouring split columns whose gate nets swap between the rows. A crossing has room when a Z bar fits
    between the two columns and no contact column between them blocks the other net's Metal1 through the
    channel. A contact column blocks when its NMOS and PMOS strips hold one signal net, unless that net can join
    them on a Metal2 track between the two split columns instead."""
    gates = [index for index, column in enumerate(columns) if isinstance(column, Gate)]
    found, centres = [], None
    for left, right in zip(gates, gates[1:]):
        first, second = columns[left], columns[right]
        if not (first.split and second.split and first.nmos.gate == second.pmos.gate
                and first.pmos.gate == second.nmos.gate):
            continue
        room = z_bar_fits(first, second, template)
        for index in range(left + 1, right):
            if room and _joins(columns[index], internal):
                centres = centres or _centres(columns, template)
                room = _jumps(columns, left, right, index, centres, template, internal)
        found.append(Crossing(left, right, (first.nmos.gate, first.pmos.gate), room))
    return found


def z_bar_fits(first, second, template):
    """Whether poly fits from one split column's NMOS half to the other's PMOS half through the channel, in
    either direction: Gat.b from the two halves that the bar passes and Gat.d from every diffusion between."""
    r = template.rules
    bar, cap, space, clear = r.nm("Gat_a"), r.nm("Gat_c"), r.nm("Gat_b"), r.nm("Gat_d")
    nmos = max(first.nmos.width, second.nmos.width)
    pmos = max(first.pmos.width, second.pmos.width)
    for low, high in ((first, second), (second, first)):
        bottom = template.nmos_bottom + max(nmos + clear, high.nmos.width + cap + space)
        top = template.pmos_top - max(pmos + clear, low.pmos.width + cap + space)
        if top - bottom >= bar:
            return True
    return False


def _joins(column, internal):
    return (isinstance(column, Contact) and column.contacted and column.nmos == column.pmos
            and column.nmos is not None and column.nmos not in SUPPLIES and column.nmos not in internal)


def _strips(column, internal):
    """Nets with a Metal1 strip in the column, either row."""
    if not isinstance(column, Contact) or not column.contacted:
        return set()
    return {net for net in (column.nmos, column.pmos) if net is not None and net not in internal}


def _jumps(columns, left, right, index, centres, template, internal):
    """Whether a same-net contact column between split columns left and right can join its strips on a Metal2
    track. The join stays between the two split columns, whose halves take the crossing nets' gate contacts, and
    M1.b clear of other nets' strips in either row; that stretch must hold a Via1 landing at any offset of the
    track grid, since the strip's offset in the cell is chosen later."""
    r = template.rules
    net, half, space = columns[index].nmos, r.nm("Cnt_a") // 2, r.nm("M1_b")
    low, high = centres[left], centres[right]
    for other in range(left + 1, right):
        if _strips(columns[other], internal) - {net}:
            if other < index:
                low = max(low, centres[other] + half + space)
            else:
                high = min(high, centres[other] - half - space)
    return high - low >= template.pin_pitch + max(template.via_landing())


def _centres(columns, template):
    """Centre of each column from the strip's left edge, as the drawing places them without spread."""
    r = template.rules
    contact, enclosure, to_gate = r.nm("Cnt_a"), r.nm("Cnt_c"), r.nm("Cnt_f")
    x, centres = enclosure, []
    for index, column in enumerate(columns):
        if isinstance(column, Break):
            centres.append(x)
            x += 2 * enclosure + r.nm("Act_b")
        elif isinstance(column, Gate):
            centres.append(x + template.length // 2)
            x += template.length
        elif column.contacted:
            if index > 0 and isinstance(columns[index - 1], Gate):
                x += to_gate
            centres.append(x + contact // 2)
            x += contact
            if index + 1 < len(columns) and isinstance(columns[index + 1], Gate):
                x += to_gate
        else:
            centres.append(x + r.nm("Gat_b") // 2)
            x += r.nm("Gat_b")
    return centres


# ORDER OF STAGES

# Index of the crossings without room in an order's score
BLOCKED = 2


class Spent(PlaceError):
    """The candidate limit reached by the search for an order with every crossing roomed."""


class Orders:
    """Branch and bound over stage orders, runs and flips; keeps the best few complete orders, and the best order
    whose crossings all have room even where it scores worse."""

    def __init__(self, units, template, internal, counter, keep):
        self.units, self.t, self.internal, self.counter, self.keep = units, template, internal, counter, keep
        self.unit_nets = [set().union(*(c.nets() for c in unit[0].columns)) for unit in units]
        self.best = []
        self.clean, self.hunting = None, False
        self.rows = {}

    def search(self):
        self.walk([], [], tuple(range(len(self.units))))
        found = sorted(self.best)
        if any(entry[0][BLOCKED] == 0 for entry in found):
            return found
        # The best order with every crossing roomed scores worse than the kept ones, so a second search looks
        # for it alone with the candidates that the first left, and keeps the best that it reaches.
        self.hunting = True
        self.roomed = [{index for index, run in enumerate(runs)
                        if all(crossing.room for crossing in crossings(self.contacts(list(run.columns)), self.t,
                                                                       self.internal))}
                       for runs in self.units]
        try:
            self.walk([], [], tuple(range(len(self.units))))
        except Spent:
            pass
        if self.clean is not None:
            found = found[:self.keep - 1] + [self.clean]
        return found

    def bound(self):
        return self.best[-1][0] if len(self.best) >= self.keep else None

    def cleaner(self, score):
        """Whether an order of this score, or one that grows from it, can still be the best with every crossing
        roomed."""
        return score[BLOCKED] == 0 and (self.clean is None or score < self.clean[0])

    def walk(self, columns, chosen, remaining):
        if not remaining:
            score = self.score(columns, ())
            key = Placement(list(columns)).key()
            entry = (score, key, tuple(chosen))
            if self.cleaner(score):
                self.clean = entry
            if self.hunting or any(key == found[1] for found in self.best):
                return
            self.best.append(entry)
            self.best.sort()
            del self.best[self.keep:]
            return
        # Children best first, so that a tight bound comes early
        children = []
        for unit in remaining:
            rest = tuple(u for u in remaining if u != unit)
            for index, run in enumerate(self.units[unit]):
                if self.hunting and index not in self.roomed[unit]:
                    continue
                for flip in (False, True):
                    if flip and run.columns == run.flipped().columns:
                        continue
                    if self.hunting and self.counter.count >= self.counter.limit:
                        raise Spent()
                    self.counter.tick()
                    joined = self.join(columns, run.flipped() if flip else run)
                    children.append((self.score(joined, rest), unit, index, flip, joined, rest))
        children.sort(key=lambda child: child[:4])
        for score, unit, index, flip, joined, rest in children:
            if self.hunting:
                if not self.cleaner(score):
                    continue
            else:
                bound = self.bound()
                if bound is not None and score > bound:
                    break
            self.walk(joined, chosen + [(unit, index, flip)], rest)

    def join(self, columns, run):
        new = list(run.columns)
        if not columns:
            return new
        last, first = columns[-1], new[0]
        agree = all(a is None or b is None or a == b for a, b in ((last.nmos, first.nmos), (last.pmos, first.pmos)))
        if agree:
            merged = Contact(last.nmos if last.nmos is not None else first.nmos,
                             last.pmos if last.pmos is not None else first.pmos)
            return columns[:-1] + [merged] + new[1:]
        return columns + [Break()] + new

    def score(self, columns, rest):
        """Cut overflow, breaks, crossings without room, channel density and net span. Nets of the units still to
        come reach past the right end, and the last column's overflow waits for its right neighbour, which can only
        free rows. A crossing is final once both of its columns are placed, so their count only grows."""
        pending = set().union(*(self.unit_nets[u] for u in rest)) if rest else set()
        columns = self.contacts(columns)
        places = {}
        for index, column in enumerate(columns):
            for net in column.nets():
                places.setdefault(net, []).append(index)
        end = len(columns)
        spans = {net: (found[0], end if net in pending else found[-1]) for net, found in places.items()}
        overflow, density = 0, 0
        for index, column in enumerate(columns):
            density = max(density, sum(first <= index < last for first, last in spans.values()))
            if not isinstance(column, Contact) or not column.contacted or (rest and index == end - 1):
                continue
            own = column.nets()
            crossing = sum(first < index < last and net not in own for net, (first, last) in spans.items())
            around = tuple(columns[i] for i in (index - 1, index + 1) if 0 <= i < end)
            overflow += max(0, crossing - self.free(column, around))
        span = sum(last - first for first, last in spans.values())
        blocked = sum(not found.room for found in crossings(columns, self.t, self.internal))
        breaks = sum(isinstance(c, Break) for c in columns)
        return overflow, breaks, blocked, density, span

    def free(self, column, around):
        key = (column, around)
        if key not in self.rows:
            self.rows[key] = free_rows(self.t, column, around, self.internal)
        return self.rows[key]

    def contacts(self, columns):
        return contacts(columns, self.internal)


def contacts(columns, internal):
    """Columns between two gates whose nets are internal in both rows lose their contact."""
    result = list(columns)
    for index in range(1, len(columns) - 1):
        column = columns[index]
        if (isinstance(column, Contact) and isinstance(columns[index - 1], Gate) and isinstance(columns[index + 1], Gate)
                and column.nmos in internal and column.pmos in internal):
            result[index] = Contact(column.nmos, column.pmos, contacted=False)
    return result


def internal_nets(netlist, devices):
    """Nets with exactly two diffusion terminals that are neither a port nor a gate."""
    count = {}
    for device in devices:
        for net in (device.drain, device.source):
            count[net] = count.get(net, 0) + 1
    gates = {device.gate for device in devices}
    return {net for net, number in count.items() if number == 2 and net not in netlist.ports and net not in gates}


def orders(netlist, template, limit=200000, keep=8):
    """The best few placements of a cell, best first; each carries its score and the candidates searched. When none
    of them has every crossing roomed, the last is the best order that has, if the candidate limit reaches one."""
    devices = folded(netlist, template.nmos_max, template.pmos_max, template.grid, template.finger_min)
    if not devices:
        return [Placement([])]
    counter = Counter(netlist.name, limit)
    groups = stages(devices)
    singles = [stage for stage in groups if len(stage) == 1]
    pairs, rest = cross_pairs(singles, template)
    units = [stage_runs(stage, template, counter) for stage in groups if len(stage) > 1 or stage in rest]
    units = kept_runs(units + [pair_runs(n, p) for n, p in pairs])
    search = Orders(units, template, internal_nets(netlist, devices), counter, keep)
    found = search.search()
    placements = []
    for score, _, chosen in found:
        columns = []
        for unit, index, flip in chosen:
            run = units[unit][index]
            columns = search.join(columns, run.flipped() if flip else run)
        placements.append(Placement(search.contacts(columns), score, counter.count, frozenset(search.internal)))
    return placements
