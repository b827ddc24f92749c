import functools
import gzip
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import WithUnit

NETLIST = "asap7/netlist/asap7sc7p5t_28_R.sp"
MODEL_CARD = "asap7/models/ngspice/7nm_TT.pm"
OSDI_MODEL = "asap7/models/osdi/bsimcmg.osdi"
LIB_DIR = "platforms/asap7/lib/NLDM"
SHIPPED_LIBS = {
    "SEQ": "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib",
    "INVBUF": "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz",
    "SIMPLE": "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz",
}
LEF = "platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef"

UNIT_ATTRIBUTES = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
                   "leakage_power_unit")
THRESHOLD_ATTRIBUTES = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
NUMBER_ATTRIBUTES = ("nom_voltage", "nom_temperature", "nom_process", *THRESHOLD_ATTRIBUTES,
                     "slew_derate_from_library", "default_max_transition")
TEMPLATE_GROUPS = ("lu_table_template", "power_lut_template")

_PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
_UNIT_TEXT = re.compile(r"^\s*(\d+(?:\.\d*)?)\s*([fpnumk]?)([A-Za-z]+)\s*$")
_BASE_UNITS = {"time_unit": "s", "voltage_unit": "V", "current_unit": "A",
               "pulling_resistance_unit": "ohm", "leakage_power_unit": "W"}


def _kit_root(variable, inside):
    value = os.environ.get(variable)
    if value is None:
        raise ValueError(f"{variable} is not set; it must name the folder that holds {inside}/ of the ASAP7 kit")
    if not value.strip():
        raise ValueError(f"{variable} is empty; it must name the folder that holds {inside}/ of the ASAP7 kit")
    root = Path(value)
    if not (root / inside).is_dir():
        raise FileNotFoundError(f"{variable}={value} holds no {inside}/ folder, so it is not the ASAP7 kit")
    return root


def pdk_root():
    return _kit_root("PDK_ROOT", "asap7")


def flow_home():
    return _kit_root("FLOW_HOME", "platforms/asap7")


def _existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"ASAP7 {what} not found: {path}")
    return path


def netlist_file():
    """The kit's cell netlist (.sp) with one .subckt per cell."""
    return _existing(pdk_root() / NETLIST, "cell netlist")


def model_card():
    return _existing(pdk_root() / MODEL_CARD, "ngspice model card")


def osdi_model():
    return _existing(pdk_root() / OSDI_MODEL, "BSIM-CMG OSDI model")


def shipped_lib(family):
    """Path of the shipped TT Liberty file of a family: SEQ, INVBUF or SIMPLE."""
    if family not in SHIPPED_LIBS:
        raise KeyError(f"no shipped Liberty family {family!r}; expected one of {', '.join(SHIPPED_LIBS)}")
    return _existing(flow_home() / LIB_DIR / SHIPPED_LIBS[family], f"{family} Liberty file")


def lef_file():
    return _existing(flow_home() / LEF, "cell LEF")


def _read_text(path):
    path = Path(path)
    if path.suffix == ".gz":
        with gzip.open(path, "rt") as f:
            return f.read()
    return path.read_text()


@functools.lru_cache(maxsize=None)
def _cached_text(path):
    return _read_text(path)


# LIBERTY HEADER

@dataclass(frozen=True)
class Template:
    kind: str  # lu_table_template or power_lut_template
    name: str
    variables: tuple  # (variable_1, variable_2, ...)
    indices: tuple  # (index_1, index_2, ...), each a tuple of floats


@dataclass(frozen=True)
class Header:
    path: str
    time_unit: str  # as written, e.g. "1ps"
    voltage_unit: str
    current_unit: str
    pulling_resistance_unit: str
    leakage_power_unit: str
    capacitive_load_unit: tuple  # (1.0, "ff") as in capacitive_load_unit (1,ff)
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    default_max_transition: float
    templates: tuple  # Template

    def template(self, name):
        for template in self.templates:
            if template.name == name:
                return template
        raise KeyError(f"{self.path} has no template {name!r}")

    def seconds(self):
        """Length of one time unit in seconds."""
        return unit_scale("time_unit", self.time_unit)

    def volts(self):
        return unit_scale("voltage_unit", self.voltage_unit)

    def watts(self):
        """Size of one leakage power unit in watts."""
        return unit_scale("leakage_power_unit", self.leakage_power_unit)

    def farads(self):
        """Size of one capacitive load unit in farads."""
        number, unit = self.capacitive_load_unit
        return number * _PREFIXES[unit[0].lower()]


