// Liberty writer

use super::logic::Sense;
use super::{Corner, LOADS_PF, SLEWS_NS};
use std::collections::BTreeMap;

pub type Table = Vec<Vec<f64>>;

/// One output edge of an arc: delay and 20% to 80% slew in ns, internal energy in pJ.
#[derive(Clone, Debug)]
pub struct Edge {
    pub delay: Table,
    pub slew: Table,
    pub energy: Table,
}

#[derive(Clone, Debug)]
pub struct ArcTables {
    pub related: String,
    pub output: String,
    pub sense: Sense,
    pub rise: Option<Edge>,
    pub fall: Option<Edge>,
}

/// Everything the Liberty file says of one cell at one corner.
#[derive(Clone, Debug)]
pub struct CellTables {
    pub name: String,
    pub area: f64,
    pub inputs: Vec<String>,
    pub functions: Vec<(String, String)>,
    pub arcs: Vec<ArcTables>,
    /// pF, by input pin
    pub capacitance: BTreeMap<String, f64>,
    /// nW, by legal input vector
    pub leakage: Vec<(Vec<bool>, f64)>,
}

pub struct Library {
    pub corner: Corner,
    pub cells: Vec<CellTables>,
}

pub fn file_name(corner: &Corner) -> String {
    format!("switchslice__{}.lib", corner.name)
}

/// Six significant digits, so that files repeat byte for byte.
pub fn number(value: f64) -> String {
    if value == 0.0 {
        return "0".into();
    }
    let text = format!("{value:.5e}");
    let (mantissa, exponent) = text.split_once('e').unwrap();
    let exponent: i32 = exponent.parse().unwrap();
    if (-4..=4).contains(&exponent) {
        let decimals = (5 - exponent).max(0) as usize;
        let plain = format!("{value:.decimals$}");
        let plain = if plain.contains('.') { plain.trim_end_matches('0').trim_end_matches('.').to_string() } else { plain };
        return plain;
    }
    format!("{mantissa}e{exponent}")
}

fn list(values: &[f64]) -> String {
    values.iter().map(|v| number(*v)).collect::<Vec<_>>().join(", ")
}

fn values(table: &Table) -> String {
    let rows: Vec<String> = table.iter().map(|row| format!("\"{}\"", list(row))).collect();
    format!("values ( \\\n{} ) ;", rows.iter().map(|r| format!("            {r}")).collect::<Vec<_>>().join(", \\\n"))
}

fn when(inputs: &[String], vector: &[bool]) -> String {
    inputs.iter().zip(vector).map(|(p, v)| if *v { p.clone() } else { format!("!{p}") }).collect::<Vec<_>>().join("&")
}

pub fn write(library: &Library) -> String {
    let c = &library.corner;
    let mut t = String::new();
    t += &format!(
        "/* switchslice library at {name}, written by switchslice char from ngspice runs on the netlists that\n   \
         signoff extract writes; do not edit, run switchslice char again */\n",
        name = c.name
    );
    t += &format!("library (switchslice__{}) {{\n", c.name);
    t += "  technology (cmos) ;\n  delay_model : table_lookup ;\n";
    t += "  time_unit : \"1ns\" ;\n  voltage_unit : \"1V\" ;\n  current_unit : \"1mA\" ;\n";
    t += "  pulling_resistance_unit : \"1kohm\" ;\n  leakage_power_unit : \"1nW\" ;\n  capacitive_load_unit (1, pf) ;\n";
    t += &format!("  nom_process : 1 ;\n  nom_voltage : {} ;\n  nom_temperature : {} ;\n", number(c.vdd), number(c.temp));
    t += &format!(
        "  operating_conditions ({}) {{\n    process : 1 ;\n    voltage : {} ;\n    temperature : {} ;\n  }}\n  default_operating_conditions : {} ;\n",
        c.name, number(c.vdd), number(c.temp), c.name
    );
    for edge in ["rise", "fall"] {
        t += &format!("  input_threshold_pct_{edge} : 50 ;\n  output_threshold_pct_{edge} : 50 ;\n");
        t += &format!("  slew_lower_threshold_pct_{edge} : 20 ;\n  slew_upper_threshold_pct_{edge} : 80 ;\n");
    }
    t += "  slew_derate_from_library : 1 ;\n";
    t += &format!(
        "  lu_table_template (delay_template) {{\n    variable_1 : input_net_transition ;\n    variable_2 : total_output_net_capacitance ;\n    index_1 (\"{}\") ;\n    index_2 (\"{}\") ;\n  }}\n",
        list(&SLEWS_NS), list(&LOADS_PF)
    );
    t += &format!(
        "  power_lut_template (energy_template) {{\n    variable_1 : input_transition_time ;\n    variable_2 : total_output_net_capacitance ;\n    index_1 (\"{}\") ;\n    index_2 (\"{}\") ;\n  }}\n",
        list(&SLEWS_NS), list(&LOADS_PF)
    );
    for cell in &library.cells {
        t += &write_cell(cell);
    }
    t += "}\n";
    t
}

