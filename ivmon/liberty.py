import math

from ivmon.spice import VDD

THRESHOLDS = """    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
"""
PG_PINS = """        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
"""


class LibertyError(Exception):
    pass


def numbers(values, scale):
    for value in values:
        if value is None or not math.isfinite(value):
            raise LibertyError("a table holds a point that was not measured")
    return ", ".join(f"{value * scale:.6f}" for value in values)


def table(kind, template, rows, scale, indent=16):
    pad = " " * indent
    lines = [f'{pad}{kind} ("{template}") {{', f'{pad}    values ("{numbers(rows[0], scale)}"']
    for row in rows[1:]:
        lines[-1] += ", \\"
        lines.append(f'{pad}        "{numbers(row, scale)}"')
    lines[-1] += ");"
    lines.append(f"{pad}}}")
    return "\n".join(lines) + "\n"


def vector(kind, template, values, scale, indent=16):
    pad = " " * indent
    return f'{pad}{kind} ("{template}") {{\n{pad}    values ("{numbers(values, scale)}");\n{pad}}}\n'


def header(name, corner, process, temperature, slews, check_slews, generator):
    """Library header with the templates that every cell shares at this corner."""
    return f"""/* {name} at {corner} ({process}, {VDD:.2f} V, {temperature:g} C), written by {generator}.
   Delays and slews 50 % and 20 to 80 % of the supply, energies from the cell's supply less its
   leakage and the CV2 of a rising output's load. */
library ("{name}") {{
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0;
    nom_temperature : {temperature:.1f};
    nom_voltage : {VDD:.2f};
    default_operating_conditions : "{corner}";
    operating_conditions ("{corner}") {{
        voltage : {VDD:.2f};
        process : 1.0;
        temperature : {temperature:.1f};
        tree_type : "balanced_tree";
    }}
    voltage_map ("VPWR", {VDD:.2f});
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", {VDD:.2f});
    voltage_map ("VNB", 0.0);
{THRESHOLDS}    default_max_transition : {slews[-1] * 1e9:.6f};
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_inout_pin_cap : 0.0;
    default_fanout_load : 1.0;
    default_cell_leakage_power : 0.0;
    default_leakage_power_density : 0.0;

    lu_table_template ("check_3x3") {{
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("{numbers(check_slews, 1e9)}");
        index_2 ("{numbers(check_slews, 1e9)}");
    }}
    lu_table_template ("pulse_3") {{
        variable_1 : "related_pin_transition";
        index_1 ("{numbers(check_slews, 1e9)}");
    }}
    power_lut_template ("energy_in_7") {{
        variable_1 : "input_transition_time";
        index_1 ("{numbers(slews, 1e9)}");
    }}
"""


def templates(cell, slews, loads):
    return f"""    lu_table_template ("delay_{cell}") {{
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("{numbers(slews, 1e9)}");
        index_2 ("{numbers(loads, 1e12)}");
    }}
    power_lut_template ("energy_{cell}") {{
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("{numbers(slews, 1e9)}");
        index_2 ("{numbers(loads, 1e12)}");
    }}
"""


def when(levels):
    return "&".join(("" if level else "!") + pin for pin, level in levels.items())


def geometric_mean(values):
    if not values or min(values) <= 0:
        raise LibertyError(f"capacitances {values} are not all positive")
    return math.exp(sum(math.log(value) for value in values) / len(values))


