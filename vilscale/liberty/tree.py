"""Liberty syntax tree.

A library is a tree of groups whose children are kept in file order: groups,
simple attributes, complex attributes, defines and comments. Values are held
as their source text, so a tree read from a kit file writes back with the same
quoting and number spelling. Every node remembers the file and line it started
on, and nodes built in code have both None. Comparing, copying and pickling
walk the tree with a stack of their own, so nesting depth is not bounded by
the Python recursion limit.
"""

from __future__ import annotations

import math
import re
from collections.abc import Iterable, Sequence

DEFINE_TYPES = ("string", "integer", "float", "boolean")

NUMBER = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")
_NUMBER_LIST = re.compile(
    r"\s*[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?\s*"
    r"(?:,\s*[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?\s*)*")
_NONZERO_DIGIT = re.compile(r"^[^eE]*[1-9]")
_EXPRESSION_MARK = re.compile(r"[ \t*/()]")
_BARE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.\-]*")


class LibertyError(ValueError):
    def __init__(self, message: str, filename: str | None = None, line: int | None = None):
        self.message = message
        self.filename = filename
        self.line = line
        if filename is None and line is None:
            # an error of no input text, as from a merge or an edit, names no place
            super().__init__(message)
            return
        where = filename or "<text>"
        if line is not None:
            where = f"{where}:{line}"
        super().__init__(f"{where}: {message}")


# Value text helpers

def quote(text: str) -> str:
    # A backslash is doubled only where it would escape something, because
    # OpenSTA keeps every backslash of a string and would read "a\\b" as a\\b.
    if '"' not in text and "\\\\" not in text and not text.endswith("\\") and "\n" not in text:
        return '"' + text + '"'
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def unquote(text: str) -> str:
    if len(text) >= 2 and text[0] == '"' and text[-1] == '"':
        inner = text[1:-1]
        if "\\" not in inner:
            return inner
        # A backslash-newline inside a string is a line continuation, not content.
        inner = inner.replace("\\\r\n", "").replace("\\\n", "").replace("\\\r", "")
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


def number_problem(text: str) -> str | None:
    """Why `text` is not a usable Liberty number, or None when it is one.

    A number must be spelled as in Liberty (no inf, nan or underscores) and fit
    a double. A non-zero number that reads as 0.0 is refused as well, because
    its value would be lost without a word.
    """
    if NUMBER.fullmatch(text) is None:
        return f"not a number {text!r}"
    value = float(text)
    if math.isinf(value):
        return f"number {text} is out of range"
    if value == 0.0 and _NONZERO_DIGIT.match(text):
        return f"number {text} underflows to zero"
    return None


def parse_floats(text: str, filename: str | None = None, line: int | None = None) -> list[float]:
    inner = unquote(text)
    items = inner.split(",")
    if _NUMBER_LIST.fullmatch(inner) is not None:
        numbers = list(map(float, items))
        if all(map(math.isfinite, numbers)) and (0.0 not in numbers or not any(
                value == 0.0 and _NONZERO_DIGIT.match(item.strip()) for item, value in zip(items, numbers))):
            return numbers

    # Name the first bad entry
    for item in items:
        item = item.strip()
        if not item:
            raise LibertyError(f"empty entry in number list {text!r}", filename, line)
        problem = number_problem(item)
        if problem is not None:
            raise LibertyError(f"{problem} in {text!r}", filename, line)
    raise LibertyError(f"cannot read the number list {text!r}", filename, line)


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
    __slots__ = ("line", "file")

    def __eq__(self, other):
        return type(self) is type(other) and self._content() == other._content()

    __hash__ = None

    def _content(self):
        raise NotImplementedError

    def error(self, message: str) -> LibertyError:
        """LibertyError naming the file and line of this node."""
        return LibertyError(message, self.file, self.line)


class Comment(Node):
    __slots__ = ("text",)

    def __init__(self, text: str, line: int | None = None, file: str | None = None):
        self.text = text
        self.line = line
        self.file = file

    def _content(self):
        return self.text

    def __repr__(self):
        return f"Comment({self.text!r})"


