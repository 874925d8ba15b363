"""Liberty syntax tree.

A library is a tree of groups whose children are kept in file order: groups,
simple attributes, complex attributes, defines and comments. Values are held
as their source text, so a tree read from a kit file writes back with the same
quoting and number spelling. Every node remembers the line it started on, and
nodes built in code have line None.
"""

from __future__ import annotations

import math
from collections.abc import Iterable, Sequence


class LibertyError(ValueError):
    def __init__(self, message: str, filename: str | None = None, line: int | None = None):
        self.message = message
        self.filename = filename
        self.line = line
        where = filename or "<text>"
        if line is not None:
            where = f"{where}:{line}"
        super().__init__(f"{where}: {message}")


# Value text helpers

def quote(text: str) -> str:
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def unquote(text: str) -> str:
    if len(text) >= 2 and text[0] == '"' and text[-1] == '"':
        inner = text[1:-1]
        if "\\" not in inner:
            return inner
        # A backslash-newline inside a string is a line continuation, not content.
        inner = inner.replace("\\\r\n", "").replace("\\\n", "")
        return inner.replace('\\"', '"').replace("\\\\", "\\")
    return text


def is_quoted(text: str) -> bool:
    return len(text) >= 2 and text[0] == '"' and text[-1] == '"'


def format_number(value: float, digits: int = 10) -> str:
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"Liberty cannot hold the number {value!r}")
    text = f"{number:.{digits}g}"
    return "0" if text == "-0" else text


def float_list(values: Iterable[float], digits: int = 10) -> str:
    """Format numbers as one quoted Liberty list, e.g. '"0.01, 0.5, 1.5"'."""
    return '"' + ", ".join(format_number(v, digits) for v in values) + '"'


def parse_floats(text: str, filename: str | None = None, line: int | None = None) -> list[float]:
    inner = unquote(text)
    numbers = []
    for item in inner.split(","):
        item = item.strip()
        if not item:
            raise LibertyError(f"empty entry in number list {text!r}", filename, line)
        try:
            number = float(item)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise LibertyError(f"not a number {item!r} in {text!r}", filename, line)
        numbers.append(number)
    return numbers


def _value_text(value) -> str:
    if isinstance(value, str):
        return value
    if isinstance(value, bool):
        raise TypeError(f"cannot write {value!r} as a Liberty value")
    if hasattr(value, "__iter__"):
        return float_list(value)
    return format_number(value)


# Nodes

class Node:
    __slots__ = ("line",)

    def __eq__(self, other):
        return type(self) is type(other) and self._content() == other._content()

    __hash__ = None

    def _content(self):
        raise NotImplementedError


class Comment(Node):
    __slots__ = ("text",)

    def __init__(self, text: str, line: int | None = None):
        self.text = text
        self.line = line

    def _content(self):
        return self.text

    def __repr__(self):
        return f"Comment({self.text!r})"


class Attribute(Node):
    """Simple attribute `name : value ;` with the value kept as source text."""

    __slots__ = ("name", "value")

    def __init__(self, name: str, value, line: int | None = None):
        self.name = name
        self.value = _value_text(value)
        self.line = line

    @classmethod
    def quoted(cls, name: str, text: str) -> Attribute:
        return cls(name, quote(text))

    @property
    def string(self) -> str:
        return unquote(self.value)

    @property
    def number(self) -> float:
        try:
            return float(self.string)
        except ValueError:
            raise LibertyError(f"attribute {self.name} is not a number: {self.value}", None, self.line) from None

    def _content(self):
        return (self.name, self.value)

    def __repr__(self):
        return f"Attribute({self.name!r}, {self.value!r})"


class ComplexAttribute(Node):
    """Complex attribute `name(a, b, ...) ;` with each argument kept as source text."""

    __slots__ = ("name", "args")

    def __init__(self, name: str, args=(), line: int | None = None):
        self.name = name
        self.args = [_value_text(arg) for arg in args]
        self.line = line

    @property
    def strings(self) -> list[str]:
        return [unquote(arg) for arg in self.args]

    def floats(self) -> list[float]:
        """All numbers of all arguments, flattened in order."""
        numbers = []
        for arg in self.args:
            numbers.extend(parse_floats(arg, None, self.line))
        return numbers

    def rows(self) -> list[list[float]]:
        return [parse_floats(arg, None, self.line) for arg in self.args]

    def _content(self):
        return (self.name, tuple(self.args))

    def __repr__(self):
        return f"ComplexAttribute({self.name!r}, {self.args!r})"


