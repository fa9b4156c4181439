import pytest

from vetch import kit_gate, spec
from vetch.liberty import formatting, writer

KNOWN = sorted(spec.DELAY_TYPES | spec.CONSTRAINT_TYPES)
UNKNOWN = ["min_pulse_width", "non_seq_setup_rising", "nochange_high_high", "skew_rising", "setup", "rising"]


def written_kind(timing_type):
    """The kind the writer gives a timing_type, from the pin direction it accepts."""
    arc = {"pin": "D", "related_pin": "CLK", "timing_type": timing_type, "group": "case"}
    try:
        writer._check_arc(arc, ["CLK", "D"], ["Q"], "case")
        return "constraint"
    except writer.WriterError as error:
        if "is not an" not in str(error):
            raise
    writer._check_arc(dict(arc, pin="Q"), ["CLK", "D"], ["Q"], "case")
    return "delay"


@pytest.mark.parametrize("timing_type", KNOWN)
def test_writer_and_gate_share_one_list(timing_type):
    assert kit_gate.kit_kind(timing_type) == written_kind(timing_type) == spec.timing_kind(timing_type)


@pytest.mark.parametrize("timing_type", UNKNOWN)
def test_writer_and_gate_refuse_the_same_types(timing_type):
    with pytest.raises(kit_gate.KitGateError, match=timing_type):
        kit_gate.kit_kind(timing_type)
    with pytest.raises(writer.WriterError, match=f"unknown timing_type {timing_type}"):
        written_kind(timing_type)


def test_table_names_of_each_kind_are_shared():
    assert set(kit_gate.KIT_TABLES["delay"]) | set(kit_gate.TRANSITION_TABLES) == set(spec.TABLE_KINDS["delay"])
    assert set(kit_gate.KIT_TABLES["constraint"]) == set(spec.TABLE_KINDS["constraint"])
    for kind, names in spec.TABLE_KINDS.items():
        for name in names:
            assert formatting.variables_of(name, "case") == spec.TABLE_VARIABLES[kind]
