"""A library cut down to a list of cells.

The kept cells keep every group and attribute they hold. Templates, bus types
and wire loads stay only when something kept names them; the rest of the
header stays as it is.
"""

from __future__ import annotations

from collections.abc import Iterable

from .tree import Attribute, ComplexAttribute, Group, LibertyError, unquote


class SubsetError(LibertyError):
    pass


def cells_of(library: Group) -> dict[str, Group]:
    return {group.name: group for group in library.findall("cell")}


def _named(groups: Iterable[Group]) -> set[str]:
    """Every name that the groups below these refer to: table templates, bus types and wire loads."""
    names = set()
    for top in groups:
        for group in top.walk():
            if group is not top and group.args:
                names.add(group.args[0])
            for child in group.children:
                if type(child) is Attribute and child.name in ("bus_type", "default_wire_load",
                                                              "default_wire_load_selection"):
                    names.add(child.string)
                elif type(child) is ComplexAttribute and child.name == "wire_load_from_area":
                    names.update(unquote(arg) for arg in child.args[2:])
    return names


def _optional(group: Group) -> bool:
    return group.kind.endswith("_template") or group.kind in ("type", "wire_load")


def subset(library: Group, keep: Iterable[str]) -> Group:
    """Keep only the cells named in `keep` (in place); each must be in the library."""
    wanted = list(dict.fromkeys(keep))
    if not wanted:
        raise SubsetError("no cells to keep")
    present = cells_of(library)
    missing = [name for name in wanted if name not in present]
    if missing:
        raise SubsetError(f"library {library.name} has no cell {', '.join(missing)}", library.file, library.line)

    kept_cells = [present[name] for name in wanted]
    header = [group for group in library.groups() if group.kind != "cell" and not _optional(group)]
    names = _named(kept_cells) | _named([Group("header", [], [*header, *_attributes(library)])])
    # a wire_load_selection names its wire loads in complex attributes
    for group in library.findall("wire_load_selection"):
        names |= _named([group])

    wanted_set = set(wanted)
    library.children = [
        child for child in library.children
        if type(child) is not Group
        or (child.kind == "cell" and child.name in wanted_set)
        or (child.kind != "cell" and (not _optional(child) or child.name in names))
    ]
    return library


def _attributes(library: Group) -> list:
    return [child for child in library.children if type(child) in (Attribute, ComplexAttribute)]