def unit_scale(attribute, text):
    """Size in SI base units of a Liberty unit string such as "1ps" or "1kohm"."""
    match = _UNIT_TEXT.match(text)
    if not match or match.group(3).lower() != _BASE_UNITS[attribute].lower():
        raise ValueError(f"{attribute} {text!r} is not a number with a {_BASE_UNITS[attribute]} unit")
    number, prefix, _ = match.groups()
    return float(number) * _PREFIXES[prefix]


def header_text(text):
    """The library text up to its first cell group, with the library brace closed."""
    match = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    if match is None:
        return text
    return text[:match.start()] + "\n}\n"


def read_header(path=None):
    """Units, nominal conditions, thresholds and templates of a shipped Liberty file (SEQ by default)."""
    path = Path(path) if path is not None else shipped_lib("SEQ")
    return _read_header(str(path.resolve()))


@functools.lru_cache(maxsize=None)
def _read_header(path):
    text = header_text(_read_text(_existing(path, "Liberty file")))
    try:
        library = parse_liberty(text)
    except Exception as e:
        raise ValueError(f"{path}: the library header does not parse: {e}") from None
    if library.group_name != "library":
        raise ValueError(f"{path}: the top group is {library.group_name!r}, not library")

    def single(name):
        values = library.get_attributes(name)
        if len(values) != 1:
            raise ValueError(f"{path}: the header has {len(values)} {name} attributes, expected one")
        return values[0]

    fields = {"path": path}
    for name in UNIT_ATTRIBUTES:
        value = single(name)
        if isinstance(value, WithUnit):
            text_value = f"{value.value:g}{value.unit}"
        else:
            text_value = getattr(value, "value", value)
        if not isinstance(text_value, str):
            raise ValueError(f"{path}: {name} is garbled: {value!r}")
        try:
            unit_scale(name, text_value)
        except ValueError as e:
            raise ValueError(f"{path}: {name} is garbled: {e}") from None
        fields[name] = text_value
    fields["capacitive_load_unit"] = _capacitive_load_unit(path, single("capacitive_load_unit"))
    for name in NUMBER_ATTRIBUTES:
        fields[name] = _number(path, name, single(name))
    fields["templates"] = tuple(_template(path, group)
                                for group in library.groups if group.group_name in TEMPLATE_GROUPS)
    return Header(**fields)