def cell_text(result, description, area):
    """The cell group of one characterised cell."""
    name = result["cell"]
    arcs, constraints = result["arcs"], result["constraints"]
    clock = description["clock"]
    spec = description["liberty"]
    lines = [f'    cell ("{name}") {{', f"        area : {area:.4f};"]
    leakage = result["leakage"]
    lines.append(f"        cell_leakage_power : {sum(power for _, power in leakage) / len(leakage) * 1e9:.6f};")
    for levels, power in leakage:
        lines += ["        leakage_power () {", f'            when : "{when(levels)}";',
                  f"            value : {power * 1e9:.6f};", "        }"]
    for variable, next_state in spec.get("ff", {}).items():
        lines.append(f'        ff ("{variable}", "{variable}N") {{')
        lines.append(f'            clocked_on : "{clock}";')
        lines.append(f'            next_state : "{next_state}";')
        if "clear" in spec:
            lines.append(f'            clear : "{spec["clear"]}";')
        lines.append("        }")
    for variable, data in spec.get("latch", {}).items():
        lines += [f'        latch ("{variable}", "{variable}N") {{', f'            enable : "{clock}";',
                  f'            data_in : "{data}";', "        }"]
    text = "\n".join(lines) + "\n" + PG_PINS

    for pin in description["inputs"]:
        capacitance = result["capacitance"][pin]
        rise, fall = geometric_mean(capacitance["rise"]), geometric_mean(capacitance["fall"])
        text += (f'\n        pin ("{pin}") {{\n            direction : "input";\n'
                 f'            clock : "{"true" if pin == clock else "false"}";\n'
                 f"            capacitance : {geometric_mean(capacitance['rise'] + capacitance['fall']) * 1e12:.6f};\n"
                 f"            rise_capacitance : {rise * 1e12:.6f};\n"
                 f"            fall_capacitance : {fall * 1e12:.6f};\n"
                 '            related_ground_pin : "VGND";\n            related_power_pin : "VPWR";\n')
        # one group for each side state that the pin's own edges were taken in
        sides = {}
        for key, values in result["pin_power"].items():
            owner, direction, side = key.split(">", 2)
            if owner == pin:
                sides.setdefault(side, {})[direction] = values
        for side, own in sorted(sides.items()):
            text += f'            internal_power () {{\n                when : "{side}";\n'
            for direction in ("rise", "fall"):
                if own.get(direction):
                    text += vector(f"{direction}_power", "energy_in_7", own[direction], 1e12)
            text += "            }\n"
        if pin == clock and result.get("pulse"):
            text += (f'            timing () {{\n                related_pin : "{clock}";\n'
                     '                timing_type : "min_pulse_width";\n'
                     + vector("rise_constraint", "pulse_3", result["pulse"]["high"], 1e9)
                     + vector("fall_constraint", "pulse_3", result["pulse"]["low"], 1e9) + "            }\n")
        for key, tables in constraints.items():
            constrained, kind = key.split(">")
            if constrained != pin:
                continue
            text += (f'            timing () {{\n                related_pin : "{clock}";\n'
                     f'                timing_type : "{kind}";\n')
            for direction in ("rise", "fall"):
                if direction in tables:
                    text += table(f"{direction}_constraint", "check_3x3", tables[direction], 1e9)
            text += "            }\n"
        text += "        }\n"

    for output in description["outputs"]:
        function = spec["functions"][output]
        text += (f'\n        pin ("{output}") {{\n            direction : "output";\n'
                 f'            function : "{function}";\n'
                 f"            max_capacitance : {result['loads'][-1] * 1e12:.6f};\n"
                 f"            max_transition : {result['slews'][-1] * 1e9:.6f};\n"
                 '            power_down_function : "(!VPWR + VGND)";\n'
                 '            related_ground_pin : "VGND";\n            related_power_pin : "VPWR";\n')
        for related in description["inputs"]:
            found = {direction: arcs.get(f"{related}>{output}>{direction}") for direction in ("rise", "fall")}
            if not any(found.values()):
                continue
            if related == clock:
                kind, sense = "rising_edge", "non_unate"
            elif related == description.get("clear"):
                kind, sense = "clear", "positive_unate"
            else:
                kind, sense = "combinational", "non_unate"
            text += (f'            timing () {{\n                related_pin : "{related}";\n'
                     f'                timing_type : "{kind}";\n                timing_sense : "{sense}";\n')
            for direction, data in found.items():
                if data:
                    text += table(f"cell_{direction}", f"delay_{name}", data["delay"], 1e9)
                    text += table(f"{direction}_transition", f"delay_{name}", data["slew"], 1e9)
            text += "            }\n"
            powered = {direction: data for direction, data in found.items()
                       if data and all(math.isfinite(value) for row in data["energy"] for value in row)}
            if powered:
                text += f'            internal_power () {{\n                related_pin : "{related}";\n'
                for direction, data in powered.items():
                    text += table(f"{direction}_power", f"energy_{name}", data["energy"], 1e12)
                text += "            }\n"
        text += "        }\n"
    return text + "    }\n"
