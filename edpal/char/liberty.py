"""Liberty writer"""

from edpal.cell import load_cell
from edpal.tech import HEIGHT

from . import waveform as driver

THRESHOLDS = {
    "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
}
DRIVER_NAME = "edpal_inv_1_edge"


class LibertyError(Exception):
    pass


def _num(value):
    return f"{value:.7g}"


def _list(values):
    return '"' + ", ".join(_num(value) for value in values) + '"'


def _table(name, template, table, slews, loads, indent):
    pad = " " * indent
    rows = ", \\\n".join(f"{pad}    {_list(row)}" for row in table.values)
    return [
        f"{pad}{name} ({template}) {{",
        f"{pad}  index_1 ({_list(slews)});",
        f"{pad}  index_2 ({_list(loads)});",
        f"{pad}  values ( \\",
        rows + ");",
        f"{pad}}}",
    ]


def area_um2(cell_name):
    return load_cell(cell_name).width * HEIGHT / 1e6


def _when(state):
    terms = [name if level else f"!{name}" for name, level in state.items()]
    return "&".join(terms)


def _swing_name(cell_name, output):
    return f"{cell_name}_{output}_swing"


def swing_groups(corner, results):
    """output_voltage groups of every output that states its levels"""
    lines = []
    for result in sorted(results, key=lambda r: r.cell.name):
        cell = result.cell
        for output in cell.outputs:
            if output not in cell.levels:
                continue
            lines += [
                f"  output_voltage ({_swing_name(cell.name, output)}) {{",
                f"    vol : {_num(cell.highest_low(output, corner.vdd))};",
                f"    voh : {_num(cell.lowest_high(output, corner.vdd))};",
                "    vomin : 0;",
                f"    vomax : {_num(corner.vdd)};",
                "  }",
            ]
    return lines


def _max_capacitance(result, output):
    """Largest table load, cut by the stated-driver bench and by the loads at which stated levels are reached"""
    limits = [result.loads[-1]]
    for source in (result.max_capacitance, result.swing_limit):
        if output in source:
            limits.append(result.loads[0] if source[output] is None else source[output])
    return min(limits)


