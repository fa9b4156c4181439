import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SpecError(ValueError):
    pass


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from None


def require(table, key, where):
    if key not in table:
        raise SpecError(f"{where}: missing '{key}'")
    return table[key]


def bench(path=None):
    return read_toml(path or ROOT / "spec" / "bench.toml")


def short_name(cell):
    return cell.removeprefix("sky130_fd_sc_hd__")


def cell_description(cell, folder=None):
    path = Path(folder or ROOT / "spec" / "cells") / f"{short_name(cell)}.toml"
    description = read_toml(path)
    for key in ("name", "kind", "clock", "inputs", "outputs", "ports"):
        require(description, key, str(path))
    if description["name"] != cell and short_name(description["name"]) != short_name(cell):
        raise SpecError(f"{path}: describes {description['name']}, not {cell}")
    description["path"] = str(path)
    return description


def configuration(name, folder=None, bench_spec=None):
    path = Path(folder or ROOT / "spec" / "configs") / f"{name}.toml"
    config = read_toml(path)
    for key in ("corner", "flavour", "method", "reltol", "tstep_ns"):
        require(config, key, str(path))
    if config["flavour"] not in ("plain", "extracted_c"):
        raise SpecError(f"{path}: flavour is plain or extracted_c, not {config['flavour']}")
    if config["method"] not in ("trap", "gear"):
        raise SpecError(f"{path}: method is trap or gear, not {config['method']}")
    spec = bench_spec or bench()
    if config["corner"] not in spec["corners"]:
        raise SpecError(f"{path}: corner {config['corner']} is not in the spec")
    config["name"] = name
    config["path"] = str(path)
    return config


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root).is_dir():
        raise SpecError("PDK_ROOT is not set to the folder of the process kits")
    return Path(root)
