import json
import math
from pathlib import Path

from .errors import ObcellError
from .kit import DRC_TABLE, kit_file

LAYER_NAMES = ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal1.obs", "Via1", "Metal2",
               "Metal2.pin", "NWell", "pSD", "prBoundary")
TEXT_LAYER_NAMES = ("Metal1.pin", "Metal2.pin")


class RuleError(ObcellError):
    pass


# C4M RULES
# Each entry reads one kit rule from the PDKMaster primitives of c4m-pdk-ihpsg13g2.

def _spacing(tech, first, second):
    for primitive in tech.primitives:
        if type(primitive).__name__ != "Spacing":
            continue
        names = {getattr(p, "name", str(p)) for p in (*primitive.primitives1, *primitive.primitives2)}
        if names == {first, second}:
            return primitive.min_space
    raise RuleError(f"c4m-pdk-ihpsg13g2 has no spacing between {first} and {second}")


def _enclosure(value, index):
    spec = value.spec
    if isinstance(spec, tuple):
        return spec[index]
    return spec


C4M_RULES = {
    "grid": lambda t, p: t.grid,
    "Act_a": lambda t, p: p["Activ"].min_width,
    "Act_b": lambda t, p: p["Activ"].min_space,
    "Act_c": lambda t, p: p["lvmosgate"].min_sd_width,
    "Act_d": lambda t, p: p["Activ"].min_area,
    "Gat_a": lambda t, p: p["GatPoly"].min_width,
    "Gat_b": lambda t, p: p["GatPoly"].min_space,
    "Gat_c": lambda t, p: p["lvmosgate"].min_polyactive_extension,
    "Gat_d": lambda t, p: _spacing(t, "Activ", "GatPoly"),
    "Gat_e": lambda t, p: p["GatPoly"].min_area,
    "Cnt_a": lambda t, p: p["Cont"].width,
    "Cnt_b": lambda t, p: p["Cont"].min_space,
    "Cnt_c": lambda t, p: _enclosure(p["Cont"].min_bottom_enclosure[0], 0),
    "Cnt_d": lambda t, p: _enclosure(p["Cont"].min_bottom_enclosure[1], 0),
    "Cnt_e": lambda t, p: _spacing(t, "Cont", "Activ"),
    "Cnt_f": lambda t, p: p["lvmosgate"].min_contactgate_space,
    "M1_a": lambda t, p: p["Metal1"].min_width,
    "M1_b": lambda t, p: p["Metal1"].min_space,
    "M1_c": lambda t, p: _enclosure(p["Cont"].min_top_enclosure[0], 0),
    "M1_c1": lambda t, p: _enclosure(p["Cont"].min_top_enclosure[0], 1),
    "M1_d": lambda t, p: p["Metal1"].min_area,
    "M1_e": lambda t, p: p["Metal1"].space_table[0][1],
    "V1_a": lambda t, p: p["Via1"].width,
    "V1_b": lambda t, p: p["Via1"].min_space,
    "V1_c": lambda t, p: _enclosure(p["Via1"].min_bottom_enclosure[0], 0),
    "V1_c1": lambda t, p: _enclosure(p["Via1"].min_bottom_enclosure[0], 1),
    "Mn_a": lambda t, p: p["Metal2"].min_width,
    "Mn_b": lambda t, p: p["Metal2"].min_space,
    "Mn_c": lambda t, p: _enclosure(p["Via1"].min_top_enclosure[0], 0),
    "Mn_c1": lambda t, p: _enclosure(p["Via1"].min_top_enclosure[0], 1),
    "Mn_d": lambda t, p: p["Metal2"].min_area,
    "NW_a": lambda t, p: p["NWell"].min_width,
    "NW_b": lambda t, p: p["NWell"].min_space,
    "NW_c": lambda t, p: _enclosure(p["Activ"].min_well_enclosure[0], 0),
    "NW_d": lambda t, p: _enclosure(p["Activ"].min_substrate_enclosure, 0),
    "pSD_a": lambda t, p: p["pSD"].min_width,
    "pSD_b": lambda t, p: p["pSD"].min_space,
    "pSD_c": lambda t, p: _enclosure(p["Activ"].min_implant_enclosure[0], 0),
    "pSD_c1": lambda t, p: _enclosure(p["Activ"].min_implant_enclosure_same_type[0], 0),
    "pSD_d": lambda t, p: _spacing(t, "Activ", "pSD"),
    "pSD_i": lambda t, p: _enclosure(p["sg13g2_lv_pmos"].min_gateimplant_enclosure[0], 0),
    "pSD_j": lambda t, p: _spacing(t, "gate:mosfet:sg13g2_lv_nmos", "pSD"),
    "pSD_k": lambda t, p: p["pSD"].min_area,
}

# KIT RULES
# c4m-pdk-ihpsg13g2 does not model these, or models another rule under the same
# geometry (its same-type well enclosure is 0.03 um where the kit's NW.e is 0.24 um).
KIT_ONLY_RULES = ("Cnt_g1", "Cnt_g2", "NW_e", "NW_f", "pSD_d1", "LU_a", "LU_b")


def c4m_values():
    from c4m.pdk.ihpsg13g2 import tech
    primitives = tech.primitives
    values = {}
    for name, read in C4M_RULES.items():
        try:
            value = read(tech, primitives)
        except (KeyError, IndexError, AttributeError, TypeError) as problem:
            raise RuleError(f"c4m-pdk-ihpsg13g2 does not give rule {name}: {problem}") from problem
        if value is None:
            raise RuleError(f"c4m-pdk-ihpsg13g2 does not give rule {name}")
        values[name] = float(value)
    return values


