"""The merge of two libraries into one, as hd and hdll content is merged.

The first library's header wins. The second library's cells, templates and bus
types are converted into the first one's units and slew convention: with
`slew_derate_from_library` of 1.0 for hd and 0.75 for hdll, every transition
value and transition index of the second library is multiplied by derate2 /
derate1, because a merged library has one derate. What can't be converted
without simulating again (delay or slew thresholds, voltage, temperature,
process, constraint criterion, die) must agree, and a difference is refused
naming both values. A template that shares a name but not its content is
renamed with a suffix, together with the tables that name it.
"""

from __future__ import annotations

import math
from collections.abc import Iterable

from .edit import rename_template, scale_problem
from .header import THRESHOLDS, KitHeader
from .quantities import (TRANSITION_ATTRIBUTES, TRANSITION_TABLES, TRANSITION_VARIABLES, UNITLESS,
                         attribute_quantity, factor, scale_attribute, scale_complex, template_kind,
                         values_quantity, variable_quantity, voltage_map_si)
from .subset import cells_of
from .tree import Attribute, Comment, ComplexAttribute, Define, Group, LibertyError, parse_floats, quote, unquote
from .twins import Replacement, TwinError, resolve

# Library attributes that the merge must find equal, beyond the thresholds
CRITERION = "vilscale_constraint_criterion"
FRACTION = "vilscale_pushout_fraction"
DIE = "vilscale_die"
TWINS = "vilscale_twins"
RANGES = {"rise_capacitance_range": "capacitance", "fall_capacitance_range": "capacitance",
          "input_voltage_range": "voltage", "output_voltage_range": "voltage"}


class MergeError(LibertyError):
    pass


def merge(first: Group, second: Group, wanted: Iterable[str] | None = None,
          refused: dict[str, str] | None = None) -> tuple[Group, list[Replacement]]:
    """Merge `second` into `first` (in place) and return it with the twin replacements made.

    `wanted` lists the cells the merged library must hold; a wanted cell that
    neither library holds is replaced by its twin or the nearest drive, and
    `refused` gives the reason a cell is missing where `signoff extract`
    refused its layout. A refused cell is left out of the merged library. Every
    check runs before `first` is changed, so a refused merge leaves it as it was.
    """
    refused = refused or {}
    wanted = None if wanted is None else list(wanted)
    unwanted = [cell for cell in refused if wanted is None or cell not in wanted]
    if unwanted:
        raise MergeError(f"refused cell {', '.join(unwanted)} is not among the wanted cells, "
                         "so nothing would replace it")
    head_1 = KitHeader.from_library(first)
    head_2 = KitHeader.from_library(second)
    _refuse_differences(first, second, head_1, head_2)

    cells_1 = cells_of(first)
    cells_2 = cells_of(second)
    both = sorted(set(cells_1) & set(cells_2))
    if both:
        where = cells_2[both[0]]
        raise MergeError(f"cell {', '.join(both)} is in both {first.name} and {second.name}", where.file, where.line)

    scales = {quantity: factor(head_2.units, quantity) / factor(head_1.units, quantity)
              for quantity in ("time", "capacitance", "voltage", "current", "leakage_power", "resistance",
                               "energy", UNITLESS)}
    derate = head_2.slew_derate_from_library / head_1.slew_derate_from_library
    carried = [group for group in second.groups()
               if group.kind == "cell" or group.kind.endswith("_template") or group.kind == "type"]
    templates_2 = {(group.kind, group.name): group for group in carried if group.kind.endswith("_template")}
    # the second header is dropped, so its defaults go onto its own cells and pins first
    _apply_defaults(second, [group for group in carried if group.kind == "cell"])
    for group in carried:
        _convert(group, scales, derate, templates_2)

    # checks and renames that touch the second library only
    added = _join_templates(first, second, carried)
    types = _new_types(first, carried)
    defines = _new_defines(first, second, carried)
    replacements = []
    if wanted is not None:
        # a refused cell's own description sets the pins and functions its replacement must have
        merged = {**cells_1, **cells_2}
        references = {cell: merged[cell] for cell in refused if cell in merged}
        try:
            replacements = resolve(wanted, merged, refused, references)
        except TwinError as error:
            if error.filename is not None or error.line is not None:
                raise
            # a wanted cell that neither library holds has no node, so the first library is named
            raise TwinError(error.message, first.file, first.line) from None

    # the first library changes from here on
    anchor = _after_header(first)
    first.children[anchor:anchor] = [*types, *added]
    position = max((index + 1 for index, child in enumerate(first.children) if type(child) is Define), default=0)
    first.children[position:position] = defines
    first.children.append(Comment(_merge_note(first.name, second.name, derate)))
    first.children.extend(group for group in carried if group.kind == "cell")
    if refused:
        first.children = [child for child in first.children
                          if not (type(child) is Group and child.kind == "cell" and child.name in refused)]
    if replacements:
        _list_twins(first, replacements)
    return first, replacements


