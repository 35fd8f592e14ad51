from .cell import CELL, build, write
from .parts import AssemblyError
