"""Edits of a library by path: set, delete, rename and scale.

A path walks down from the library group, one segment a level, for example
`cell(sky130_fd_sc_hd__inv_8)/pin(Y)/timing[related_pin=A]/cell_rise`. A
segment is a group kind with an optional name in parentheses (`*` and `?`
match as in file names), optional attribute filters in brackets and an
optional position among the matches, as in `timing[1]`. The last segment may
name an attribute instead of a group. Every edit works on all the nodes that
the path reaches, and a path that reaches nothing is an error.
"""

from __future__ import annotations

import fnmatch
import math
import re
from dataclasses import dataclass

from .parser import parse_text
from .quantities import scale_attribute, scale_complex, template_kind
from .tree import (Attribute, ComplexAttribute, Group, LibertyError, Node, format_number, number_problem,
                   parse_floats, unquote)

_SEGMENT = re.compile(r"^(?P<kind>[A-Za-z_][A-Za-z0-9_]*)(?:\((?P<name>[^()]*)\))?(?P<rest>(?:\[[^\]]*\])*)$")
_BRACKET = re.compile(r"\[([^\]]*)\]")


class EditError(LibertyError):
    pass


@dataclass(frozen=True)
class Segment:
    kind: str
    name: str | None
    filters: tuple[tuple[str, str], ...]
    position: int | None

    def matches(self, group: Group) -> bool:
        if group.kind != self.kind:
            return False
        if self.name is not None and not (group.args and fnmatch.fnmatchcase(group.args[0], self.name)):
            return False
        return all(group.attr(name) == value for name, value in self.filters)


def parse_path(path: str) -> list[Segment]:
    if not path or not path.strip():
        raise EditError("empty path")
    segments = []
    for text in path.strip().strip("/").split("/"):
        match = _SEGMENT.match(text.strip())
        if match is None:
            raise EditError(f"path {path!r}: cannot read the segment {text!r}")
        filters = []
        position = None
        for item in _BRACKET.findall(match.group("rest")):
            item = item.strip()
            if item.isdigit():
                if position is not None:
                    raise EditError(f"path {path!r}: segment {text!r} has two positions")
                position = int(item)
            elif "=" in item:
                name, value = item.split("=", 1)
                filters.append((name.strip(), value.strip().strip('"')))
            else:
                raise EditError(f"path {path!r}: cannot read the filter [{item}] in {text!r}")
        name = match.group("name")
        segments.append(Segment(match.group("kind"), None if name is None else name.strip().strip('"'),
                                tuple(filters), position))
    return segments


def _children(parents: list[Group], segment: Segment) -> list[tuple[Group, Node]]:
    found = []
    for parent in parents:
        matches = [child for child in parent.children if type(child) is Group and segment.matches(child)]
        if segment.position is not None:
            matches = matches[segment.position:segment.position + 1]
        found.extend((parent, child) for child in matches)
    return found


def select(library: Group, path: str) -> list[tuple[Group, Node]]:
    """Every node the path reaches, each with the group that holds it."""
    segments = parse_path(path)
    groups = [library]
    for segment in segments[:-1]:
        groups = [child for _, child in _children(groups, segment)]
        if not groups:
            raise EditError(f"path {path!r} reaches no group at {segment.kind}")
    last = segments[-1]
    found = _children(groups, last)
    if not found and last.name is None and not last.filters:
        for parent in groups:
            attributes = [child for child in parent.children
                          if type(child) in (Attribute, ComplexAttribute) and child.name == last.kind]
            if last.position is not None:
                attributes = attributes[last.position:last.position + 1]
            found.extend((parent, child) for child in attributes)
    return found


def _reached(library: Group, path: str) -> list[tuple[Group, Node]]:
    found = select(library, path)
    if not found:
        raise EditError(f"path {path!r} reaches nothing")
    return found


def _statement(name: str, value: str) -> Node:
    """One statement read back through the reader, so a value that Liberty can't hold fails here."""
    text = f"{name} {value}" if value.lstrip().startswith("(") else f"{name} : {value}"
    try:
        library = parse_text(f"library (edit) {{\n{text} ;\n}}\n", filename="<edit value>")
    except LibertyError as error:
        raise EditError(f"cannot set {name} to {value!r}: {error.message}") from None
    nodes = [child for child in library.children if type(child) in (Attribute, ComplexAttribute)]
    if len(nodes) != 1:
        raise EditError(f"cannot set {name} to {value!r}: not one attribute")
    node = nodes[0]
    node.line = None
    node.file = None
    return node


def set_attribute(library: Group, path: str, value: str) -> int:
    """Set an attribute in each group that the path's parent reaches, adding it where it is missing."""
    *parents, _ = path.strip().strip("/").split("/")
    segment = parse_path(path)[-1]
    if segment.name is not None or segment.filters or segment.position is not None:
        raise EditError(f"path {path!r} must end in a bare attribute name to set it")
    name = segment.kind
    if parents:
        groups = [group for _, group in _reached(library, "/".join(parents)) if type(group) is Group]
        if not groups:
            raise EditError(f"path {path!r} reaches no group to hold {name}")
    else:
        groups = [library]
    node = _statement(name, value)

    targets = []
    for group in groups:
        old = [child for child in group.children
               if type(child) in (Attribute, ComplexAttribute, Group)
               and (child.kind if type(child) is Group else child.name) == name]
        for child in old:
            if type(child) is Group:
                raise EditError(f"path {path!r} reaches a group, and set works on attributes")
            if type(child) is not type(node):
                raise EditError(f"{name} is a {_kind(child)} attribute, and {value!r} is a {_kind(node)} one")
        targets.append((group, old))

    for group, old in targets:
        if not old:
            group.children.append(_statement(name, value))
        for child in old:
            group.children[_index(group, child)] = _statement(name, value)
    return len(targets)