def cell_group(result):
    cell = result.cell
    lines = [f"  cell ({cell.name}) {{", f"    area : {_num(area_um2(cell.name))};"]
    powers = [power * 1e9 for _, power in result.leakage]
    lines.append(f"    cell_leakage_power : {_num(sum(powers) / len(powers))};")
    if cell.welltap:
        lines += ["    is_tap_cell : true;", "    dont_use : true;"]
    elif cell.dont_use:
        # placed only as a GDI pair by the project's own map, never by a mapper's choice
        lines.append("    dont_use : true;")
    for state, power in result.leakage:
        if state:
            lines += ["    leakage_power () {", f'      when : "{_when(state)}";',
                      f"      value : {_num(power * 1e9)};", "    }"]
    lines += [
        "    pg_pin (VGND) {", "      pg_type : primary_ground;", "      voltage_name : VGND;", "    }",
        "    pg_pin (VPWR) {", "      pg_type : primary_power;", "      voltage_name : VPWR;", "    }",
    ]
    if cell.inputs or cell.outputs:
        lines += [
            "    pg_pin (VNB) {", "      pg_type : pwell;", "      physical_connection : device_layer;",
            "      voltage_name : VNB;", "    }",
            "    pg_pin (VPB) {", "      pg_type : nwell;", "      physical_connection : device_layer;",
            "      voltage_name : VPB;", "    }",
        ]
    for pin in cell.inputs:
        cap = result.caps.get(pin)
        if cap is None:
            raise LibertyError(f"{cell.name}: no capacitance of input {pin}")
        lines += [
            f"    pin ({pin}) {{",
            "      direction : input;",
            f"      capacitance : {_num(max(cap.rise, cap.fall) * 1e12)};",
            f"      rise_capacitance : {_num(cap.rise * 1e12)};",
            f"      fall_capacitance : {_num(cap.fall * 1e12)};",
            f"      max_transition : {_num(result.slews[-1])};",
            "      related_power_pin : VPWR;",
            "      related_ground_pin : VGND;",
            f"      driver_waveform_rise : {DRIVER_NAME};",
            f"      driver_waveform_fall : {DRIVER_NAME};",
            "    }",
        ]
    for output in cell.outputs:
        lines += [
            f"    pin ({output}) {{",
            "      direction : output;",
            f'      function : "{cell.function[output]}";',
        ]
        if output in cell.levels:
            lines.append(f"      output_voltage : {_swing_name(cell.name, output)};")
        lines += [
            f"      max_capacitance : {_num(_max_capacitance(result, output))};",
            "      related_power_pin : VPWR;",
            "      related_ground_pin : VGND;",
        ]
        for (pin, arc_output, when), arc in result.arcs.items():
            if arc_output != output:
                continue
            lines += ["      timing () {", f"        related_pin : {pin};"]
            if when:
                lines.append(f'        when : "{when}";')
            lines += [f"        timing_sense : {arc.sense};", "        timing_type : combinational;"]
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += _table(name, "delay_7x7", getattr(arc, name), result.slews, result.loads, 8)
            lines.append("      }")
        for (pin, arc_output), power in result.power.items():
            if arc_output != output:
                continue
            lines += ["      internal_power () {", f"        related_pin : {pin};"]
            for name in ("rise_power", "fall_power"):
                lines += _table(name, "energy_7x7", getattr(power, name), result.slews, result.loads, 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def library(corner, results, pairs):
    """Whole Liberty text of one corner"""
    slews = results[0].slews if results else ()
    loads = next((r.loads for r in results if r.arcs), results[0].loads if results else ())
    shares = [share for _, share in pairs]
    unit = driver.span(pairs)
    waveform_rows = [[time * slew / unit for time, _ in pairs] for slew in slews]
    lines = [
        f"/* edpal__{corner.name}: written by make lib (edpal.char.run) from the extracted netlists */",
        f"library (edpal__{corner.name}) {{",
        "  technology (cmos);",
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1nW";',
        "  capacitive_load_unit (1, pf);",
        "  slew_derate_from_library : 1;",
    ]
    lines += [f"  {name} : {value};" for name, value in THRESHOLDS.items()]
    lines += [
        f"  nom_process : 1;",
        f"  nom_temperature : {_num(corner.temp)};",
        f"  nom_voltage : {_num(corner.vdd)};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {_num(corner.temp)};",
        f"    voltage : {_num(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        f"  voltage_map (VPWR, {_num(corner.vdd)});",
        f"  voltage_map (VPB, {_num(corner.vdd)});",
        "  voltage_map (VGND, 0);",
        "  voltage_map (VNB, 0);",
        "  lu_table_template (delay_7x7) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_list(slews)});",
        f"    index_2 ({_list(loads)});",
        "  }",
        "  power_lut_template (energy_7x7) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_list(slews)});",
        f"    index_2 ({_list(loads)});",
        "  }",
        "  lu_table_template (driver_waveform_template) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : normalized_voltage;",
        f"    index_1 ({_list(slews)});",
        f"    index_2 ({_list(shares)});",
        "  }",
        "  normalized_driver_waveform (driver_waveform_template) {",
        f"    driver_waveform_name : {DRIVER_NAME};",
        f"    index_1 ({_list(slews)});",
        f"    index_2 ({_list(shares)});",
        "    values ( \\",
        ", \\\n".join(f"      {_list(row)}" for row in waveform_rows) + ");",
        "  }",
    ]
    lines += swing_groups(corner, results)
    for result in sorted(results, key=lambda r: r.cell.name):
        lines += cell_group(result)
    lines += ["}", ""]
    return "\n".join(lines)
