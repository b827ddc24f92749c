import hashlib
import json
import os
import tempfile
from functools import lru_cache
from pathlib import Path

SOURCE_FOLDERS = ("spice", "decks", "measure")


def file_hash(path):
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


@lru_cache(maxsize=1)
def source_hash():
    """Hash of the code that decides what a run measures."""
    package = Path(__file__).resolve().parent.parent
    digest = hashlib.sha256()
    for folder in SOURCE_FOLDERS:
        for path in sorted((package / folder).rglob("*")):
            if path.is_file() and path.suffix in (".py", ".sp"):
                digest.update(str(path.relative_to(package)).encode())
                digest.update(path.read_bytes())
    return digest.hexdigest()


def run_key(deck, steps, includes, version, options=""):
    """Key of one run: the deck, every parameter and analysis in order, included files and the simulator."""
    record = {
        "deck": deck,
        "steps": [list(step) for step in steps],
        "options": options,
        "includes": {str(path): file_hash(path) for path in includes},
        "ngspice": version,
        "source": source_hash(),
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
