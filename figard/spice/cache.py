import ast
import hashlib
import json
import os
import tempfile
from functools import lru_cache
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent
MEASURE_PACKAGE = "figard.measure"


def file_hash(path):
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def _module_path(module, package=PACKAGE):
    parts = module.split(".")[1:]
    folder = package.joinpath(*parts)
    if (folder / "__init__.py").is_file():
        return folder / "__init__.py"
    path = package.joinpath(*parts[:-1], parts[-1] + ".py")
    if not path.is_file():
        raise ValueError(f"measurement module {module} has no source file under {package}")
    return path


def _measure_imports(path, package):
    """Modules of figard.measure that a source file imports."""
    tree = ast.parse(path.read_text(), filename=str(path))
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
            names = [node.module] + [f"{node.module}.{alias.name}" for alias in node.names]
        else:
            continue
        for name in names:
            if name == MEASURE_PACKAGE or name.startswith(MEASURE_PACKAGE + "."):
                try:
                    _module_path(name, package)
                except ValueError:
                    continue  # a class or function, not a module
                found.add(name)
    return found


def measurement_sources(module, package=PACKAGE):
    """Source files that decide what a measurement module makes of a run: it and what it imports from figard.measure."""
    if module != MEASURE_PACKAGE and not module.startswith(MEASURE_PACKAGE + "."):
        raise ValueError(f"measurement module {module} is not in {MEASURE_PACKAGE}")
    seen, waiting = set(), [module, MEASURE_PACKAGE]
    while waiting:
        name = waiting.pop()
        if name in seen:
            continue
        seen.add(name)
        waiting.extend(_measure_imports(_module_path(name, package), package))
    return sorted(_module_path(name, package) for name in seen)


@lru_cache(maxsize=None)
def source_hash(module=None, package=PACKAGE):
    """Hash of the code that decides what a run measures: figard/spice and the run's measurement module.

    The rendered deck is part of every key, so deck templates and the benches that fill them are not hashed
    here, and a new cell or bench leaves the entries of the others valid.
    """
    files = sorted((package / "spice").rglob("*.py"))
    if module is not None:
        files += measurement_sources(module, package)
    digest = hashlib.sha256()
    for path in files:
        digest.update(str(path.relative_to(package)).encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def run_key(deck, steps, includes, version, options="", module=None):
    """Key of one run: the deck, every parameter and analysis in order, included files and the simulator."""
    record = {
        "deck": deck,
        "steps": [list(step) for step in steps],
        "options": options,
        "includes": {str(path): file_hash(path) for path in includes},
        "ngspice": version,
        "source": source_hash(module),
    }
    text = json.dumps(record, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()


class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.hits = 0
        self.misses = 0

    def _path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key):
        path = self._path(key)
        if not path.exists():
            self.misses += 1
            return None
        try:
            entry = json.loads(path.read_text())
            if not isinstance(entry, dict) or entry.get("key") != key or not isinstance(entry.get("values"), dict):
                raise ValueError("entry does not match its key")
        except (ValueError, OSError):
            # a garbled entry is dropped and the run repeated
            path.unlink(missing_ok=True)
            self.misses += 1
            return None
        self.hits += 1
        return entry["values"]

    def put(self, key, values):
        path = self._path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        text = json.dumps({"key": key, "values": values}, sort_keys=True)
        handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".tmp")
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
