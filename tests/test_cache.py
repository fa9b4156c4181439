import base64
import json

import numpy
import pytest

from vetch.cache import Store, deck_files, files_digest, payload_digest, trial_key
from vetch.ngspice import SimulationError
from vetch.results import TABLES
from vetch.worker import TrialError

DECK = "* trial deck\n.param d_t1=1n\nv_d d 0 pwl(0 0 {d_t1} 1.8)\n.end\n"
PARAMETERS = {"clk_t1": 5e-11, "d_t1": 5.166666666666667e-10, "cload_q": 5.1507e-15}
TRAN = "tran 5.000000e-12 4.956409033333e-09 0 5.000000e-12"
VECTORS = ["time", "v(clk)", "v(d)", "v(q)", "v_clk#branch", "v_d#branch"]
VERSION = "ngspice-45"


def key(deck=DECK, parameters=None, tran=TRAN, vectors=VECTORS, version=VERSION, inputs="0" * 64):
    return trial_key(deck, PARAMETERS if parameters is None else parameters, tran, vectors, version, inputs)


def model_files(folder):
    (folder / "models").mkdir()
    (folder / "top.lib").write_text("* top\n.lib tt\n.include \"models/corner.spice\"\n.endl tt\n")
    (folder / "models" / "corner.spice").write_text(".param toxe_slope=1.0\n")
    (folder / "cell.sp").write_text(".subckt cell a y\n.ends\n")
    return [folder / "cell.sp", folder / "top.lib"]


# INPUT FILES

def test_included_files_are_followed(tmp_path):
    paths = model_files(tmp_path)
    found = deck_files(paths[1])
    assert [path.name for path in found] == ["top.lib", "corner.spice"]


def test_key_changes_with_an_included_file(tmp_path):
    paths = model_files(tmp_path)
    before = files_digest(paths)
    assert files_digest(paths) == before
    (tmp_path / "models" / "corner.spice").write_text(".param toxe_slope=1.001\n")
    after = files_digest(paths)
    assert after != before
    assert key(inputs=after) != key(inputs=before)


def test_missing_included_file_raises(tmp_path):
    paths = model_files(tmp_path)
    (tmp_path / "models" / "corner.spice").unlink()
    with pytest.raises(FileNotFoundError, match="corner.spice: read by a deck but missing"):
        files_digest(paths)


# TRIAL KEYS

def test_key_changes_with_the_vector_list():
    assert key(vectors=VECTORS[:-1]) != key()
    assert key(vectors=VECTORS + ["v(q_n)"]) != key()


def test_key_changes_with_a_parameter_value():
    assert key(parameters=dict(PARAMETERS, d_t1=5.166666666666668e-10)) != key()
    assert key(parameters=dict(PARAMETERS, cload_q=5.1508e-15)) != key()


def test_key_ignores_the_parameter_order():
    reordered = dict(reversed(list(PARAMETERS.items())))
    assert list(reordered) != list(PARAMETERS)
    assert key(parameters=reordered) == key()


def test_key_changes_with_deck_tran_and_version():
    assert key(deck=DECK.replace("1.8", "1.6")) != key()
    assert key(tran=TRAN.replace("5.000000e-12", "1.000000e-12")) != key()
    assert key(version="ngspice-44") != key()


# STORE

def waves():
    generator = numpy.random.default_rng(7)
    return {name: generator.normal(size=257) * 1e-9 for name in VECTORS} | {"time": numpy.linspace(0, 5e-9, 257)}


def test_store_round_trip_is_exact(tmp_path):
    store = Store(tmp_path)
    stored = waves()
    stored["v(q)"][:3] = [1 / 3, 1e-300, -0.0]
    store.put(key(), stored)
    found = store.get(key(), VECTORS)
    assert set(found) == set(VECTORS)
    for name in VECTORS:
        assert found[name].dtype == numpy.float64
        assert found[name].tobytes() == stored[name].tobytes()
    assert store.damaged == []
    assert not list(tmp_path.rglob("*.tmp"))