class Attribute(Node):
    """Simple attribute `name : value ;` with the value kept as source text.

    The value is one string or word, or an arithmetic expression such as
    `0.3 * VDD`, which is kept as written and never evaluated.
    """

    __slots__ = ("name", "value")

    def __init__(self, name: str, value, line: int | None = None, file: str | None = None):
        self.name = name
        self.value = value if type(value) is str else _value_text(value)
        self.line = line
        self.file = file

    @classmethod
    def quoted(cls, name: str, text: str) -> Attribute:
        return cls(name, quote(text))

    @property
    def string(self) -> str:
        return unquote(self.value)

    @property
    def is_expression(self) -> bool:
        """Whether the value is an expression, which no single word or string can look like."""
        return not is_quoted(self.value) and _EXPRESSION_MARK.search(self.value) is not None

    @property
    def number(self) -> float:
        problem = number_problem(self.string.strip())
        if problem is not None:
            if self.is_expression:
                raise self.error(f"attribute {self.name}: the expression {self.value} is no number, "
                                 "and expressions are not evaluated")
            raise self.error(f"attribute {self.name}: {problem}")
        return float(self.string)

    def _content(self):
        return (self.name, self.value)

    def __repr__(self):
        return f"Attribute({self.name!r}, {self.value!r})"


class ComplexAttribute(Node):
    """Complex attribute `name(a, b, ...) ;` with each argument kept as source text."""

    __slots__ = ("name", "args")

    def __init__(self, name: str, args=(), line: int | None = None, file: str | None = None):
        self.name = name
        self.args = [arg if type(arg) is str else _value_text(arg) for arg in args]
        self.line = line
        self.file = file

    @property
    def strings(self) -> list[str]:
        return [unquote(arg) for arg in self.args]

    def floats(self) -> list[float]:
        """All numbers of all arguments, flattened in order."""
        numbers = []
        for row in self.rows():
            numbers.extend(row)
        return numbers

    def rows(self) -> list[list[float]]:
        """Numbers of each argument; an error names the row when there are several."""
        rows = []
        for index, arg in enumerate(self.args):
            try:
                rows.append(parse_floats(arg, self.file, self.line))
            except LibertyError as error:
                where = f" (row {index + 1} of {self.name})" if len(self.args) > 1 else f" ({self.name})"
                raise self.error(error.message + where) from None
        return rows

    def _content(self):
        return (self.name, tuple(self.args))

    def __repr__(self):
        return f"ComplexAttribute({self.name!r}, {self.args!r})"


class Define(Node):
    """`define(attribute, group, type) ;` declaring a user attribute.

    A define has exactly three arguments and its type is one of string,
    integer, float and boolean.
    """

    __slots__ = ("args",)

    def __init__(self, args: Sequence[str], line: int | None = None, file: str | None = None):
        self.args = [str(arg) for arg in args]
        self.line = line
        self.file = file
        if len(self.args) != 3:
            raise self.error(f"define needs an attribute name, a group kind and a value type, "
                             f"found {len(self.args)} argument(s)")
        if not self.name or not self.group_kind:
            raise self.error("define has an empty attribute name or group kind")
        if self.value_type not in DEFINE_TYPES:
            raise self.error(f"define of {self.name} has the unknown value type {self.args[2]}, "
                             f"expected one of {', '.join(DEFINE_TYPES)}")

    @property
    def name(self) -> str:
        return unquote(self.args[0])

    @property
    def group_kind(self) -> str:
        return unquote(self.args[1])

    @property
    def value_type(self) -> str:
        return unquote(self.args[2])

    def _content(self):
        return tuple(self.args)

    def __repr__(self):
        return f"Define({self.args!r})"