# Library default, the pin directions it applies to (None for the cell itself), and the attribute it sets
DEFAULTS = (
    ("default_max_transition", ("input", "output", "inout"), "max_transition"),
    ("default_max_capacitance", ("output", "inout"), "max_capacitance"),
    ("default_input_pin_cap", ("input",), "capacitance"),
    ("default_output_pin_cap", ("output",), "capacitance"),
    ("default_inout_pin_cap", ("inout",), "capacitance"),
    ("default_fanout_load", ("input", "inout"), "fanout_load"),
    ("default_max_fanout", ("output", "inout"), "max_fanout"),
    ("default_cell_leakage_power", None, "cell_leakage_power"),
)


def _apply_defaults(library: Group, cells: list[Group]) -> None:
    """Write the library's defaults onto every cell and pin that has no value of its own."""
    for default, directions, name in DEFAULTS:
        node = library.attribute(default)
        if node is None:
            continue
        for cell in cells:
            if directions is None:
                targets = [cell]
            else:
                targets = [group for top in cell.groups() if top.kind in ("pin", "bus", "bundle")
                           for group in [top, *top.findall("pin")]
                           if (group.attr("direction") or "") in directions]
            for group in targets:
                if group.attribute(name) is None:
                    group.children.append(Attribute(name, node.value))


def _merge_note(first: str | None, second: str | None, derate: float) -> str:
    text = (f" Cells below merged from {second}, converted to the units and slew derate of {first} "
            f"(transitions times {derate:g}). ")
    if "*/" in text:
        # a library name holding the comment's end mark is left out, as it would end the comment early
        text = (f" Cells below merged from the second library, converted to the units and slew derate of "
                f"the first (transitions times {derate:g}). ")
    return text


def _refuse_differences(first: Group, second: Group, head_1: KitHeader, head_2: KitHeader) -> None:
    def differ(what: str, one, two, node=None) -> None:
        # the place named is the second library's, which is the one converted
        where = second if node is None else node
        raise MergeError(f"cannot merge {second.name} into {first.name}: {what} differs "
                         f"({first.name}: {one}, {second.name}: {two})", where.file, where.line)

    if head_1.delay_model != head_2.delay_model:
        differ("delay_model", head_1.delay_model, head_2.delay_model, second.attribute("delay_model"))
    for name in THRESHOLDS:
        one, two = getattr(head_1, name), getattr(head_2, name)
        if one != two:
            differ(name, one, two, second.attribute(name))

    conditions_1 = _default_conditions(first, head_1)
    conditions_2 = _default_conditions(second, head_2)
    operating = second.find("operating_conditions", conditions_2.name)
    for label, one, two, node in (
        ("nom_voltage (V)", _si(head_1.nom_voltage, head_1.units.voltage),
         _si(head_2.nom_voltage, head_2.units.voltage), second.attribute("nom_voltage")),
        ("nom_temperature (C)", head_1.nom_temperature, head_2.nom_temperature, second.attribute("nom_temperature")),
        ("nom_process", head_1.nom_process, head_2.nom_process, second.attribute("nom_process")),
        ("operating voltage (V)", _si(conditions_1.voltage, head_1.units.voltage),
         _si(conditions_2.voltage, head_2.units.voltage), operating),
        ("operating temperature (C)", conditions_1.temperature, conditions_2.temperature, operating),
        ("operating process", conditions_1.process, conditions_2.process, operating),
    ):
        if not _same(one, two):
            differ(label, _shown(one), _shown(two), node)

    for name in (CRITERION, DIE):
        one, two = first.attr(name), second.attr(name)
        if one != two:
            differ(name, _shown(one), _shown(two), second.attribute(name))

    # A pass-fail library states no push-out fraction, and one that does is not read.
    if first.attr(CRITERION) == "push_out":
        one, two = _fraction(first), _fraction(second)
        if not _same(one, two):
            differ(FRACTION, _shown(one), _shown(two), second.attribute(FRACTION) or second.attribute(CRITERION))

    voltages_1 = voltage_map_si(head_1.units, first)
    nodes = {node.strings[0]: node for node in second.complex_all("voltage_map")}
    for supply, level in voltage_map_si(head_2.units, second).items():
        if supply not in voltages_1:
            differ(f"voltage_map {supply}", "not defined", f"{_shown(level)} V", nodes[supply])
        if not math.isclose(voltages_1[supply], level, rel_tol=1e-9, abs_tol=1e-12):
            differ(f"voltage_map {supply}", f"{_shown(voltages_1[supply])} V", f"{_shown(level)} V", nodes[supply])