def test_store_miss(tmp_path):
    store = Store(tmp_path)
    assert store.get(key(), VECTORS) is None
    assert store.damaged == []


def damage_garbage(path, entry):
    path.write_text("garbage \x00 not json")


def damage_truncated(path, entry):
    path.write_text(path.read_text()[:100])


def damage_other_key(path, entry):
    entry["key"] = "0" * 64
    path.write_text(json.dumps(entry))


def resealed(path, entry):
    """Write a damaged entry with a matching sha256, so that the checks behind the digest are reached."""
    entry["sha256"] = payload_digest(entry["vectors"])
    path.write_text(json.dumps(entry))


def damage_lengths(path, entry):
    entry["vectors"]["v(q)"] = base64.b64encode(numpy.zeros(256).tobytes()).decode()
    resealed(path, entry)


def damage_missing_vector(path, entry):
    del entry["vectors"]["v(d)"]
    resealed(path, entry)


def flipped_exponent(entry, name="v(q)", position=3):
    """One bit of a stored value's exponent flipped, the entry otherwise well formed."""
    data = bytearray(base64.b64decode(entry["vectors"][name]))
    data[8 * position + 6] ^= 0x10
    entry["vectors"][name] = base64.b64encode(bytes(data)).decode()


def damage_flipped_bit(path, entry):
    flipped_exponent(entry)
    path.write_text(json.dumps(entry))


def damage_no_digest(path, entry):
    del entry["sha256"]
    path.write_text(json.dumps(entry))


def damage_other_digest(path, entry):
    entry["sha256"] = "0" * 64
    path.write_text(json.dumps(entry))


def damage_base64(path, entry):
    entry["vectors"]["time"] = "!!!"
    path.write_text(json.dumps(entry))


@pytest.mark.parametrize("damage", [damage_garbage, damage_truncated, damage_other_key, damage_lengths,
                                    damage_missing_vector, damage_base64, damage_flipped_bit, damage_no_digest,
                                    damage_other_digest])
def test_damaged_entry_is_removed_and_reported(tmp_path, capsys, damage):
    store = Store(tmp_path)
    store.put(key(), waves())
    path = store.path(key())
    damage(path, json.loads(path.read_text()))
    assert store.get(key(), VECTORS) is None
    assert not path.exists()
    assert store.damaged == [key()]
    assert f"removed damaged entry {key()[:12]}" in capsys.readouterr().err


# WORKER AND STORE

def stored_entries(worker):
    return list(worker.store.folder.rglob("*.json"))


def delay_trial(worker):
    return worker.layout.delay("D", 0.0531329e-9, 0.0051507e-12)


def test_successful_trial_is_stored_and_served(fake_worker):
    trial = delay_trial(fake_worker)
    first = fake_worker.run(trial)
    assert len(stored_entries(fake_worker)) == 1
    assert (fake_worker.simulated, fake_worker.cached) == (1, 0)
    commands = len(fake_worker.session.commands)
    again = fake_worker.run(trial)
    assert (fake_worker.simulated, fake_worker.cached) == (1, 1)
    assert len(fake_worker.session.commands) == commands
    for name in fake_worker.vectors:
        assert again[name].tobytes() == first[name].tobytes()


def test_trial_sets_every_parameter_then_runs(fake_worker):
    trial = delay_trial(fake_worker)
    fake_worker.run(trial)
    commands = fake_worker.session.commands
    altered = [command for command in commands if command.startswith("alterparam ")]
    assert len(altered) == len(trial.parameters)
    assert commands[-3:] == ["reset", fake_worker.tran(trial.stop), "destroy all"]


def test_flipped_bit_in_a_stored_trial_is_recomputed(fake_worker, capsys):
    trial = delay_trial(fake_worker)
    first = fake_worker.run(trial)
    path = stored_entries(fake_worker)[0]
    entry = json.loads(path.read_text())
    flipped_exponent(entry, "v(q)")
    path.write_text(json.dumps(entry))

    again = fake_worker.run(trial)
    assert (fake_worker.simulated, fake_worker.cached) == (2, 0)
    assert again["v(q)"].tobytes() == first["v(q)"].tobytes()
    assert "payload does not match its sha256" in capsys.readouterr().err
    assert json.loads(path.read_text())["vectors"]["v(q)"] != entry["vectors"]["v(q)"]