def _number(path, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{path}: {name} is garbled: {value!r} is not a number")
    return float(value)


def _capacitive_load_unit(path, value):
    if not isinstance(value, list) or len(value) != 2:
        raise ValueError(f"{path}: capacitive_load_unit is garbled: {value!r}")
    number, unit = value
    number = _number(path, "capacitive_load_unit", number)
    unit = str(getattr(unit, "value", unit))
    if unit.lower() not in ("ff", "pf"):
        raise ValueError(f"{path}: capacitive_load_unit is garbled: unit {unit!r} is not ff or pf")
    return (number, unit)


def _template(path, group):
    where = f"{group.group_name} ({', '.join(str(a) for a in group.args)})"
    if len(group.args) != 1 or not isinstance(group.args[0], str):
        raise ValueError(f"{path}: {where} has no single name")
    variables, indices = [], []
    for position in (1, 2, 3):
        variable = group.get_attributes(f"variable_{position}")
        index = group.get_attributes(f"index_{position}")
        if not variable and not index:
            break
        if len(variable) != 1 or len(index) != 1:
            raise ValueError(f"{path}: {where} needs one variable_{position} and one index_{position}")
        variables.append(str(variable[0]))
        indices.append(index_list(f"{path}: {where} index_{position}", index[0]))
    if not variables:
        raise ValueError(f"{path}: {where} has no variable_1")
    return Template(group.group_name, group.args[0], tuple(variables), tuple(indices))


def index_list(where, value):
    """A Liberty index attribute as a strictly increasing tuple of floats; where names it in errors."""
    if not isinstance(value, list) or len(value) != 1:
        raise ValueError(f"{where} is garbled: {value!r}")
    text = str(getattr(value[0], "value", value[0]))
    try:
        numbers = tuple(float(item) for item in text.split(","))
    except ValueError:
        raise ValueError(f"{where} is garbled: {text!r}") from None
    if not all(math.isfinite(x) for x in numbers) or any(b <= a for a, b in zip(numbers, numbers[1:])):
        raise ValueError(f"{where} is garbled: {text!r} is not strictly increasing")
    return numbers


# LEF AND NETLIST

def cell_area(cell, lef=None):
    """Area in um^2 (width times height of the LEF SIZE), rounded to 5 decimals."""
    path = Path(lef) if lef is not None else lef_file()
    sizes = _lef_sizes(str(_existing(path, "LEF").resolve()))
    if cell not in sizes:
        raise KeyError(f"cell {cell} has no MACRO with a SIZE in {path}")
    width, height = sizes[cell]
    return round(width * height, 5)


@functools.lru_cache(maxsize=None)
def _lef_sizes(path):
    sizes = {}
    macro = None
    for number, line in enumerate(_read_text(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "MACRO" and len(words) >= 2:
            macro = words[1]
        elif words[0] == "END" and macro is not None and words[1:2] == [macro]:
            macro = None
        elif words[0] == "SIZE" and macro is not None:
            if len(words) < 4 or words[2] != "BY":
                raise ValueError(f"{path}:{number}: MACRO {macro} has a garbled SIZE line: {line.strip()}")
            try:
                sizes[macro] = (float(words[1]), float(words[3]))
            except ValueError:
                raise ValueError(f"{path}:{number}: MACRO {macro} has a garbled SIZE line: {line.strip()}") from None
    return sizes


def subckt_ports(cell, netlist=None):
    """Port order of the cell's .subckt line in the kit netlist."""
    path = Path(netlist) if netlist is not None else netlist_file()
    ports = _subckt_ports(str(_existing(path, "netlist").resolve()))
    if cell not in ports:
        raise KeyError(f"cell {cell} has no .subckt in {path}")
    return ports[cell]


@functools.lru_cache(maxsize=None)
def _subckt_ports(path):
    ports = {}
    current = None
    for line in _read_text(path).splitlines():
        if current is not None and line.startswith("+"):
            ports[current] += tuple(line[1:].split())
            continue
        current = None
        if line[:7].lower() == ".subckt":
            words = line.split()
            if len(words) >= 2:
                current = words[1]
                ports[current] = tuple(w for w in words[2:] if "=" not in w)
    return ports


# SHIPPED CELLS

def shipped_cell(cell):
    """The parsed cell group of a cell in the shipped TT Liberty (reference only, never table data)."""
    paths = tuple(str(shipped_lib(family)) for family in SHIPPED_LIBS)
    return _shipped_cell(cell, paths)


@functools.lru_cache(maxsize=None)
def _shipped_cell(cell, paths):
    pattern = re.compile(r"^\s*cell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)\s*\{", re.MULTILINE)
    for path in paths:
        text = _cached_text(path)
        match = pattern.search(text)
        if match is None:
            continue
        end = _group_end(text, match.end() - 1, path, cell)
        try:
            library = parse_liberty("library (shipped) {\n" + text[match.start():end] + "\n}\n")
        except Exception as e:
            raise ValueError(f"{path}: cell {cell} does not parse: {e}") from None
        return library.get_group("cell", cell)
    raise KeyError(f"cell {cell} is in none of {', '.join(paths)}")


def _group_end(text, start, path, cell):
    """Index just past the brace that closes the group whose '{' is at start."""
    depth = 0
    i = start
    while i < len(text):
        c = text[i]
        if c == '"':
            i = text.find('"', i + 1)
            if i < 0:
                break
        elif text.startswith("/*", i):
            i = text.find("*/", i + 2)
            if i < 0:
                break
            i += 1
        elif c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return i + 1
        i += 1
    raise ValueError(f"{path}: cell {cell} has no closing brace")
