import pytest

from vetch import kit, settings
from vetch.characterise import characterise
from vetch.kit import KitError
from vetch.liberty.reader import KitLiberty
from vetch.spec import ROOT, SpecError

CELL = "sky130_fd_sc_hd__dfxtp_4"


def run(folders, config="baseline"):
    out = folders / "out.json"
    arguments = dict(spec_path=folders / "bench.toml", out=out, config_folder=folders / "configs",
                     cells_folder=folders / "cells")
    return out, lambda: characterise(CELL, config, "pushout", workers=1, **arguments)


def test_missing_netlist_fails_and_writes_nothing(folders):
    (folders / "configs" / "baseline.toml").write_text(
        (ROOT / "spec" / "configs" / "baseline.toml").read_text()
        + f'netlists = {{ "{CELL}" = "tests/cases/no_such_netlist.spice" }}\n')
    out, call = run(folders)
    with pytest.raises(KitError, match="no such netlist"):
        call()
    assert not out.exists()


def test_garbled_netlist_fails(folders, tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(f".subckt {CELL} CLK D VGND VNB VPB VPWR Q\n.include evil.sp\n.ends\n")
    (folders / "configs" / "baseline.toml").write_text(
        (ROOT / "spec" / "configs" / "baseline.toml").read_text() + f'netlists = {{ "{CELL}" = "{netlist}" }}\n')
    out, call = run(folders)
    with pytest.raises(KitError, match="control card .include inside"):
        call()
    assert not out.exists()


def test_garbled_spec_entry_fails(folders):
    (folders / "configs" / "baseline.toml").write_text('corner = "tt"\nflavour = "plain"\nmethod = "euler"\nreltol = 1e-3\ntstep_ns = 0.005\n')
    out, call = run(folders)
    with pytest.raises(SpecError, match="trap or gear"):
        call()
    assert not out.exists()


def test_unknown_corner_fails(folders):
    (folders / "configs" / "baseline.toml").write_text('corner = "nokit"\nflavour = "plain"\nmethod = "gear"\nreltol = 1e-3\ntstep_ns = 0.005\n')
    out, call = run(folders)
    with pytest.raises(SpecError, match="corner nokit"):
        call()
    assert not out.exists()


def test_missing_liberty_header_fails(folders):
    spec = (folders / "bench.toml").read_text().replace('liberty = "tt_025C_1v80"', 'liberty = "nokit_025C_1v80"')
    (folders / "bench.toml").write_text(spec)
    out, call = run(folders)
    with pytest.raises(KitError, match="no such Liberty file"):
        call()
    assert not out.exists()


def test_description_ports_must_match_the_netlist(folders):
    path = folders / "cells" / "dfxtp_4.toml"
    path.write_text(path.read_text().replace('ports = ["CLK", "D", "VGND"', 'ports = ["D", "CLK", "VGND"'))
    out, call = run(folders)
    with pytest.raises(SpecError, match="kit ports"):
        call()
    assert not out.exists()


def test_missing_kit_lef_fails_before_simulating(folders):
    spec = (folders / "bench.toml").read_text()
    lines = [line for line in spec.splitlines() if line.startswith("lef =")]
    assert len(lines) == 1
    (folders / "bench.toml").write_text(spec.replace(lines[0], 'lef = "nokit/lef/nokit.lef"'))
    out, call = run(folders)
    with pytest.raises(KitError, match="no such LEF file"):
        call()
    assert not out.exists()


# CONTROL CARDS INSIDE THE CELL

def netlist_with(folders, tmp_path, *lines, ends=True):
    block = kit.subckt(CELL).rstrip("\n").split("\n")
    body = block[:1] + list(lines) + block[1:-1] + (block[-1:] if ends else [])
    netlist = tmp_path / "doctored.spice"
    netlist.write_text("\n".join(body) + "\n")
    (folders / "configs" / "baseline.toml").write_text(
        (ROOT / "spec" / "configs" / "baseline.toml").read_text() + f'netlists = {{ "{CELL}" = "{netlist}" }}\n')


@pytest.mark.parametrize("card", [".temp 150", ".TEMP 150", ".tran 1p 1n", ".op", ".dc v1 0 1 0.1", ".ac dec 10 1 1g",
                                  ".option reltol=0.5", ".options gmin=1e-9", ".ic v(q)=0", ".nodeset v(q)=0",
                                  ".save all", ".meas tran t1 when v(q)=0.9", ".measure tran t1 when v(q)=0.9",
                                  ".end", ".include other.sp", ".inc other.sp", ".lib models.lib tt", ".control",
                                  ".endc", "shell rm -rf x", ".print tran v(q)", ".four 1meg v(q)"])
def test_control_card_inside_the_cell_is_refused(folders, tmp_path, card):
    netlist_with(folders, tmp_path, card)
    out, call = run(folders)
    with pytest.raises(KitError, match=f"control card {card.split()[0]} inside .subckt {CELL}"):
        call()
    assert not out.exists()


def test_model_and_parameter_cards_inside_the_cell_are_kept(folders, tmp_path):
    netlist_with(folders, tmp_path, ".param wide=1", "* comment .temp 150")
    assert "\n.param wide=1\n" in kit.subckt(CELL, netlist=tmp_path / "doctored.spice")


def test_netlist_that_ends_inside_the_cell_is_named(folders, tmp_path):
    netlist_with(folders, tmp_path, ends=False)
    out, call = run(folders)
    with pytest.raises(KitError, match=f"ends inside .subckt {CELL}, which has no .ends"):
        call()
    assert not out.exists()


# KIT LIBERTY OF ANOTHER CORNER

def doctored_liberty(folders, tmp_path, old, new):
    kit_liberty = kit.liberty_path("tt")
    folder = tmp_path / "lib"
    folder.mkdir()
    text = kit_liberty.read_text()
    assert text.count(old) == 1
    (folder / kit_liberty.name).write_text(text.replace(old, new))
    spec = (folders / "bench.toml").read_text()
    lines = [line for line in spec.splitlines() if line.startswith("liberty = ") and "{library}" in line]
    assert len(lines) == 1
    (folders / "bench.toml").write_text(spec.replace(lines[0], f'liberty = "{folder}/{{library}}__{{corner}}.lib"'))


@pytest.mark.parametrize("old, new, message", [
    ("nom_temperature : 25.000000000;", "nom_temperature : 25.010000000;", "nom_temperature is 25.01 C, the corner's is 25 C"),
    ("nom_voltage : 1.8000000000;", "nom_voltage : 1.7900000000;", "nom_voltage is 1.79 V, the corner's is 1.8 V"),
    ("\n        temperature : 25.000000000;", "\n        temperature : 100.00000000;",
     "operating_conditions .* temperature is 100 C"),
])
def test_kit_liberty_of_another_corner_is_refused(folders, tmp_path, old, new, message):
    doctored_liberty(folders, tmp_path, old, new)
    out, call = run(folders)
    with pytest.raises(SpecError, match=f"corner tt: {message}"):
        call()
    assert not out.exists()


def test_kit_liberty_of_the_100c_corner_is_refused(folders):
    spec = (folders / "bench.toml").read_text().replace('liberty = "tt_025C_1v80"', 'liberty = "tt_100C_1v80"')
    (folders / "bench.toml").write_text(spec)
    out, call = run(folders)
    with pytest.raises(SpecError, match="tt_100C_1v80.lib: corner tt: nom_temperature is 100 C"):
        call()
    assert not out.exists()


# THRESHOLDS AND SLEWS

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_slew_thresholds_in_the_wrong_order_are_named(folders, tmp_path, edge):
    lower = f"slew_lower_threshold_pct_{edge} : 20.000000000;"
    doctored_liberty(folders, tmp_path, lower, f"slew_lower_threshold_pct_{edge} : 90.000000000;")
    out, call = run(folders)
    with pytest.raises(SpecError, match=f"slew thresholds of the {edge} are in the wrong order .*lower 90%, upper 80%"):
        call()
    assert not out.exists()


@pytest.mark.parametrize("name, value", [("init_slew_ns", "-0.01"), ("capacitance_slew_ns", "0"),
                                         ("probe_band", "1.0"), ("lead_factor", '"1.5"')])
def test_stimulus_setting_that_is_not_a_positive_number_is_named(folders, name, value):
    spec = (folders / "bench.toml").read_text()
    lines = [line for line in spec.splitlines() if line.startswith(f"{name} =")]
    assert len(lines) == 1
    (folders / "bench.toml").write_text(spec.replace(lines[0], f"{name} = {value}"))
    out, call = run(folders)
    with pytest.raises(SpecError, match=rf"\[stimulus\] {name} = "):
        call()
    assert not out.exists()


def test_negative_slew_in_the_kit_index_is_named(folders, tmp_path):
    old = KitLiberty(kit.liberty_path("tt")).cell_text(CELL)
    new = old.replace('index_1("0.0100000000, 0.5000000000', 'index_1("-0.0100000000, 0.5000000000')
    assert new != old
    doctored_liberty(folders, tmp_path, old, new)
    out, call = run(folders)
    with pytest.raises(RuntimeError, match="index_1 holds a clock slew of -0.01 ns, which is negative"):
        call()
    assert not out.exists()


# CELL DESCRIPTION AND TABLE NAMES

def described(folders, old, new):
    path = folders / "cells" / "dfxtp_4.toml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("old, new, message", [
    ('outputs = ["Q"]', "outputs = []", "'outputs' must be a list of one or more pin names"),
    ("[[delay]]", "[[dealy]]", r"unknown keys \['dealy'\]"),
    ('inputs = ["CLK", "D"]', 'inputs = ["CLK"]', r"ports \['D'\] are in no inputs, outputs or supplies list"),
    ('inputs = ["CLK", "D"]', 'inputs = ["CLK", "D", "D"]', "'inputs' names a pin twice"),
    ('outputs = ["Q"]', 'outputs = ["Q", "D"]', r"pins \['D'\] are in both inputs and outputs"),
    ('clock = "CLK"', 'clock = "CK"', "clock 'CK' is not an input"),
    ('data = "D"', 'data = "Q"', "data 'Q' is not an input"),
    ('types = ["setup_rising", "hold_rising"]', "types = []", "'types' must list one or more timing_types"),
    ('types = ["setup_rising", "hold_rising"]', 'types = ["setup_risng"]', r"\['setup_risng'\] are not constraint"),
    ('types = ["setup_rising", "hold_rising"]', 'types = ["setup_falling"]', r"\[\[constraint\]\] 1 \(D from CLK\): setup_falling does not fit \[ff\] clocked_on 'CLK'"),
    ('timing_sense = "non_unate"', 'timing_sense = "binate"', "timing_sense 'binate'"),
    ('Q = "IQ"', 'QN = "IQ"', r"\[functions\]: unknown keys \['QN'\]"),
    ('next_state = "D"', 'nxt_state = "D"', r"\[ff\]: unknown keys \['nxt_state'\]"),
    ('kind = "flip_flop"', 'kind = "flipflop"', "kind 'flipflop' is not one of"),
])
def test_bad_cell_description_is_named(folders, old, new, message):
    described(folders, old, new)
    out, call = run(folders)
    with pytest.raises(SpecError, match=message):
        call()
    assert not out.exists()