class Group(Node):
    """Group `kind (args) { children }`.

    The arguments are held unquoted (a cell name reads "sky130_fd_sc_hd__inv_8").
    `texts` holds the arguments as the source spelled them, and None means
    every argument is written quoted, as the kits do. A source text is written
    back only while it still reads as its argument, so an argument changed in
    code is written from its new value.
    """

    __slots__ = ("kind", "args", "children", "texts")

    def __init__(self, kind: str, args: Sequence[str] = (), children: Iterable[Node] = (),
                 line: int | None = None, texts: Sequence[str] | None = None, file: str | None = None):
        self.kind = kind
        self.args = list(map(str, args))
        self.children = list(children)
        self.line = line
        self.file = file
        if texts is not None and all(len(text) > 1 and text[0] == '"' and text[-1] == '"' and "\\" not in text
                                     for text in texts):
            texts = None
        self.texts = None if texts is None else list(texts)

    @property
    def name(self) -> str | None:
        return self.args[0] if self.args else None

    @property
    def quoted(self) -> list[bool] | None:
        """Whether the source quoted each argument, or None when it quoted them all."""
        return None if self.texts is None else [is_quoted(text) for text in self.texts]

    def arg_texts(self) -> list[str]:
        texts = self.texts
        if texts is None:
            return [quote(arg) for arg in self.args]
        spelled = []
        for index, arg in enumerate(self.args):
            text = texts[index] if index < len(texts) else None
            if text is None or unquote(text) != arg:
                bare = text is not None and not is_quoted(text) and _BARE_NAME.fullmatch(arg)
                text = arg if bare else quote(arg)
            spelled.append(text)
        return spelled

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
        """The last simple attribute `name`, which is the one that counts when it is given twice."""
        for child in reversed(self.children):
            if type(child) is Attribute and child.name == name:
                return child
        return None

    def attr(self, name: str) -> str | None:
        """Unquoted value of simple attribute `name`, or None."""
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
        """Replace the value of attribute `name` in place, or append it.

        When the attribute is given twice, the last one is replaced, because
        that is the one the reader returns.
        """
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

    # Comparison and copies without recursion

    def _head(self):
        return (self.kind, self.args, self.arg_texts())

    def _content(self):
        return (self.kind, tuple(self.args), tuple(self.arg_texts()), self.children)

    def __eq__(self, other):
        if type(other) is not Group:
            return NotImplemented if not isinstance(other, Node) else False
        pairs = [(self, other)]
        while pairs:
            one, two = pairs.pop()
            if one._head() != two._head() or len(one.children) != len(two.children):
                return False
            for left, right in zip(one.children, two.children):
                if type(left) is not type(right):
                    return False
                if type(left) is Group:
                    pairs.append((left, right))
                elif left != right:
                    return False
        return True

    def __copy__(self):
        clone = Group.__new__(Group)
        for slot in ("kind", "args", "children", "texts", "line", "file"):
            setattr(clone, slot, getattr(self, slot))
        return clone

    def __reduce__(self):
        return (_rebuild, (_flatten(self),))

    def __repr__(self):
        return f"Group({self.kind!r}, {self.args!r}, <{len(self.children)} children>)"


def _flatten(root: Group) -> list:
    """The tree as a flat list in file order, each entry naming its parent's index.

    A group is entered as a tuple of its own fields and every other node as
    itself, so pickling or deep-copying the list never goes deeper than one
    node.
    """
    entries = []
    stack = [(root, -1)]
    while stack:
        node, parent = stack.pop()
        if type(node) is Group:
            index = len(entries)
            entries.append((parent, node.kind, list(node.args), node.texts and list(node.texts),
                            node.line, node.file))
            stack.extend((child, index) for child in reversed(node.children))
        else:
            entries.append((parent, node))
    return entries


def _rebuild(entries: list) -> Group:
    groups: dict[int, Group] = {}
    root = None
    for index, entry in enumerate(entries):
        parent = entry[0]
        if len(entry) == 2:
            groups[parent].children.append(entry[1])
            continue
        _, kind, args, texts, line, file = entry
        group = Group.__new__(Group)
        group.kind, group.args, group.children = kind, args, []
        group.texts, group.line, group.file = texts, line, file
        groups[index] = group
        if parent < 0:
            root = group
        else:
            groups[parent].children.append(group)
    return root