class Define(Node):
    """`define(attribute, group, type) ;` declaring a user attribute."""

    __slots__ = ("args",)

    def __init__(self, args: Sequence[str], line: int | None = None):
        self.args = [str(arg) for arg in args]
        self.line = line

    @property
    def name(self) -> str:
        return unquote(self.args[0]) if self.args else ""

    @property
    def group_kind(self) -> str:
        return unquote(self.args[1]) if len(self.args) > 1 else ""

    @property
    def value_type(self) -> str:
        return unquote(self.args[2]) if len(self.args) > 2 else ""

    def _content(self):
        return tuple(self.args)

    def __repr__(self):
        return f"Define({self.args!r})"


class Group(Node):
    """Group `kind (args) { children }`.

    The arguments are held unquoted (a cell name reads "sky130_fd_sc_hd__inv_8").
    `quoted` records per argument whether the source had quotes, and None means
    every argument is written quoted, as the kits do.
    """

    __slots__ = ("kind", "args", "children", "quoted")

    def __init__(self, kind: str, args: Sequence[str] = (), children: Iterable[Node] = (),
                 line: int | None = None, quoted: Sequence[bool] | None = None):
        self.kind = kind
        self.args = [str(arg) for arg in args]
        self.children = list(children)
        self.line = line
        self.quoted = None if quoted is None or all(quoted) else list(quoted)

    @property
    def name(self) -> str | None:
        return self.args[0] if self.args else None

    def arg_texts(self) -> list[str]:
        flags = self.quoted or ()
        return [arg if index < len(flags) and not flags[index] else quote(arg)
                for index, arg in enumerate(self.args)]

    # Children by kind

    def groups(self) -> list[Group]:
        return [child for child in self.children if type(child) is Group]

    def find(self, kind: str, name: str | None = None) -> Group | None:
        for child in self.children:
            if type(child) is Group and child.kind == kind:
                if name is None or (child.args and child.args[0] == name):
                    return child
        return None

    def findall(self, kind: str) -> list[Group]:
        return [child for child in self.children if type(child) is Group and child.kind == kind]

    def attribute(self, name: str) -> Attribute | None:
        for child in self.children:
            if type(child) is Attribute and child.name == name:
                return child
        return None

    def attr(self, name: str) -> str | None:
        """Unquoted value of the first simple attribute `name`, or None."""
        node = self.attribute(name)
        return None if node is None else node.string

    def number(self, name: str, default: float | None = None) -> float | None:
        node = self.attribute(name)
        return default if node is None else node.number

    def complex(self, name: str) -> ComplexAttribute | None:
        for child in self.children:
            if type(child) is ComplexAttribute and child.name == name:
                return child
        return None

    def complex_all(self, name: str) -> list[ComplexAttribute]:
        return [child for child in self.children if type(child) is ComplexAttribute and child.name == name]

    def defines(self) -> list[Define]:
        return [child for child in self.children if type(child) is Define]

    # Editing

    def append(self, node: Node) -> Node:
        self.children.append(node)
        return node

    def set_attr(self, name: str, value) -> Attribute:
        """Replace the value of attribute `name` in place, or append it."""
        node = self.attribute(name)
        if node is None:
            return self.append(Attribute(name, value))
        node.value = _value_text(value)
        return node

    def walk(self):
        """This group and every group below it, depth first in file order."""
        stack = [self]
        while stack:
            group = stack.pop()
            yield group
            stack.extend(reversed(group.groups()))

    def _content(self):
        return (self.kind, tuple(self.args), tuple(self.arg_texts()), self.children)

    def __repr__(self):
        return f"Group({self.kind!r}, {self.args!r}, <{len(self.children)} children>)"
