import re
from pathlib import Path

from .spec import SpecError, bench, pdk_root

# Cards a cell's .subckt may hold; any other dot card sets an analysis, option, temperature, initial
# condition or output, or reads a file, and would change every trial of the run
CELL_CARDS = {".param", ".model"}
CARD = re.compile(r"^\s*(\.[a-z_]+|shell\b)", re.I)


class KitError(SpecError):
    pass


def kit_path(key, spec=None, **fields):
    spec = spec or bench()
    return pdk_root() / spec["kit"][key].format(library=spec["kit"]["library"], **fields)


def liberty_path(corner, spec=None):
    spec = spec or bench()
    return kit_path("liberty", spec, corner=spec["corners"][corner]["liberty"])


def models_path(spec=None):
    return kit_path("models", spec)


def model_sections(path):
    """Sections that a model library defines with `.lib NAME` ... `.endl`, in lower case as ngspice reads them."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such model library")
    sections, open_section = set(), None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.lower().split()
        if not words or words[0] not in (".lib", ".endl"):
            continue

        # A .lib card with a file and a section reads another library and opens nothing
        if words[0] == ".lib" and len(words) == 2:
            if open_section:
                raise KitError(f"{path}:{number}: .lib {words[1]} opens inside section {open_section}")
            open_section = words[1]
        elif words[0] == ".endl":
            if not open_section or words[1:2] not in ([], [open_section]):
                raise KitError(f"{path}:{number}: {line.strip()} closes no open section")
            sections.add(open_section)
            open_section = None
    if open_section:
        raise KitError(f"{path}: section {open_section} has no .endl")
    return sections


def check_models_section(corner, spec, where, library=None, key="[kit] models"):
    """The corner's models section must be defined by the model library: the kit's, or `library` relative to the
    PDK root, which the setting `key` names."""
    section = spec["corners"][corner].get("models")
    if not isinstance(section, str) or not section.strip():
        raise KitError(f"{where}: [corners.{corner}] models = {section!r} is not the name of a model library section")
    path = pdk_root() / library if library else models_path(spec)
    if not path.is_file():
        raise KitError(f"{where}: {key} names {path}, and there is no such model library")
    sections = model_sections(path)
    if section.strip().lower() not in sections:
        raise KitError(f"{where}: [corners.{corner}] models = {section!r} is not a section of the model library "
                       f"{path}, which defines {', '.join(sorted(sections)) or 'none'}")
    return path


def subckt(cell, netlist=None, spec=None):
    """The cell's .subckt block, with continuation lines joined."""
    path = Path(netlist) if netlist else kit_path("netlist", spec)
    if not path.is_file():
        raise KitError(f"{path}: no such netlist")
    text = path.read_text(errors="replace")
    opening = re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.M | re.I)
    if not opening:
        raise KitError(f"{path}: no .subckt {cell}")
    match = re.compile(r".*?^\.ends\b[^\n]*", re.M | re.S | re.I).match(text, opening.start())
    if not match:
        raise KitError(f"{path}: the file ends inside .subckt {cell}, which has no .ends")
    block = re.sub(r"\n\+", " ", match[0])
    for line in block.split("\n")[1:-1]:
        card = CARD.match(line)
        if card and card[1].lower() not in CELL_CARDS:
            raise KitError(f"{path}: control card {card[1]} inside .subckt {cell}: {line.strip()}")
    return block + "\n"


def subckt_ports(block):
    words = block.split("\n", 1)[0].split()
    return [word for word in words[2:] if "=" not in word]


def lef_size(cell, lef=None, spec=None):
    path = Path(lef) if lef else kit_path("lef", spec)
    if not path.is_file():
        raise KitError(f"{path}: no such LEF file")
    text = path.read_text(errors="replace")
    match = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}", text, re.M | re.S)
    if not match:
        raise KitError(f"{path}: no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match[1], re.M)
    if not size:
        raise KitError(f"{path}: MACRO {cell} has no SIZE")
    return float(size[1]), float(size[2])
