"""Assembly of our Liberty library from the measured figures.

The header takes the kit's conventions for the library (units, thresholds,
slew derate, operating-condition names), read through our own reader, and
every number below it comes from our runs, converted from SI with the units
that the reader found. Tables are written on their own index, and each size
gets a template of its own.
"""

from vilscale.char.cells import SUPPLIES
from vilscale.liberty.tree import Attribute, ComplexAttribute, Define, Group, float_list, format_number, quote

HEADER_ATTRIBUTES = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
    "leakage_power_unit", "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
DEFINES = (
    ("vilscale_run", "library", "string"),
    ("vilscale_kit_header", "library", "string"),
    ("vilscale_constraint_criterion", "library", "string"),
)


class LibraryError(Exception):
    pass


def header_nodes(kit_tree):
    """The kit header's unit, threshold and derate attributes, in our order."""
    nodes = []
    for name in HEADER_ATTRIBUTES:
        attribute = kit_tree.attribute(name)
        if attribute is None and name == "slew_derate_from_library":
            continue
        if attribute is None:
            raise LibertyHeaderMissing(name)
        nodes.append(Attribute(name, attribute.value))
    load_unit = kit_tree.complex("capacitive_load_unit")
    if load_unit is None:
        raise LibertyHeaderMissing("capacitive_load_unit")
    nodes.insert(6, ComplexAttribute("capacitive_load_unit", load_unit.args))
    return nodes


class LibertyHeaderMissing(LibraryError):
    def __init__(self, name):
        super().__init__(f"the kit header has no {name}")


class Writer:
    def __init__(self, name, corner, units, kit_tree, kit_path, run, criterion="pass_fail"):
        self.units = units
        self.corner = corner
        self.templates = {}
        self.library = Group("library", [quote(name)])
        add = self.library.append
        for define in DEFINES:
            add(Define(list(define)))
        add(ComplexAttribute("technology", ["cmos"]))
        for node in header_nodes(kit_tree):
            add(node)
        add(Attribute("nom_process", format_number(1.0)))
        add(Attribute("nom_voltage", format_number(corner.vdd)))
        add(Attribute("nom_temperature", format_number(corner.temp)))
        add(Attribute("default_operating_conditions", quote(corner.name)))
        add(Attribute.quoted("vilscale_run", run))
        add(Attribute.quoted("vilscale_kit_header", str(kit_path)))
        add(Attribute.quoted("vilscale_constraint_criterion", criterion))
        add(Group("operating_conditions", [quote(corner.name)], [
            Attribute("process", format_number(1.0)),
            Attribute("voltage", format_number(corner.vdd)),
            Attribute("temperature", format_number(corner.temp)),
            Attribute("tree_type", quote("balanced_tree")),
        ]))
        for supply, level in (("VPWR", corner.vdd), ("VGND", 0.0), ("VPB", corner.vdd), ("VNB", 0.0)):
            add(ComplexAttribute("voltage_map", [supply, format_number(level)]))
        self.template_anchor = len(self.library.children)

    # units

    def time(self, seconds):
        return seconds / self.units.time

    def capacitance(self, farads):
        return farads / self.units.capacitance

    # templates

    def template(self, kind, rows, columns=None):
        if kind == "delay":
            name = f"vilscale_delay_{rows}x{columns}"
            variables = ("input_net_transition", "total_output_net_capacitance")
        elif kind == "constraint":
            name = f"vilscale_constraint_{rows}x{columns}"
            variables = ("related_pin_transition", "constrained_pin_transition")
        else:
            raise LibraryError(f"unknown template kind {kind}")
        if name not in self.templates:
            group = Group("lu_table_template", [name], [
                Attribute("variable_1", variables[0]),
                Attribute("variable_2", variables[1]),
                ComplexAttribute("index_1", [float_list(range(1, rows + 1))]),
                ComplexAttribute("index_2", [float_list(range(1, columns + 1))]),
            ])
            self.library.children.insert(self.template_anchor + len(self.templates), group)
            self.templates[name] = group
        return name

    def table(self, kind, name, index_1, index_2, values):
        values = [list(row) for row in values]
        if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
            raise LibraryError(f"{name}: table shape does not match its index")
        template = self.template(kind, len(index_1), len(index_2))
        return Group(name, [template], [
            ComplexAttribute("index_1", [float_list(index_1)]),
            ComplexAttribute("index_2", [float_list(index_2)]),
            ComplexAttribute("values", [float_list(row) for row in values]),
        ])

    # cells

    def add_cell(self, cell, area, capacitance, arcs, constraints, max_transition, max_capacitance):
        group = Group("cell", [quote(cell.name)], [Attribute("area", format_number(area))])
        for supply, kind in SUPPLIES.items():
            group.append(Group("pg_pin", [quote(supply)], [
                Attribute("pg_type", kind),
                Attribute("voltage_name", quote(supply)),
            ]))
        if cell.flop:
            flop = cell.flop
            body = [Attribute("clocked_on", quote(flop.clocked_on)), Attribute("next_state", quote(flop.next_state))]
            if flop.clear:
                body.append(Attribute("clear", quote(flop.clear)))
            if flop.preset:
                body.append(Attribute("preset", quote(flop.preset)))
            group.append(Group("ff", [quote("IQ"), quote("IQ_N")], body))

        for pin in cell.inputs:
            rise, fall = capacitance[pin]
            body = [
                Attribute("direction", "input"),
                Attribute("capacitance", format_number(self.capacitance(max(rise, fall)))),
                Attribute("rise_capacitance", format_number(self.capacitance(rise))),
                Attribute("fall_capacitance", format_number(self.capacitance(fall))),
                Attribute("max_transition", format_number(self.time(max_transition))),
                Attribute("related_power_pin", quote("VPWR")),
                Attribute("related_ground_pin", quote("VGND")),
            ]
            if pin in cell.clocks:
                body.insert(1, Attribute("clock", "true"))
            for key, result in constraints.items():
                constrained, related, timing_type = key
                if constrained != pin:
                    continue
                timing = Group("timing", [], [
                    Attribute("related_pin", quote(related)),
                    Attribute("timing_type", timing_type),
                ])
                for edge in ("rise", "fall"):
                    table = result[edge]
                    timing.append(self.table(
                        "constraint", f"{edge}_constraint",
                        [self.time(value) for value in table["index_1"]],
                        [self.time(value) for value in table["index_2"]],
                        [[self.time(value) for value in row] for row in table["values"]],
                    ))
                body.append(timing)
            group.append(Group("pin", [quote(pin)], body))

        for output, function in cell.outputs.items():
            body = [
                Attribute("direction", "output"),
                Attribute("function", quote(function)),
                Attribute("max_capacitance", format_number(self.capacitance(max_capacitance[output]))),
                Attribute("max_transition", format_number(self.time(max_transition))),
                Attribute("related_power_pin", quote("VPWR")),
                Attribute("related_ground_pin", quote("VGND")),
            ]
            for arc, result in arcs:
                if arc.output != output:
                    continue
                timing = Group("timing", [], [Attribute("related_pin", quote(arc.related))])
                timing.append(Attribute("timing_sense", arc.timing_sense))
                timing.append(Attribute("timing_type", arc.timing_type))
                slews = [self.time(value) for value in result.slews]
                loads = [self.capacitance(value) for value in result.loads]
                for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    values = [[self.time(value) for value in row] for row in result.table(name)]
                    timing.append(self.table("delay", name, slews, loads, values))
                body.append(timing)
            group.append(Group("pin", [quote(output)], body))
        self.library.append(group)
        return group
