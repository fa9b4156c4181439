from .merge import MergeError, merge
from .reader import KitLiberty, LibertyReadError, check_corner, read_header
from .units import UnitError, from_load, from_time, to_load, to_time
from .formatting import WriterError
from .writer import write_cell
