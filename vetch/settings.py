import math
from pathlib import Path

from . import kit
from .budget import error_bounds, refinement_settings, search_trials
from .convergence import convergence_settings
from .criteria import criterion as make_criterion
from .drift import comparison_grid
from .liberty.reader import KitLiberty, check_corner
from .runner import CharacterisationError
from .spec import ROOT, SpecError, bench, cell_description, configuration, short_name
from .testbench import layout_class


# SPEC SETTINGS, CHECKED BEFORE THE FIRST TRIAL

def check_settings(spec, where):
    """Every setting a run reads from the bench spec, checked before anything is simulated."""
    check_stimulus(spec, where)
    check_search(spec, where)
    refinement_settings(spec, where)
    search_trials(spec, where)
    error_bounds(spec, where)
    check_convergence_search(spec, where)
    comparison_grid(spec, where)


def positive(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def check_stimulus(spec, where):
    """Every [stimulus] setting is a positive number, and a band is a fraction of VDD below one. A corner may
    set its own settle_ns."""
    for name, value in spec["stimulus"].items():
        if not positive(value):
            raise SpecError(f"{where}: [stimulus] {name} = {value!r} is not a positive number")
        if name.endswith("band") and value >= 1:
            raise SpecError(f"{where}: [stimulus] {name} = {value!r} is not a fraction of VDD below one")
    for corner, section in spec.get("corners", {}).items():
        if "settle_ns" in section and not positive(section["settle_ns"]):
            raise SpecError(f"{where}: [corners.{corner}] settle_ns = {section['settle_ns']!r} is not a positive "
                            f"number")


def check_grid(grid, kind, where):
    """Slews of a grid must be positive and loads must not be negative."""
    slew, load = (1e9, "ns", False), (1e12, "pF", True)
    axes = {"delay": (("index_1", "slew", slew), ("index_2", "load", load)),
            "constraint": (("index_1", "clock slew", slew), ("index_2", "data slew", slew))}[kind]
    for axis, what, (scale, unit, zero_allowed) in axes:
        for value in grid[axis]:
            if value < 0 or (value == 0 and not zero_allowed):
                raise CharacterisationError(f"{where}: the kit's {axis} holds a {what} of {value * scale:.6g} {unit}, "
                                            f"which is {'negative' if value < 0 else 'zero'}")


def search_settings(spec):
    search = spec["search"]
    first = search["first_bracket_ns"]
    return {
        "resolution_s": search["resolution_ns"] * 1e-9,
        "max_steps": search["max_steps"], "max_widen": search["max_widen"],
        "first_guess_s": sum(first) / 2 * 1e-9,
        "first_span_s": (first[1] - first[0]) / 2 * 1e-9,
        "seeded_span_s": search["seeded_span_ns"] * 1e-9,
        "window_factor": spec["stimulus"]["window_factor"],
    }


def halvings(width, resolution):
    """Halvings that bring a bracket no wider than the resolution, as bisect stops."""
    steps = 0
    while width > resolution:
        width /= 2
        steps += 1
    return steps


def check_search(spec, where):
    """[search] settings, and enough halvings to bring either starting bracket down to the resolution."""
    search = spec.get("search")
    if not isinstance(search, dict):
        raise SpecError(f"{where}: no [search] section")
    for name in ("resolution_ns", "max_steps", "max_widen", "seeded_span_ns", "first_bracket_ns"):
        if name not in search:
            raise SpecError(f"{where}: [search] {name} is missing")

    def number(value):
        return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)

    for name in ("resolution_ns", "seeded_span_ns"):
        if not number(search[name]) or search[name] <= 0:
            raise SpecError(f"{where}: [search] {name} = {search[name]!r} is not a positive number")
    for name in ("max_steps", "max_widen"):
        if isinstance(search[name], bool) or not isinstance(search[name], int) or search[name] < 0:
            raise SpecError(f"{where}: [search] {name} = {search[name]!r} is not a whole number of zero or more")
    first = search["first_bracket_ns"]
    if not (isinstance(first, list) and len(first) == 2 and all(number(value) for value in first)
            and first[0] < first[1]):
        raise SpecError(f"{where}: [search] first_bracket_ns = {first!r} is not two numbers, the first below the second")

    # Widths as bracket() first sets them and after max_widen widenings, each of which doubles the step
    settings = search_settings(spec)
    widen = search["max_widen"]
    brackets = [("seeded bracket (twice seeded_span_ns)", 2 * settings["seeded_span_s"]),
                ("first bracket (first_bracket_ns)", 2 * settings["first_span_s"])]
    if widen:
        brackets += [(f"seeded bracket widened max_widen = {widen} times", settings["seeded_span_s"] * 2 ** widen),
                     (f"first bracket widened max_widen = {widen} times", settings["first_span_s"] * 2 ** widen)]
    needed, what, width = max((halvings(width, settings["resolution_s"]), what, width) for what, width in brackets)
    if needed > search["max_steps"]:
        raise SpecError(f"{where}: [search] max_steps = {search['max_steps']} cannot halve the {what}, "
                        f"{width * 1e9:g} ns wide, down to resolution_ns = {search['resolution_ns']:g}, "
                        f"which takes {needed} halvings")


