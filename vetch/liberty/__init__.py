from .header import HeaderError, read_header
from .merge import MergeError, merge
from .units import UnitError, from_load, from_time, to_load, to_time
from .writer import WriterError, failed_groups, write_cell