def _fraction(library: Group):
    """The push-out fraction a push-out library states; a missing or garbled one is an error naming it."""
    node = library.attribute(FRACTION)
    if node is None:
        where = library.attribute(CRITERION) or library
        raise MergeError(f"library {library.name} uses push_out but states no {FRACTION}", where.file, where.line)
    try:
        value = float(node.string)
    except (TypeError, ValueError):
        value = math.nan
    if not 0 < value < 1:
        raise MergeError(f"library {library.name}: {FRACTION} {node.value!r} is not a number above 0 and below 1",
                         node.file, node.line)
    return value


def _default_conditions(library: Group, head: KitHeader):
    name = head.default_operating_conditions
    if name is None:
        if len(head.operating_conditions) != 1:
            raise MergeError(f"library {head.name} names no default_operating_conditions", library.file,
                             library.line)
        return next(iter(head.operating_conditions.values()))
    return head.operating_conditions[name]


def _si(value, scale):
    return None if value is None else value * scale


def _same(one, two) -> bool:
    if one is None or two is None:
        return one is two
    return math.isclose(one, two, rel_tol=1e-9, abs_tol=1e-12)


def _shown(value) -> str:
    # 12 digits, so two values that differ by more than the 1e-9 tolerance never print alike
    if value is None:
        return "not stated"
    return f"{value:.12g}" if isinstance(value, float) else str(value)


# Conversion of the second library

def _convert(top: Group, scales: dict[str, float], derate: float, templates: dict) -> None:
    if all(value == 1.0 for value in scales.values()) and derate == 1.0:
        return
    units_differ = any(value != 1.0 for value in scales.values())
    for group in top.walk():
        table = group.complex("values") is not None
        for child in group.children:
            kind = type(child)
            if kind is Attribute:
                _convert_attribute(group, child, scales, derate, units_differ)
            elif kind is ComplexAttribute:
                if child.name in RANGES:
                    _scale(group, child, scales[RANGES[child.name]])
                elif table and child.name == "values":
                    scale = _values_scale(group, scales, units_differ)
                    if group.kind in TRANSITION_TABLES:
                        scale *= derate
                    _scale(group, child, scale)
                elif child.name.startswith("index_") and (table or group.kind.endswith("_template")):
                    _scale(group, child, _index_scale(group, child.name, scales, derate, templates))
                elif units_differ and child.name not in ("voltage_map", "capacitive_load_unit") \
                        and _numeric(child.args):
                    raise MergeError(f"cannot convert {child.name} in {group.kind} {group.name or ''}: "
                                     "its quantity is unknown", child.file, child.line)


def _convert_attribute(group: Group, node: Attribute, scales, derate, units_differ) -> None:
    try:
        quantity = attribute_quantity(group.kind, node.name)
    except LibertyError:
        if units_differ and _numeric([node.value]):
            raise MergeError(f"cannot convert {node.name} in {group.kind} {group.name or ''}: "
                             "its quantity is unknown", node.file, node.line) from None
        return
    scale = scales[quantity]
    if node.name in TRANSITION_ATTRIBUTES:
        scale *= derate
    _scale(group, node, scale)


def _scale(group: Group, node: Attribute | ComplexAttribute, scale: float) -> None:
    if scale == 1.0:
        return
    texts = node.args if type(node) is ComplexAttribute else [node.value]
    for text in texts:
        try:
            problem = scale_problem(text, scale)
        except LibertyError as error:
            problem = error.message
        if problem is not None:
            raise MergeError(f"cannot convert {node.name} in {group.kind} {group.name or ''}: {problem}",
                             node.file, node.line)
    if type(node) is ComplexAttribute:
        scale_complex(node, scale)
    else:
        scale_attribute(node, scale)


def _values_scale(group: Group, scales, units_differ) -> float:
    try:
        return scales[values_quantity(group.kind)]
    except LibertyError:
        if units_differ:
            raise MergeError(f"cannot convert the table {group.kind}: its quantity is unknown",
                             group.file, group.line) from None
        return 1.0