@pytest.mark.parametrize("tables, message", [
    ("delays", r"tables \['delays'\] are not known"),
    ("", r"tables \[''\] are not known"),
])
def test_unknown_table_name_is_named(folders, tables, message):
    out = folders / "out.json"
    with pytest.raises(SpecError, match=message):
        characterise(CELL, "baseline", "pushout", workers=1, spec_path=folders / "bench.toml", out=out,
                     config_folder=folders / "configs", cells_folder=folders / "cells", tables=tables.split(","))
    assert not out.exists()


def test_table_the_description_does_not_declare_is_refused(folders):
    path = folders / "cells" / "dfxtp_4.toml"
    text = path.read_text()
    path.write_text(text[:text.index("# Constraint arcs")])
    out = folders / "out.json"
    with pytest.raises(SpecError, match="declares no constraint arcs"):
        characterise(CELL, "baseline", "pushout", workers=1, spec_path=folders / "bench.toml", out=out,
                     config_folder=folders / "configs", cells_folder=folders / "cells", tables=["constraint"])
    assert not out.exists()


# LIMITS OF THE CHECKS

def kit_header(**changes):
    from vetch.liberty.reader import read_header
    return dict(read_header(kit.liberty_path("tt")), **changes)


@pytest.mark.parametrize("lower, upper, refused", [(80.0, 80.0, True), (79.999, 80.0, False), (0.0, 100.0, False),
                                                   (-0.001, 80.0, True), (20.0, 100.001, True)])