def c4m_layers():
    from c4m.pdk.ihpsg13g2.pdkmaster import gds_layers, textgds_layers
    layers = {}
    for name in LAYER_NAMES:
        if name not in gds_layers:
            raise RuleError(f"c4m-pdk-ihpsg13g2 has no GDS layer {name}")
        layers[name] = list(gds_layers[name])
    for name in TEXT_LAYER_NAMES:
        if name not in textgds_layers:
            raise RuleError(f"c4m-pdk-ihpsg13g2 has no text layer for {name}")
        layers[name + ".text"] = list(textgds_layers[name])
    return layers


def kit_table_path():
    return kit_file(DRC_TABLE)


def kit_values(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as problem:
        raise RuleError(f"cannot read the kit's DRC rule table {path}: {problem.strerror}") from problem
    try:
        table = json.loads(text)["drc_rules"]
    except (ValueError, KeyError, TypeError) as problem:
        raise RuleError(f"the kit's DRC rule table {path} is garbled: {problem}") from problem
    if not isinstance(table, dict):
        raise RuleError(f"the kit's DRC rule table {path} is garbled: drc_rules is not a table")
    return table


def _number(table, name, where):
    if name not in table:
        raise RuleError(f"rule {name} is missing from {where}")
    value = table[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RuleError(f"rule {name} in {where} is not a number: {value!r}")
    return float(value)


def cross_check(c4m, kit, where="the kit's DRC rule table"):
    """Every rule that both sources hold must agree; returns the names compared."""
    differences, compared = [], []
    for name, value in sorted(c4m.items()):
        if name not in kit:
            continue
        other = _number(kit, name, where)
        compared.append(name)
        if abs(other - value) > 1e-9:
            differences.append(f"{name}: c4m {value:g}, kit {other:g}")
    if differences:
        raise RuleError("c4m-pdk-ihpsg13g2 and " + where + " disagree on " + "; ".join(differences))
    return compared


def zero_rules(kit):
    return {name for name, value in kit.items() if not isinstance(value, bool) and value == 0}


# RULE TABLE

class RuleTable:
    def __init__(self, values, layers, sources, zero=()):
        """zero names the rules that the kit's own table gives as 0; every other rule must be positive."""
        self.values = dict(values)
        self.sources = dict(sources)
        for name, value in sorted(self.values.items()):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise RuleError(f"rule {name} is not a number: {value!r}")
            if value < 0 or (value == 0 and name not in zero):
                raise RuleError(f"rule {name} = {value:g} must be positive; only a rule that the kit's own "
                                "table gives as 0 may be 0")
        self.layers = {}
        for name, spec in layers.items():
            if (not isinstance(spec, (list, tuple)) or len(spec) != 2
                    or any(isinstance(v, bool) or not isinstance(v, int) or v < 0 for v in spec)):
                raise RuleError(f"layer {name} must be a GDS layer and datatype, not {spec!r}")
            self.layers[name] = tuple(spec)
        self.grid_nm = self.nm("grid")

    def __getitem__(self, name):
        if name not in self.values:
            raise RuleError(f"rule {name} is not in the rule table")
        return self.values[name]

    def nm(self, name):
        """A length rule in whole nanometres."""
        value = self[name] * 1000
        whole = round(value)
        if abs(value - whole) > 1e-6:
            raise RuleError(f"rule {name} = {self[name]} um is not a whole number of nanometres")
        return whole

    def snap_up(self, length_nm):
        return -(-int(length_nm) // self.grid_nm) * self.grid_nm

    def layer(self, name):
        if name not in self.layers:
            raise RuleError(f"layer {name} is not in the layer map")
        return self.layers[name]

    @classmethod
    def build(cls, kit_table=None):
        path = Path(kit_table) if kit_table else kit_table_path()
        c4m = c4m_values()
        kit = kit_values(path)
        cross_check(c4m, kit, f"the kit's DRC rule table {path}")
        values, sources = dict(c4m), {name: "c4m-pdk-ihpsg13g2" for name in c4m}
        for name in KIT_ONLY_RULES:
            values[name] = _number(kit, name, f"the kit's DRC rule table {path}")
            sources[name] = "kit DRC rule table"
        return cls(values, c4m_layers(), sources, zero_rules(kit))

    @classmethod
    def load(cls, path, kit_table=None):
        """A written table; the kit's own table says which rules may be 0."""
        path = Path(path)
        try:
            data = json.loads(path.read_text())
            values, layers, sources = data["rules"], data["layers"], data["sources"]
        except OSError as problem:
            raise RuleError(f"cannot read rule table {path}: {problem.strerror}") from problem
        except (ValueError, KeyError, TypeError) as problem:
            raise RuleError(f"rule table {path} is garbled: {problem}") from problem
        for name in (*C4M_RULES, *KIT_ONLY_RULES):
            _number(values, name, f"rule table {path}")
        for name in LAYER_NAMES:
            if name not in layers:
                raise RuleError(f"layer {name} is missing from rule table {path}")
        kit = kit_values(Path(kit_table) if kit_table else kit_table_path())
        try:
            return cls(values, layers, sources, zero_rules(kit))
        except RuleError as problem:
            raise RuleError(f"rule table {path}: {problem}") from None

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        data = {"generator": "obcell.rules (build/venv/bin/python -m obcell rules)",
                "rules": dict(sorted(self.values.items())),
                "sources": dict(sorted(self.sources.items())),
                "layers": dict(sorted((name, list(spec)) for name, spec in self.layers.items()))}
        path.write_text(json.dumps(data, indent=1) + "\n")
