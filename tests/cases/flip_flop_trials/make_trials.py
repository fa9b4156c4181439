"""Writes the delay, constraint, clear and capacitance trials that the flip-flop layout places for the rising
flip-flops, as JSON on stdout. Run from the root of the tree whose layout is recorded:

    python3 tests/cases/flip_flop_trials/make_trials.py 0e3f4a4 > tests/cases/flip_flop_trials/rising.json
"""
import hashlib
import json
import sys
from itertools import product
from pathlib import Path

sys.path.insert(0, str(Path.cwd()))

from vetch.spec import bench, cell_description  # noqa: E402
from vetch.testbench import Drive  # noqa: E402
from vetch.testbench.flip_flop import FlipFlopLayout  # noqa: E402

CELLS = ["dfxtp_4", "sdfxbp_1", "edfxtp_1", "dfrtp_1"]
NS, PF = 1e-9, 1e-12
THRESHOLDS = {
    "input_rise": 50.0, "input_fall": 50.0, "output_rise": 50.0, "output_fall": 50.0,
    "slew_lower_rise": 20.0, "slew_lower_fall": 20.0, "slew_upper_rise": 80.0, "slew_upper_fall": 80.0,
    "slew_derate": 1.0,
}

# Settling of 0.4 ns at no load, rising 1 ns a pF
DRIVE = {"Q": [[0.0, 0.4 * NS], [1 * PF, 1.4 * NS]], "Q_N": [[0.0, 0.4 * NS], [1 * PF, 1.4 * NS]]}
DELAY_POINTS = [(0.01 * NS, 0.0005 * PF), (1.5 * NS, 0.2 * PF)]
CONSTRAINT_POINTS = [(0.06 * NS, 0.12 * NS, 0.3 * NS), (1.5 * NS, 0.01 * NS, -0.2 * NS)]
WINDOW = 1.0 * NS


def label(state):
    return "&".join(f"{'' if level else '!'}{pin}" for pin, level in state.items()) or "1"


def record(name, trial):
    """The digest of a trial's parameters (canonical JSON, floats as repr writes them), its stop time and its
    events, as JSON reads them back."""
    events = trial.events if isinstance(trial.events, dict) else [list(event) for event in trial.events]
    parameters = json.dumps(trial.parameters, sort_keys=True)
    return {"name": name, "parameters_sha256": hashlib.sha256(parameters.encode()).hexdigest(),
            "stop": trial.stop, "events": events}


def trials_of(cell):
    description = cell_description(f"sky130_fd_sc_hd__{cell}")
    spec = bench()
    layout = FlipFlopLayout(description, dict(spec["corners"]["tt"], name="tt"), spec, THRESHOLDS,
                            Drive({output: DRIVE[output] for output in description["outputs"]}))
    found = []

    # DELAY, CLEAR AND PROBE TRIALS
    for number, arc in enumerate(description.get("delay", []), start=1):
        for state in FlipFlopLayout.arc_states(description, "delay", arc):
            where = f"{cell} delay {number} {arc['related_pin']}->{arc['pin']} {label(state)}"
            for slew, load in DELAY_POINTS:
                trial = layout.delay(arc["data"], slew, load, arc["pin"], side=state, related=arc["related_pin"])
                found.append(record(f"{where} slew {slew / NS:g} load {load / PF:g}", trial))
            span = layout.length(DELAY_POINTS[0][0])
            trial = layout.delay(arc["data"], DELAY_POINTS[0][0], DELAY_POINTS[-1][1], arc["pin"], side=state,
                                 lead=1 * NS, window=1 * NS + span, related=arc["related_pin"])
            found.append(record(f"{where} probe", trial))

    # CONSTRAINT AND REFERENCE TRIALS
    for number, arc in enumerate(description.get("constraint", []), start=1):
        for state in FlipFlopLayout.arc_states(description, "constraint", arc):
            for kind, rising in product(("setup", "hold"), (True, False)):
                where = f"{cell} constraint {number} {arc['pin']} {label(state)} {kind} {'rise' if rising else 'fall'}"
                for clock_slew, data_slew, offset in CONSTRAINT_POINTS:
                    trial = layout.constraint(arc["pin"], kind, rising, clock_slew, data_slew, offset, WINDOW, state)
                    found.append(record(f"{where} clock {clock_slew / NS:g} data {data_slew / NS:g} "
                                        f"offset {offset / NS:g}", trial))
                trial = layout.reference(arc["pin"], kind, rising, *CONSTRAINT_POINTS[0][:2], state)
                found.append(record(f"{where} reference", trial))

    # CAPACITANCE TRIALS
    for pin in description["inputs"]:
        others = [other for other in description["inputs"] if other != pin]
        for levels in product((False, True), repeat=len(others)):
            side = dict(zip(others, levels))
            found.append(record(f"{cell} capacitance {pin} {label(side)}", layout.capacitance(pin, side)))
    return found


def main():
    commit = sys.argv[1] if len(sys.argv) > 1 else "the working tree"
    trials = [trial for cell in CELLS for trial in trials_of(cell)]
    lines = [json.dumps(trial, sort_keys=True) for trial in trials]
    head = json.dumps({"generator": "tests/cases/flip_flop_trials/make_trials.py", "layout": commit})
    sys.stdout.write(head[:-1] + ', "trials": [\n' + ",\n".join(lines) + "\n]}\n")


if __name__ == "__main__":
    main()