def test_slew_threshold_order_at_its_limit(lower, upper, refused):
    header = kit_header(slew_lower_threshold_pct_fall=lower, slew_upper_threshold_pct_fall=upper)
    if refused:
        with pytest.raises(SpecError, match="slew thresholds of the fall"):
            settings.thresholds_of(header)
    else:
        assert settings.thresholds_of(header)["slew_lower_fall"] == lower


@pytest.mark.parametrize("value, refused", [(0.0, True), (100.0, True), (0.001, False), (99.999, False)])
def test_delay_threshold_at_its_limit(value, refused):
    header = kit_header(output_threshold_pct_rise=value)
    if refused:
        with pytest.raises(SpecError, match="output_threshold_pct_rise"):
            settings.thresholds_of(header)
    else:
        assert settings.thresholds_of(header)["output_rise"] == value


@pytest.mark.parametrize("name, value, refused", [("probe_band", 0.999, False), ("probe_band", 1.0, True),
                                                  ("relaxed_ns", 1e-9, False), ("relaxed_ns", 0.0, True),
                                                  ("probe_doublings", True, True)])
def test_stimulus_setting_at_its_limit(name, value, refused):
    spec = {"stimulus": {name: value}}
    if refused:
        with pytest.raises(SpecError, match=rf"\[stimulus\] {name}"):
            settings.check_stimulus(spec, "bench.toml")
    else:
        settings.check_stimulus(spec, "bench.toml")