def check_convergence_search(spec, where):
    """The convergence sample's searches start from the least refinement bracket and must reach their own
    resolution within [search] max_steps, widened or not."""
    settings = convergence_settings(spec, where)
    least = refinement_settings(spec, where)["least_span_s"]
    widest = least * 2 ** spec["search"]["max_widen"]
    needed = halvings(widest, settings["resolution_s"])
    if needed > spec["search"]["max_steps"]:
        raise SpecError(f"{where}: [search] max_steps = {spec['search']['max_steps']} cannot halve the convergence "
                        f"bracket widened max_widen = {spec['search']['max_widen']} times, {widest * 1e9:g} ns wide, "
                        f"down to [convergence] resolution_ns = {settings['resolution_s'] * 1e9:g}, which takes "
                        f"{needed} halvings")


# THE KIT'S MEASUREMENT THRESHOLDS

def thresholds_of(header):
    """Measurement thresholds of the kit's Liberty, in percent of VDD, checked for range and order."""
    where = header["path"]
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                 "output_threshold_pct_fall"):
        if not 0 < header[name] < 100:
            raise SpecError(f"{where}: {name} {header[name]:g} is not between 0 and 100")
    for edge in ("rise", "fall"):
        lower, upper = header[f"slew_lower_threshold_pct_{edge}"], header[f"slew_upper_threshold_pct_{edge}"]
        if not 0 <= lower < upper <= 100:
            raise SpecError(f"{where}: slew thresholds of the {edge} are in the wrong order or out of range "
                            f"(lower {lower:g}%, upper {upper:g}%)")
    return {
        "input_rise": header["input_threshold_pct_rise"], "input_fall": header["input_threshold_pct_fall"],
        "output_rise": header["output_threshold_pct_rise"], "output_fall": header["output_threshold_pct_fall"],
        "slew_lower_rise": header["slew_lower_threshold_pct_rise"], "slew_lower_fall": header["slew_lower_threshold_pct_fall"],
        "slew_upper_rise": header["slew_upper_threshold_pct_rise"], "slew_upper_fall": header["slew_upper_threshold_pct_fall"],
        "slew_derate": header["slew_derate_from_library"],
    }


# EVERYTHING A RUN READS

def netlist_override(config, cell):
    """The netlist that a configuration gives a cell in place of the kit's: its own entry, else the pattern."""
    pattern = config["netlist_pattern"]
    return config["netlist_cells"].get(cell) or (pattern.format(cell=cell) if pattern else None)


def prepare(cell, config_name, criterion_name, spec_path=None, config_folder=None, cells_folder=None):
    """Everything a run reads before its first simulation, checked, and the job that its workers start from."""
    spec_path = Path(spec_path or ROOT / "spec" / "bench.toml")
    spec = bench(spec_path)
    check_settings(spec, str(spec_path))
    config = configuration(config_name, config_folder, bench_spec=spec, cell=cell)
    corner = dict(spec["corners"][config["corner"]], name=config["corner"])
    criterion = make_criterion(criterion_name, spec, str(spec_path))
    description = cell_description(cell, cells_folder)
    layout = layout_class(description)
    override = netlist_override(config, cell)
    netlist = kit.subckt(cell, netlist=ROOT / override if override else None, spec=spec)
    if kit.subckt_ports(netlist) != description["ports"]:
        raise SpecError(f"{cell}: kit ports {kit.subckt_ports(netlist)} differ from the description's {description['ports']}")
    layout.check_arcs(description)
    where, key = (config["path"], "models") if config["own_models"] else (str(spec_path), "[kit] models")
    models = str(kit.check_models_section(config["corner"], spec, where, config["models"], key))
    width, height = kit.lef_size(cell, spec=spec)
    library = KitLiberty(kit.liberty_path(config["corner"], spec))
    header = library.header()
    check_corner(header, corner)
    thresholds = thresholds_of(header)
    run_folder = ROOT / "build" / "run" / config_name / criterion_name / short_name(cell)
    job = {"run_folder": str(run_folder), "netlist": netlist, "description": description, "corner": corner,
           "config": config, "models": models, "cache_folder": str(ROOT / "build" / "cache"), "spec": spec,
           "thresholds": thresholds}
    return {"spec": spec, "spec_path": spec_path, "config": config, "corner": corner, "criterion": criterion,
            "description": description, "netlist": netlist, "models": models, "job": job,
            "library": library, "area": width * height}


def probe_settings(spec):
    stimulus = spec["stimulus"]
    return {"start_s": stimulus["probe_start_ns"] * 1e-9, "doublings": stimulus["probe_doublings"],
            "band": stimulus["probe_band"]}
