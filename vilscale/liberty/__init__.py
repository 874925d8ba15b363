"""Liberty reading, writing and table lookup."""

from .header import CellGrids, Grid, GridKey, KitHeader, OperatingConditions
from .parser import parse, parse_file, parse_text, read_text
from .table import Table
from .tree import (Attribute, Comment, ComplexAttribute, Define, Group, LibertyError, float_list,
                   format_number, parse_floats, quote, unquote)
from .units import Units
from .writer import write, write_file

__all__ = [
    "Attribute", "CellGrids", "Comment", "ComplexAttribute", "Define", "Grid", "GridKey", "Group",
    "KitHeader", "LibertyError", "OperatingConditions", "Table", "Units", "float_list",
    "format_number", "parse", "parse_file", "parse_floats", "parse_text", "quote", "read_text",
    "unquote", "write", "write_file",
]
