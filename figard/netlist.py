import re
from functools import lru_cache
from pathlib import Path

from figard import kit

SHIFT_PARAMETER = "delvtrand"
DEVICE_MODELS = {"nmos_rvt": "dvthn", "pmos_rvt": "dvthp"}


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


@lru_cache(maxsize=4)
def _subcircuits(path):
    """Every subcircuit of a kit netlist, by name, as its logical lines."""
    blocks = {}
    current = None
    for line in _logical_lines(Path(path).read_text()):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"{path}: subcircuit {current[0]} is not closed before {words[1]}")
            current = (words[1], [line])
        elif current is not None:
            current[1].append(line)
            if keyword == ".ends":
                blocks[current[0]] = current[1]
                current = None
    if current is not None:
        raise ValueError(f"{path}: subcircuit {current[0]} has no .ends")
    return blocks


def _strip_comment(line):
    return re.sub(r"\s\$.*$", "", line).rstrip()


def _device(line, cell):
    words = _strip_comment(line).split()
    model = words[5] if len(words) > 5 else None
    if model not in DEVICE_MODELS:
        raise ValueError(f"{cell}: device {words[0]} uses model {model!r}, expected one of {sorted(DEVICE_MODELS)}")
    if any(word.lower().startswith(SHIFT_PARAMETER + "=") for word in words):
        raise ValueError(f"{cell}: device {words[0]} already sets {SHIFT_PARAMETER}")

    # OSDI BSIM-CMG sizes by nfin and rejects w, and ngspice wants N for OSDI devices
    kept = [word for word in words[1:] if not word.lower().startswith("w=")]
    shift = DEVICE_MODELS[model]
    return " ".join(["N" + words[0][1:], *kept, f"{SHIFT_PARAMETER}={{-{shift}}}"])


def cell_netlist(cell, source=None):
    """The cell's subcircuit and its parasitic subcircuits, ready for ngspice with the shift parameters."""
    source = Path(source or kit.netlist_file())
    blocks = _subcircuits(str(source))
    if cell not in blocks:
        raise KeyError(f"{cell} is not a subcircuit of {source}")

    needed = []
    for line in blocks[cell]:
        words = _strip_comment(line).split()
        if words and words[0][0] in "xX":
            name = words[-1]
            if name not in blocks:
                raise KeyError(f"{cell}: instance {words[0]} names unknown subcircuit {name}")
            if name not in needed:
                needed.append(name)

    out = [f"* {cell} from {source.name}, devices renamed for OSDI and given the BTI shift"]
    for name in needed:
        out += [_strip_comment(line) for line in blocks[name]]
    devices = 0
    for line in blocks[cell]:
        words = line.split()
        if words and words[0][0] in "mM":
            out.append(_device(line, cell))
            devices += 1
        elif words and not words[0].startswith("*"):
            out.append(_strip_comment(line))
    if devices == 0:
        raise ValueError(f"{cell}: no transistors found in {source}")
    return "\n".join(out) + "\n"


def ports(cell, source=None):
    blocks = _subcircuits(str(Path(source or kit.netlist_file())))
    if cell not in blocks:
        raise KeyError(f"{cell} is not a subcircuit of the kit netlist")
    return blocks[cell][0].split()[2:]


def write(cell, directory, source=None):
    text = cell_netlist(cell, source)
    path = Path(directory) / f"{cell}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path