def test_failed_trial_is_not_stored(fake_worker):
    fake_worker.session.refuse = ("tran", SimulationError("doAnalyses: TRAN:  Timestep too small"))
    trial = delay_trial(fake_worker)
    with pytest.raises(TrialError, match="^delay CLK->Q at slew .*: doAnalyses: TRAN:  Timestep too small"):
        fake_worker.run(trial)
    assert stored_entries(fake_worker) == []
    assert fake_worker.simulated == 0

    fake_worker.session.refuse = None
    fake_worker.run(trial)
    assert len(stored_entries(fake_worker)) == 1


PUSHOUT = {"name": "pushout", "percent": 10.0, "settle_fraction": 0.1, "glitch_fraction": 0.1}


def recorded_text(name, version):
    """A file's text; the bench spec is read as TOML, so its change is a changed value."""
    return f'# {name}\nversion = "{version}"\n' if name.endswith(".toml") else f"* {name} {version}\n"


def _fingerprint_inputs(tmp_path, monkeypatch):
    """A spec, configuration and cell description in tmp_path, with the kit's Liberty and LEF redirected there."""
    from vetch import characterise, kit
    for name in ("bench.toml", "config.toml", "cell.toml", "models.spice", "kit.lib", "kit.lef"):
        (tmp_path / name).write_text(recorded_text(name, "first"))
    monkeypatch.setattr(kit, "liberty_path", lambda corner, spec=None: tmp_path / "kit.lib")
    monkeypatch.setattr(kit, "kit_path", lambda key, spec=None, **fields: tmp_path / f"kit.{key}")
    config = {"path": tmp_path / "config.toml", "corner": "tt"}

    # The description is read when a run starts, and its text is what the fingerprint follows
    def fingerprint(tables=TABLES, only=None, criterion=PUSHOUT):
        description = {"path": tmp_path / "cell.toml", "text": (tmp_path / "cell.toml").read_text()}
        return characterise.inputs_of(tmp_path / "bench.toml", config, description, ".subckt x a\n.ends\n",
                                      str(tmp_path / "models.spice"), "ngspice-45", {}, tables, only, criterion)[1]
    return fingerprint


def test_fingerprint_of_a_partial_run_differs(tmp_path, monkeypatch):
    fingerprint = _fingerprint_inputs(tmp_path, monkeypatch)
    assert fingerprint(["capacitance", "delay"]) != fingerprint()
    assert fingerprint(["capacitance", "delay"]) != fingerprint(["capacitance"])
    assert fingerprint(["constraint"], ["D:setup_rising rise_constraint"]) != fingerprint(["constraint"])


def test_fingerprint_of_each_criterion_differs(tmp_path, monkeypatch):
    fingerprint = _fingerprint_inputs(tmp_path, monkeypatch)
    pass_fail = {"name": "pass_fail", "settle_fraction": 0.1, "glitch_fraction": 0.1, "window_factor": 3.0}
    assert fingerprint(criterion=pass_fail) != fingerprint()
    assert fingerprint(criterion=dict(PUSHOUT, percent=20.0)) != fingerprint()


@pytest.mark.parametrize("name", ["kit.lib", "kit.lef", "models.spice", "bench.toml", "config.toml", "cell.toml"])
def test_fingerprint_changes_with_each_recorded_file(tmp_path, monkeypatch, name):
    fingerprint = _fingerprint_inputs(tmp_path, monkeypatch)
    before = fingerprint()
    assert fingerprint() == before
    (tmp_path / name).write_text(recorded_text(name, "changed under the same path"))
    assert fingerprint() != before


def test_fingerprint_fails_on_a_missing_kit_lef(tmp_path, monkeypatch):
    fingerprint = _fingerprint_inputs(tmp_path, monkeypatch)
    (tmp_path / "kit.lef").unlink()
    with pytest.raises(FileNotFoundError):
        fingerprint()