@pytest.mark.parametrize("kind, axis, value, refused", [
    ("delay", "index_2", 0.0, False), ("delay", "index_2", -1e-18, True), ("delay", "index_1", 0.0, True),
    ("delay", "index_1", 1e-15, False), ("constraint", "index_2", 0.0, True), ("constraint", "index_1", -1e-15, True),
])
def test_grid_value_at_its_limit(kind, axis, value, refused):
    grid = {"index_1": [1e-11, 5e-10], "index_2": [5e-16, 1e-13]}
    grid[axis] = [value] + grid[axis]
    if refused:
        with pytest.raises(RuntimeError, match=f"the kit's {axis} holds a"):
            settings.check_grid(grid, kind, "arc")
    else:
        settings.check_grid(grid, kind, "arc")


@pytest.mark.parametrize("offset, refused", [(0.0, False), (1e-6, True), (-1e-6, True)])
def test_corner_temperature_at_its_limit(offset, refused):
    from vetch.liberty.reader import LibertyReadError, check_corner
    header = kit_header(nom_temperature=25.0 + offset)
    corner = {"name": "tt", "vdd": 1.8, "temperature": 25}
    if refused:
        with pytest.raises(LibertyReadError, match="nom_temperature"):
            check_corner(header, corner)
    else:
        check_corner(header, corner)


def test_kind_without_a_layout_is_refused_before_any_worker(folders, monkeypatch):
    from vetch import testbench
    monkeypatch.delitem(testbench.LAYOUTS, "latch")
    description = folders / "cells" / "dfxtp_4.toml"
    text = description.read_text().replace('kind = "flip_flop"', 'kind = "latch"')
    text = text.replace('[ff]\nstate = ["IQ", "IQ_N"]\nclocked_on = "CLK"\nnext_state = "D"',
                        '[latch]\nstate = ["IQ", "IQ_N"]\nenable = "CLK"\ndata_in = "D"')
    assert "[latch]" in text
    description.write_text(text)
    out, call = run(folders)
    with pytest.raises(SpecError) as refused:
        call()
    message = str(refused.value)
    assert str(description) in message
    assert "kind 'latch' has no testbench layout" in message and "the layouts are clock_gate, flip_flop" in message
    assert not out.exists()
