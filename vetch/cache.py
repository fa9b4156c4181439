import base64
import hashlib
import json
import os
import re
import socket
import sys
from pathlib import Path

import numpy

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(.*)$", re.I | re.M)
HOST = socket.gethostname()


def file_digest(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def deck_files(path, seen=None):
    """Every file a deck or model file reads, followed recursively, in the order first met."""
    seen = {} if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return seen
    if not path.is_file():
        raise FileNotFoundError(f"{path}: read by a deck but missing")
    seen[path] = file_digest(path)
    for card, rest in INCLUDE.findall(path.read_text(errors="replace")):
        words = [word.strip("\"'") for word in rest.split()]
        if card.lower() == "lib" and len(words) < 2:
            continue  # a section header, not a file
        if words:
            deck_files(path.parent / words[0], seen)
    return seen


def files_digest(paths):
    digest = hashlib.sha256()
    for path in paths:
        for name, value in deck_files(path).items():
            digest.update(f"{name.name}:{value}\n".encode())
    return digest.hexdigest()


def trial_key(deck_text, parameters, tran, vectors, version, inputs_digest):
    record = {
        "deck": deck_text,
        "parameters": sorted((name, repr(float(value))) for name, value in parameters.items()),
        "tran": tran,
        "vectors": list(vectors),
        "ngspice": version,
        "inputs": inputs_digest,
    }
    return hashlib.sha256(json.dumps(record, sort_keys=True).encode()).hexdigest()


def _encode(array):
    return base64.b64encode(numpy.asarray(array, dtype="<f8").tobytes()).decode()


def _decode(text):
    return numpy.frombuffer(base64.b64decode(text), dtype="<f8").copy()


def payload_digest(vectors):
    return hashlib.sha256(json.dumps(vectors, sort_keys=True).encode()).hexdigest()


class Store:
    """One JSON file a trial key; written to a temporary name and renamed."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.damaged = []

    def path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key, vectors):
        path = self.path(key)
        if not path.is_file():
            return None
        try:
            record = json.loads(path.read_text())
            if record["key"] != key:
                raise ValueError("stored under another key")
            if "sha256" not in record:
                raise ValueError("no sha256 of its payload")
            if payload_digest(record["vectors"]) != record["sha256"]:
                raise ValueError("payload does not match its sha256")
            waves = {name: _decode(record["vectors"][name]) for name in vectors}
            if len({len(wave) for wave in waves.values()}) != 1:
                raise ValueError("vectors of different lengths")
            return waves
        except (ValueError, KeyError, TypeError) as error:
            path.unlink(missing_ok=True)
            self.damaged.append(key)
            print(f"cache: removed damaged entry {key[:12]} ({error}); recomputing", file=sys.stderr)
            return None

    def put(self, key, waves):
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        vectors = {name: _encode(wave) for name, wave in waves.items()}
        record = {"key": key, "sha256": payload_digest(vectors), "vectors": vectors}
        temporary = temporary_path(path)
        try:
            temporary.write_text(json.dumps(record))
            os.replace(temporary, path)
        except BaseException:
            temporary.unlink(missing_ok=True)
            raise


def temporary_ending(pid=None):
    """Ending of the name an entry is written under before it is renamed into place. The cache can sit on
    storage shared by several hosts, so it holds the host as well as the process."""
    return f".{HOST}.{pid or os.getpid()}.tmp"


def temporary_path(path):
    return Path(path).with_suffix(temporary_ending())


def _remove_written_by(folder, doomed):
    """Removes the half-written entries of this host whose writer's process id `doomed` picks, and returns
    their paths."""
    pattern = re.compile(rf"\.{re.escape(HOST)}\.(\d+)\.tmp$")
    removed = []
    if not Path(folder).is_dir():
        return removed
    for shard in os.scandir(folder):
        if not shard.is_dir():
            continue
        for entry in os.scandir(shard.path):
            match = pattern.search(entry.name)
            if match and doomed(int(match[1])):
                Path(entry.path).unlink(missing_ok=True)
                removed.append(Path(entry.path))
    return removed


def remove_temporaries(folder, pids):
    """Removes the entries that the given processes of this host left half written."""
    pids = set(pids)
    return _remove_written_by(folder, pids.__contains__) if pids else []


def remove_orphans(folder):
    """Removes the entries that dead processes of this host left half written. A run killed with SIGKILL takes
    its workers with it before they can clean up, so the next run does it."""
    return _remove_written_by(folder, lambda pid: not _alive(pid))


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True
