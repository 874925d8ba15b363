"""Checks of the `when` and `sdf_cond` conditions of every cell.

A `when` is read as a Liberty Boolean expression and an `sdf_cond` as an SDF
conditional port expression, and every name in either must be a pin, bus, bus
bit, bundle or pg_pin of the cell that holds it. The reader checks each cell as
its group closes, so a cell that a partial read drops is checked too, and the
writer checks a tree before it writes. An expression text is parsed once, and
its names are checked once for each set of pin names.
"""

from __future__ import annotations

import functools
import re

from .tree import Attribute, ComplexAttribute, Group, LibertyError

NAME = r"[A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])?"

_WHEN_TOKEN = re.compile(
    rf"""\s*(?:
        (?P<name> {NAME} )
      | (?P<constant> [01](?![A-Za-z0-9_\[]) )
      | (?P<binary> [&*|+^] )
      | (?P<prefix> ! )
      | (?P<postfix> ' )
      | (?P<open> \( )
      | (?P<close> \) )
      | (?P<bad> \S )
    )""", re.X)

_SDF_TOKEN = re.compile(
    rf"""\s*(?:
        (?P<constant> 1?'[bB][01](?![A-Za-z0-9_]) | [01](?![A-Za-z0-9_'\[]) )
      | (?P<name> {NAME} )
      | (?P<binary> === | !== | == | != | && | \|\| | [&|^] )
      | (?P<prefix> [!~] )
      | (?P<open> \( )
      | (?P<close> \) )
      | (?P<bad> \S )
    )""", re.X)

_RANGE = re.compile(r"^(?P<base>.+)\[(?P<first>[0-9]+):(?P<last>[0-9]+)\]$")


def _read(text: str, tokens: re.Pattern, juxtaposed: bool) -> tuple[frozenset[str], str | None]:
    names = set()
    opened: list[int] = []
    operand = True
    last = ""
    for match in tokens.finditer(text):
        kind = match.lastgroup
        token = match.group(kind)
        column = match.start(kind) + 1
        if not operand:
            if kind == "postfix":
                continue
            if kind == "close":
                if not opened:
                    return frozenset(), f"unbalanced parentheses, ')' at character {column} closes nothing"
                opened.pop()
                continue
            if kind == "binary":
                operand = True
                last = token
                continue
            if not juxtaposed and kind != "bad":
                return frozenset(), f"expected an operator at character {column}, found {token!r}"

        # An operand, or a juxtaposed one that reads as an and
        if kind == "name":
            names.add(token)
            operand = False
        elif kind == "constant":
            operand = False
        elif kind == "prefix":
            last = token
        elif kind == "open":
            opened.append(column)
            last = token
        elif kind == "bad":
            return frozenset(), f"unexpected {token!r} at character {column}"
        elif kind == "close":
            return frozenset(), f"')' at character {column} follows {last!r}, where an operand belongs"
        else:
            where = f"after {last!r}" if last else "at the start"
            return frozenset(), f"{token!r} at character {column} stands {where}, where an operand belongs"

    if operand:
        if not last:
            return frozenset(), "empty expression"
        return frozenset(), f"the expression ends after {last!r}"
    if opened:
        return frozenset(), f"unbalanced parentheses, '(' at character {opened[-1]} is never closed"
    return frozenset(names), None


@functools.lru_cache(maxsize=65536)
def when_names(text: str) -> tuple[frozenset[str], str | None]:
    """Pin names of a Liberty Boolean expression, and why it cannot be read (None when it can)."""
    return _read(text, _WHEN_TOKEN, True)


@functools.lru_cache(maxsize=65536)
def sdf_names(text: str) -> tuple[frozenset[str], str | None]:
    """Pin names of an SDF conditional port expression, and why it cannot be read (None when it can)."""
    return _read(text, _SDF_TOKEN, False)


READERS = {"when": when_names, "sdf_cond": sdf_names}


def _expand(name: str) -> list[str]:
    match = _RANGE.match(name)
    if match is None:
        return [name]
    first, last = int(match.group("first")), int(match.group("last"))
    step = 1 if last >= first else -1
    return [f"{match.group('base')}[{bit}]" for bit in range(first, last + step, step)]


def spelling(name: str) -> str:
    """A pin name as the hdll kit spells it in an sdf_cond, without underscores and in one case."""
    return name.replace("_", "").upper()