def delete(library: Group, path: str) -> int:
    found = _reached(library, path)
    for parent, node in found:
        del parent.children[_index(parent, node)]
    return len(found)


def rename(library: Group, path: str, new_name: str) -> int:
    """Rename attributes, or give groups a new name; a renamed template takes its tables along."""
    if not new_name or not re.fullmatch(r"[A-Za-z0-9_.\-\[\]]+", new_name):
        raise EditError(f"cannot rename to {new_name!r}")
    found = _reached(library, path)
    for parent, node in found:
        if type(node) is Group and not node.args:
            raise EditError(f"path {path!r} reaches a {node.kind} group without a name")
    _refuse_clash(path, new_name, found)

    for parent, node in found:
        if type(node) is Group:
            if node.kind.endswith("_template") and parent is library:
                rename_template(library, node, new_name)
            else:
                node.args[0] = new_name
        else:
            node.name = new_name
    return len(found)


def _refuse_clash(path: str, new_name: str, found: list[tuple[Group, Node]]) -> None:
    """A new name must not repeat a sibling's, because a reader keeps only one of two equal names."""
    renamed = {id(node) for _, node in found}
    taken: set[tuple[int, str]] = set()
    for parent, node in found:
        group = type(node) is Group
        kind = node.kind if group else "attribute"
        clash = (id(parent), kind) in taken or any(
            id(child) not in renamed and (
                (group and type(child) is Group and child.kind == node.kind and child.args
                 and child.args[0] == new_name)
                or (not group and type(child) in (Attribute, ComplexAttribute) and child.name == new_name))
            for child in parent.children)
        if clash:
            owner = f"{parent.kind} {parent.name}" if parent.name else parent.kind
            what = f"{node.kind} {new_name} exists already" if group else f"{owner} has a {new_name} already"
            raise EditError(f"cannot rename {path!r} to {new_name}: {what}")
        taken.add((id(parent), kind))


def rename_template(library: Group, template: Group, new_name: str, cells=None) -> int:
    """Rename a template and every table that names it, in `cells` or in the whole library."""
    clash = [group for group in library.groups() if group.kind == template.kind and group.name == new_name]
    if clash:
        raise EditError(f"{template.kind} {new_name} exists already")
    old = template.name
    template.args[0] = new_name
    count = 0
    for top in (library.groups() if cells is None else cells):
        for group in top.walk():
            if group is template or not group.args or group.args[0] != old:
                continue
            if group.complex("values") is not None and template_kind(group.kind) == template.kind:
                group.args[0] = new_name
                count += 1
    return count


def scale_problem(text: str, factor: float) -> str | None:
    """Why multiplying a number or a quoted number list by `factor` would lose a value, or None."""
    numbers = parse_floats(text)
    for item, number in zip(unquote(text).split(","), numbers):
        product = number * factor
        if not math.isfinite(product) or number_problem(format_number(product)) is not None:
            return f"the value {item.strip()} times {_shown(factor)} is out of range"
        if product == 0.0 and number != 0.0:
            return f"the value {item.strip()} times {_shown(factor)} is zero, and a non-zero value would be lost"
    return None


def _shown(factor: float) -> str:
    # The shortest spelling names a subnormal factor such as 1e-322 as it was given, where %g would not.
    shortest = repr(factor)
    return shortest if len(shortest) <= 8 and not shortest.endswith(".0") else f"{factor:g}"


def scale(library: Group, path: str, factor: float) -> int:
    """Multiply the values of tables, or a numeric attribute, by `factor`; indices stay.

    Every node is checked before the first is changed, so a failed scale leaves the library as it was.
    """
    if not math.isfinite(factor):
        raise EditError(f"cannot scale by {factor}: Liberty holds only finite numbers")
    found = _reached(library, path)
    for _, node in found:
        if type(node) is Group:
            values = node.complex("values")
            if values is None:
                raise EditError(f"path {path!r} reaches {node.kind}, which is not a table")
            texts = values.args
            target = values
        elif type(node) is Attribute:
            try:
                parse_floats(node.value)
            except LibertyError:
                raise EditError(f"attribute {node.name} is not a number: {node.value}") from None
            texts = [node.value]
            target = node
        else:
            raise EditError(f"path {path!r} reaches the complex attribute {node.name}; scale a table or a number")
        for text in texts:
            try:
                problem = scale_problem(text, factor)
            except LibertyError as error:
                raise EditError(f"cannot scale {path!r}: {error.message}", target.file, target.line) from None
            if problem is not None:
                raise EditError(f"cannot scale {path!r}: {problem}", target.file, target.line)

    for _, node in found:
        if type(node) is Group:
            scale_complex(node.complex("values"), factor)
        else:
            scale_attribute(node, factor)
    return len(found)


def split_assignment(text: str, option: str = "edit") -> tuple[str, str]:
    """PATH and VALUE of `PATH=VALUE`, split at the first '=' outside brackets, which may hold filters."""
    depth = 0
    for position, char in enumerate(text):
        if char == "[":
            depth += 1
        elif char == "]":
            depth = max(depth - 1, 0)
        elif char == "=" and depth == 0:
            path, value = text[:position], text[position + 1:]
            if path.strip() and value.strip():
                return path, value
            break
    raise EditError(f"--{option} needs PATH=VALUE, not {text!r}")


def _index(parent: Group, node: Node) -> int:
    for index, child in enumerate(parent.children):
        if child is node:
            return index
    raise EditError("node is not in its group")


def _kind(node: Node) -> str:
    return "simple" if type(node) is Attribute else "complex"
