import hashlib
import math
import re
from dataclasses import dataclass
from pathlib import Path
from string import Template
from typing import NamedTuple

DECKS = Path(__file__).resolve().parent.parent / "decks"
POINTS = 13  # PWL points a source: the start level and six edges


class DeckError(ValueError):
    pass


class Event(NamedTuple):
    """What one output must do in a trial. An edge event swings the output to its new rail (high when `rising`)
    and is timed from the crossing of `pin`. A rest event (`rest`) holds the output at its rail (high when `rising`)
    through the window, within the glitch bound. Either way the output must sit at its old rail at `settled`."""

    output: str
    rising: bool
    reference: float          # centre of the ramp of `pin`
    end: float                # end of the window
    pin: str = None           # the clock when None
    pin_rising: bool = True
    span: float = None        # ramp length of `pin`
    settled: float = None     # start of that ramp when None
    rest: bool = False


@dataclass
class Trial:
    parameters: dict
    stop: float
    events: list  # Event a judged output
    what: str
    setting: str = ""  # how the window was placed, for error messages


def parameter_name(pin, kind, index):
    return f"{pin.lower()}_{kind}{index}"


def load_name(pin):
    return f"cload_{pin.lower()}"


def source_name(pin):
    return f"v_{pin.lower()}"


def vector_list(description):
    names = ["time"]
    names += [f"v({pin.lower()})" for pin in description["inputs"] + description["outputs"]]
    names += [f"{source_name(pin)}#branch" for pin in description["inputs"]]
    return names


def deck_text(description, corner, config, models, cell_file="cell.sp"):
    supplies = []
    for pin, kind in description["supplies"].items():
        level = "$vdd" if kind in ("primary_power", "nwell") else "0"
        supplies.append(f"v_{pin.lower()} {pin.lower()} 0 {level}")
    parameters, sources = [], []
    for pin in description["inputs"]:
        names = [parameter_name(pin, "v", 0)]
        points = [f"0 {{{names[0]}}}"]
        for index in range(1, POINTS):
            time_name, level_name = parameter_name(pin, "t", index), parameter_name(pin, "v", index)
            names += [time_name, level_name]
            points.append(f"{{{time_name}}} {{{level_name}}}")
        defaults = [f"{name}={(index + 1) // 2}n" if name.startswith(f"{pin.lower()}_t") else f"{name}=0"
                    for index, name in enumerate(names)]
        parameters.append(".param " + " ".join(defaults))
        sources.append(f"{source_name(pin)} {pin.lower()} 0 pwl({' '.join(points)})")
    loads = []
    for pin in description["outputs"]:
        parameters.append(f".param {load_name(pin)}=1f")
        loads.append(f"c_{pin.lower()} {pin.lower()} 0 {{{load_name(pin)}}}")
    template = Template((DECKS / "cell.sp").read_text())
    text = template.substitute(
        cell=description["name"], corner=corner["name"], models=models, models_section=corner["models"],
        cell_file=cell_file, temperature=corner["temperature"], method=config["method"], reltol=config["reltol"],
        parameters="\n".join(parameters), supplies="\n".join(supplies).replace("$vdd", str(corner["vdd"])),
        sources="\n".join(sources), ports=" ".join(pin.lower() for pin in description["ports"]), loads="\n".join(loads))
    return text


def declared_parameters(testbench):
    names = []
    for line in testbench.splitlines()[1:]:
        if line.lower().startswith(".param"):
            names += re.findall(r"(\w+)\s*=", line[len(".param"):])
    return names


def finite(value):
    try:
        return math.isfinite(float(value))
    except (TypeError, ValueError):
        return False


def trial_deck(testbench, parameters, tran, vectors, measures=(), name="trial"):
    """A worker's testbench that runs one trial on its own through `ngspice -b` and writes its vectors to
    NAME.raw. Every parameter the testbench declares takes the trial's value, as alterparam gives it."""
    if not parameters:
        raise DeckError("no trial parameters")
    declared = declared_parameters(testbench)
    undeclared = [parameter for parameter in parameters if parameter not in declared]
    if undeclared:
        raise DeckError(f"not declared in the testbench: {', '.join(undeclared)}")
    missing = [parameter for parameter in declared if parameter not in parameters]
    if missing:
        raise DeckError(f"no trial value for {', '.join(missing)}")
    garbled = [parameter for parameter, value in parameters.items() if not finite(value)]
    if garbled:
        raise DeckError(f"value is not a finite number: {', '.join(garbled)}")
    saved = [vector for vector in vectors if vector != "time"]
    if not saved:
        raise DeckError("no vectors to save")
    lines = testbench.rstrip().split("\n")
    if lines[-1].strip().lower() != ".end":
        raise DeckError("testbench does not end in .end")

    # Trial values in place of the defaults
    values = [f".param {parameter}={float(value):.12e}" for parameter, value in parameters.items()]
    deck = lines[:1]
    for line in lines[1:-1]:
        if line.lower().startswith(".param"):
            deck += values
            values = []
        else:
            deck.append(line)

    # Saved vectors and the run
    deck += ["", "* TRIAL RUN", ".save " + " ".join(saved), ".control", tran, *measures,
             f"write {name}.raw " + " ".join(saved), ".endc", ".end"]
    return "\n".join(deck) + "\n"


def template_digest():
    digest = hashlib.sha256()
    for path in sorted(DECKS.glob("*.sp")):
        digest.update(path.read_bytes())
    return digest.hexdigest()