class ConditionCheck:
    """Checks the cells of one library and counts their conditions.

    `count` is the number of conditions checked, and `respelled` the number of
    sdf_cond that name a pin in the hdll kit's spelling.
    """

    def __init__(self):
        self.passed: dict[frozenset[str], dict[tuple[str, str], bool]] = {}
        self.spellings: dict[frozenset[str], dict[str, list[str]]] = {}
        self.types: dict[str, Group] = {}
        self.count = 0
        self.respelled = 0

    def bus_bits(self, bus: Group, library: Group | None) -> list[str]:
        type_name = bus.attr("bus_type")
        if type_name is None or library is None:
            return []
        group = self.types.get(type_name)
        if group is None:
            self.types = {group.name: group for group in library.findall("type")}
            group = self.types.get(type_name)
        if group is None:
            return []
        try:
            first = int(group.number("bit_from"))
            last = int(group.number("bit_to"))
        except (LibertyError, TypeError):
            return []
        step = 1 if last >= first else -1
        return [f"{bus.name}[{bit}]" for bit in range(first, last + step, step)]

    def pins(self, cell: Group, library: Group | None) -> frozenset[str]:
        names = set()
        for group in cell.children:
            if type(group) is not Group:
                continue
            kind = group.kind
            if kind == "pin" or kind == "pg_pin":
                for arg in group.args:
                    names.update(_expand(arg))
            elif kind == "bus" or kind == "bundle":
                names.update(group.args)
                if kind == "bus":
                    names.update(self.bus_bits(group, library))
                for child in group.children:
                    if type(child) is Group and child.kind == "pin":
                        for arg in child.args:
                            names.update(_expand(arg))
                    elif type(child) is ComplexAttribute and child.name == "members":
                        names.update(child.strings)
        return frozenset(names)

    def cell(self, cell: Group, library: Group | None = None) -> None:
        nodes: list[Attribute] = []
        stack = [cell]
        while stack:
            group = stack.pop()
            _gather(group, nodes)
            stack.extend(reversed(group.groups()))
        self.nodes(cell, library, nodes)

    def nodes(self, cell: Group, library: Group | None, nodes: list[Attribute]) -> None:
        """Check the conditions found in `cell`."""
        if not nodes:
            return
        pins = self.pins(cell, library)
        passed = self.passed.setdefault(pins, {})
        for node in nodes:
            key = (node.name, node.value)
            respelled = passed.get(key)
            if respelled is None:
                try:
                    respelled = self.condition(cell, node, pins)
                except LibertyError:
                    # the reader gathers a cell's conditions as its groups close, so the
                    # first failure in file order is looked for before one is raised
                    for earlier in sorted(nodes, key=lambda item: item.line or 0):
                        self.condition(cell, earlier, pins)
                    raise
                passed[key] = respelled
            self.count += 1
            self.respelled += respelled

    def condition(self, cell: Group, node: Attribute, pins: frozenset[str]) -> bool:
        """Check one condition and tell whether it names a pin in the kit's sdf_cond spelling."""
        text = node.string
        names, problem = READERS[node.name](text)
        label = f"{node.name} \"{text}\" in cell {cell.name}"
        if problem is not None:
            raise node.error(f"{label}: {problem}")
        unknown = sorted(names - pins)
        respelled = False
        if unknown and node.name == "sdf_cond":
            # The hdll kit writes B1N for B1_N and sleep for SLEEP in its sdf_cond, so a name
            # that matches exactly one pin in that spelling is taken for that pin.
            spellings = self.spellings.get(pins)
            if spellings is None:
                spellings = self.spellings[pins] = {}
                for pin in pins:
                    spellings.setdefault(spelling(pin), []).append(pin)
            matched = [name for name in unknown if len(spellings.get(spelling(name), ())) == 1]
            respelled = bool(matched)
            unknown = [name for name in unknown if name not in matched]
        if unknown:
            what = "names no pin" if len(unknown) == 1 else "names no pins"
            raise node.error(f"{label} {what} of the cell: {', '.join(unknown)}")
        return respelled


def _gather(group: Group, nodes: list[Attribute]) -> None:
    for child in group.children:
        if type(child) is Attribute and (child.name == "when" or child.name == "sdf_cond"):
            nodes.append(child)


class CheckedStack(list):
    """The reader's stack of open groups, which checks a cell as its group is popped.

    Each group inside a cell is searched for conditions as it closes, while its
    children are fresh, and the cell's conditions are checked when the cell
    closes. A cell that a partial read drops is popped like any other, so its
    conditions are checked as in a full read.
    """

    __slots__ = ("check", "found")

    def __init__(self):
        super().__init__()
        self.check = ConditionCheck()
        self.found: list[Attribute] = []

    def pop(self):
        group = super().pop()
        depth = len(self)
        if depth > 1:
            _gather(group, self.found)
        elif depth == 1:
            found, self.found = self.found, []
            if group.kind == "cell":
                _gather(group, found)
                self.check.nodes(group, self[0], found)
        return group


def check_tree(group: Group) -> ConditionCheck:
    """Check the conditions of a library's cells, or of one cell."""
    check = ConditionCheck()
    if group.kind == "cell":
        check.cell(group)
        return check
    for child in group.children:
        if type(child) is Group and child.kind == "cell":
            check.cell(child, group)
    return check
