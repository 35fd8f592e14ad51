from .cell import CELL, build, read_sizes, write
from .devices import LayoutError
