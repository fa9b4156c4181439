import hashlib
import json

import pytest

from liberty_cases import case, command, gate_options, stamped
from vetch.results import AlteredResults, IncompleteResults, recorded_description
from vetch.spec import ROOT, SpecError

CLOCK_GATE = "dlclkp_2"


def recorded(results, text):
    """The results with `text` recorded as the description the run read, and its hash in the inputs."""
    results = dict(results, description=dict(results["description"], text=text))
    results["inputs"] = dict(results["inputs"], cell=hashlib.sha256(text.encode()).hexdigest())
    return results


def write(results, folder):
    path = folder / "results.json"
    path.write_text(json.dumps(stamped(results)))
    out = folder / "out.lib"
    return command("write", "--results", path, "--corner", "tt", "--out", out, *gate_options(results, folder)), out


# THE DESCRIPTION RECORDED WITH THE RUN

def test_writer_writes_the_recorded_description_and_not_the_one_in_spec(tmp_path):
    present = (ROOT / "spec" / "cells" / f"{CLOCK_GATE}.toml").read_text()
    assert 'GCLK = "(CLK*M0)"' in present
    results = recorded(case(CLOCK_GATE), present.replace('GCLK = "(CLK*M0)"', 'GCLK = "(M0&CLK)"'))
    run, out = write(results, tmp_path)
    assert run.returncode == 0, run.stderr
    text = out.read_text()
    assert 'state_function : "(M0&CLK)";' in text
    assert "(CLK*M0)" not in text


def test_writer_writes_the_recorded_statetable(tmp_path):
    present = (ROOT / "spec" / "cells" / f"{CLOCK_GATE}.toml").read_text()
    rows = '["L L : - : L", "L H : - : H", "H - : - : N"]'
    assert rows in present
    results = recorded(case(CLOCK_GATE), present.replace(rows, '["H - : - : N", "L L : - : L", "L H : - : H"]'))
    run, out = write(results, tmp_path)
    assert run.returncode == 0, run.stderr
    assert 'table : "H - : - : N, L L : - : L, L H : - : H";' in out.read_text()


def test_recorded_description_edited_after_the_run_is_refused(tmp_path):
    results = case(CLOCK_GATE)
    results["description"]["text"] = results["description"]["text"].replace("(CLK*M0)", "(M0*CLK)")
    run, out = write(results, tmp_path)
    assert run.returncode == 1
    assert "the recorded description of spec/cells/dlclkp_2.toml has sha256 " in run.stderr
    assert f"not the run's {results['inputs']['cell']}" in run.stderr
    assert not out.exists()


def test_recorded_description_is_checked_like_the_file():
    results = case(CLOCK_GATE)
    assert recorded_description(results, "run")["clock_gate"]["state"] == "M0"

    garbled = recorded(results, results["description"]["text"].replace('kind = "clock_gate"', 'kind = clock_gate'))
    with pytest.raises(SpecError, match=r"spec/cells/dlclkp_2.toml as the run read it: "):
        recorded_description(garbled, "run")
    other = recorded(results, results["description"]["text"].replace('name = "sky130_fd_sc_hd__dlclkp_2"',
                                                                      'name = "sky130_fd_sc_hd__dlclkp_4"'))
    with pytest.raises(SpecError, match="describes sky130_fd_sc_hd__dlclkp_4, not sky130_fd_sc_hd__dlclkp_2"):
        recorded_description(other, "run")


@pytest.mark.parametrize("change", [
    lambda results: results.pop("description"),
    lambda results: results["description"].pop("text"),
    lambda results: results["description"].update(text=None),
    lambda results: results.update(description="spec/cells/dlclkp_2.toml"),
])
def test_result_without_a_recorded_description_is_refused(change):
    results = case(CLOCK_GATE)
    change(results)
    with pytest.raises(IncompleteResults, match="run: records no cell description"):
        recorded_description(results, "run")


def test_recorded_description_without_its_hash_is_refused():
    results = case(CLOCK_GATE)
    del results["inputs"]["cell"]
    with pytest.raises(AlteredResults, match="not the run's None"):
        recorded_description(results, "run")


# BOTH GATE REPORTS

@pytest.mark.parametrize("kept, missing", [
    ((), "no --leave-out-report and no --points-report"),
    (("--leave-out-report",), "no --points-report"),
    (("--points-report",), "no --leave-out-report"),
])
def test_writer_without_a_gate_report_writes_nothing(tmp_path, kept, missing):
    results = case("dfxtp_4")
    path = tmp_path / "results.json"
    path.write_text(json.dumps(stamped(results)))
    options = gate_options(results, tmp_path)
    chosen = [item for option, report in zip(options[::2], options[1::2]) if option in kept
              for item in (option, report)]
    out = tmp_path / "out.lib"
    run = command("write", "--results", path, "--corner", "tt", "--out", out, *chosen)
    assert run.returncode == 1
    assert (f"{missing}; a library is written only from the kit gate and unseen-point gate reports of its own "
            f"run") in run.stderr
    assert not out.exists()