fn write_cell(cell: &CellTables) -> String {
    let mut t = format!("  cell ({}) {{\n    area : {} ;\n", cell.name, number(cell.area));
    let mean = cell.leakage.iter().map(|(_, w)| w).sum::<f64>() / cell.leakage.len().max(1) as f64;
    t += &format!("    cell_leakage_power : {} ;\n", number(mean));
    for (vector, watts) in &cell.leakage {
        t += &format!("    leakage_power () {{\n      when : \"{}\" ;\n      value : {} ;\n    }}\n", when(&cell.inputs, vector), number(*watts));
    }
    for (pin, kind) in [("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell")] {
        t += &format!("    pg_pin ({pin}) {{\n      pg_type : {kind} ;\n      voltage_name : {pin} ;\n    }}\n");
    }
    for pin in &cell.inputs {
        let farads = cell.capacitance.get(pin).copied().unwrap_or(0.0);
        t += &format!(
            "    pin ({pin}) {{\n      direction : input ;\n      capacitance : {} ;\n      related_power_pin : VPWR ;\n      related_ground_pin : VGND ;\n    }}\n",
            number(farads)
        );
    }
    for (output, function) in &cell.functions {
        t += &format!("    pin ({output}) {{\n      direction : output ;\n      function : \"{function}\" ;\n");
        t += &format!("      max_capacitance : {} ;\n", number(LOADS_PF[LOADS_PF.len() - 1]));
        t += "      related_power_pin : VPWR ;\n      related_ground_pin : VGND ;\n";
        for arc in cell.arcs.iter().filter(|a| &a.output == output) {
            t += &format!("      timing () {{\n        related_pin : \"{}\" ;\n        timing_sense : {} ;\n", arc.related, arc.sense.liberty());
            for (edge, found) in [("rise", &arc.rise), ("fall", &arc.fall)] {
                if let Some(e) = found {
                    t += &format!("        cell_{edge} (delay_template) {{\n          {}\n        }}\n", values(&e.delay));
                    t += &format!("        {edge}_transition (delay_template) {{\n          {}\n        }}\n", values(&e.slew));
                }
            }
            t += "      }\n";
            t += &format!("      internal_power () {{\n        related_pin : \"{}\" ;\n", arc.related);
            for (edge, found) in [("rise", &arc.rise), ("fall", &arc.fall)] {
                if let Some(e) = found {
                    t += &format!("        {edge}_power (energy_template) {{\n          {}\n        }}\n", values(&e.energy));
                }
            }
            t += "      }\n";
        }
        t += "    }\n";
    }
    t += "  }\n";
    t
}

/// A Verilog delay of an arc: each edge's delay at the middle of its table, in ns.
pub fn specify_delays(arc: &ArcTables) -> (f64, f64) {
    let mid = |e: &Option<Edge>| e.as_ref().map(|e| e.delay[SLEWS_NS.len() / 2][LOADS_PF.len() / 2]);
    let rise = mid(&arc.rise);
    let fall = mid(&arc.fall);
    (rise.or(fall).unwrap_or(0.0), fall.or(rise).unwrap_or(0.0))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_keep_six_digits() {
        println!("test: Liberty numbers keep six significant digits, plain or with an exponent");
        assert_eq!(number(0.0123456789), "0.0123457");
        assert_eq!(number(1.8), "1.8");
        assert_eq!(number(25.0), "25");
        assert_eq!(number(-40.0), "-40");
        assert_eq!(number(1.23456789e-7), "1.23457e-7");
        assert_eq!(number(0.0), "0");
    }
}