def _index_scale(group: Group, index: str, scales, derate, templates) -> float:
    number = index.split("_", 1)[1]
    if group.kind.endswith("_template"):
        template = group
    else:
        template = _template_of(group, templates)
    node = template.attribute(f"variable_{number}") if template is not None else None
    if node is None:
        raise MergeError(f"{group.kind} {group.name or ''} has {index} but its template names no "
                         f"variable_{number}", group.file, group.line)
    variable = node.string
    try:
        scale = scales[variable_quantity(variable)]
    except LibertyError as error:
        raise MergeError(f"cannot convert {index} of {group.kind} {group.name or ''}: {error.message}",
                         node.file, node.line) from None
    if variable in TRANSITION_VARIABLES:
        scale *= derate
    return scale


def _template_of(table: Group, templates: dict) -> Group | None:
    return templates.get((template_kind(table.kind), table.name))


def _numeric(texts) -> bool:
    try:
        for text in texts:
            parse_floats(text)
    except LibertyError:
        return False
    return True


# Joining templates, bus types and defines

def _signature(group: Group):
    """Attributes of a template or bus type, numbers compared by value and in any order."""
    entries = []
    for child in group.children:
        if type(child) is Attribute:
            entries.append((child.name, _values([child.value])))
        elif type(child) is ComplexAttribute:
            entries.append((child.name, _values(child.args)))
    return sorted(entries, key=repr)


def _values(texts) -> tuple:
    values = []
    for text in texts:
        try:
            values.append(tuple(parse_floats(text)))
        except LibertyError:
            values.append(unquote(text))
    return tuple(values)


def _join_templates(first: Group, second: Group, carried: list[Group]) -> list[Group]:
    existing = {(group.kind, group.name): group for group in first.groups() if group.kind.endswith("_template")}
    cells = [group for group in carried if group.kind == "cell"]
    added = []
    for template in [group for group in carried if group.kind.endswith("_template")]:
        key = (template.kind, template.name)
        if key in existing:
            if _signature(existing[key]) == _signature(template):
                continue
            taken = {name for kind, name in existing if kind == template.kind}
            taken |= {group.name for group in carried if group.kind == template.kind}
            suffix = 2
            while f"{template.name}_{suffix}" in taken:
                suffix += 1
            rename_template(second, template, f"{template.name}_{suffix}", cells)
        existing[(template.kind, template.name)] = template
        added.append(template)
    return added


def _new_types(first: Group, carried: list[Group]) -> list[Group]:
    """The second library's bus types that the first lacks; one of the same name must be equal."""
    types = {group.name: group for group in first.findall("type")}
    new = []
    for group in [group for group in carried if group.kind == "type"]:
        if group.name in types:
            if _signature(types[group.name]) != _signature(group):
                raise MergeError(f"bus type {group.name} differs between the libraries", group.file, group.line)
            carried.remove(group)
        else:
            types[group.name] = group
            new.append(group)
    return new


def _new_defines(first: Group, second: Group, carried: list[Group]) -> list[Define]:
    """The second library's defines; where both define a name, the first's type must fit every value."""
    known = {(define.name, define.group_kind): define for define in first.defines()}
    new = []
    for define in second.defines():
        key = (define.name, define.group_kind)
        if key in known:
            wanted = known[key].value_type
            if wanted != define.value_type:
                for top in carried:
                    for group in top.walk():
                        node = group.attribute(define.name) if group.kind == define.group_kind else None
                        if node is not None and not _fits(node.string, wanted):
                            raise MergeError(
                                f"define {define.name} of {define.group_kind} is {wanted} in {first.name} and "
                                f"{define.value_type} in {second.name}, and the value {node.value} is no {wanted}",
                                getattr(node, "file", None), node.line)
            continue
        known[key] = define
        new.append(Define(list(define.args)))
    return new


def _fits(text: str, value_type: str) -> bool:
    if value_type == "string":
        return True
    if value_type == "boolean":
        return text in ("true", "false")
    try:
        number = float(text)
    except ValueError:
        return False
    return value_type == "float" or number == int(number)


def _after_header(library: Group) -> int:
    """Index just past the library's templates, bus types and other header groups, before its first cell."""
    for index, child in enumerate(library.children):
        if type(child) is Group and child.kind == "cell":
            return index
    return len(library.children)


def _list_twins(library: Group, replacements: list[Replacement]) -> None:
    if not any(define.name == TWINS for define in library.defines()):
        position = max((index + 1 for index, child in enumerate(library.children) if type(child) is Define),
                       default=0)
        library.children.insert(position, Define([TWINS, "library", "string"]))
    text = "; ".join(f"{row.missing} by {row.replacement} ({row.rule})" for row in replacements)
    # an earlier merge's list stays in front
    earlier = library.attr(TWINS)
    if earlier:
        text = f"{earlier}; {text}"
    node = library.attribute(TWINS)
    if node is None:
        library.children.insert(_after_header(library), Attribute(TWINS, quote(text)))
    else:
        node.value = quote(text)
