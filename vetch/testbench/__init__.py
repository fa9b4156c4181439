from ..spec import SpecError
from .deck import (POINTS, DeckError, Event, Trial, declared_parameters, deck_text, load_name, parameter_name, source_name,
                   template_digest, trial_deck, vector_list)
from .drive import Drive
from .clock_gate import ClockGateLayout
from .flip_flop import FlipFlopLayout
from .latch import LatchLayout

LAYOUTS = {layout.kind: layout for layout in (FlipFlopLayout, LatchLayout, ClockGateLayout)}


def layout_class(description):
    """The testbench layout of the description's kind of cell."""
    kind = description.get("kind")
    if kind not in LAYOUTS:
        raise SpecError(f"{description['path']}: kind {kind!r} has no testbench layout; the layouts are "
                        f"{', '.join(sorted(LAYOUTS))}")
    return LAYOUTS[kind]
