// ngspice decks of the characteriser and their results

use super::logic::{Change, Logic};
use super::{Corner, LOADS_PF, SLEWS_NS};
use std::collections::BTreeMap;

/// Input edge starts here, after the operating point.
pub const EDGE_NS: f64 = 0.2;
/// Time given to the cell after the input ramp ends: a base and a share a picofarad of load.
pub const SETTLE_NS: f64 = 3.0;
pub const SETTLE_NS_PER_PF: f64 = 60.0;
/// Simulator options, as signoff's own arc runs set them.
const OPTIONS: &str = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15";
/// Written before each measure, so that a measure that failed cannot leave an earlier value.
const UNSET: &str = "1e30";

/// Full ramp of a straight input edge whose 20% to 80% time is the slew.
pub fn ramp_ns(slew_ns: f64) -> f64 {
    slew_ns / 0.6
}

/// End of a run: the edge, its ramp and the settling time for the load.
pub fn stop_ns(slew_ns: f64, load_pf: f64) -> f64 {
    EDGE_NS + ramp_ns(slew_ns) + SETTLE_NS + SETTLE_NS_PER_PF * load_pf
}

/// Node of a port in the decks.
pub fn node(logic: &Logic, port: &str) -> String {
    match port {
        "VPWR" | "VPB" => "vpwr".into(),
        "VGND" | "VNB" => "0".into(),
        p if logic.inputs.iter().any(|i| i == p) => format!("in_{}", p.to_lowercase()),
        p => format!("out_{}", p.to_lowercase()),
    }
}

fn level(v: bool, vdd: f64) -> f64 {
    if v {
        vdd
    } else {
        0.0
    }
}

/// The sweep of one pair of legal vectors, both ways, over every slew and load.
pub fn sweep(cell: &str, ports: &[String], logic: &Logic, change: &Change, corner: &Corner, netlist: &str) -> String {
    let vdd = corner.vdd;
    let mut d = format!("* switchslice characterisation: {cell} at {}\n", corner.name);
    d += &header(corner, netlist);
    d += &instance(cell, ports, logic);
    for (p, name) in logic.inputs.iter().enumerate() {
        let n = node(logic, name);
        if change.moved.contains(&p) {
            let (a, b) = (level(change.before[p], vdd), level(change.after[p], vdd));
            d += &format!("vin_{} {n} 0 pulse({a} {b} {EDGE_NS}n 10p 10p 100n 200n)\n", name.to_lowercase());
        } else {
            d += &format!("vin_{} {n} 0 dc {}\n", name.to_lowercase(), level(change.before[p], vdd));
        }
    }
    for (name, _) in &logic.outputs {
        d += &format!("cload_{} {} 0 1f\n", name.to_lowercase(), node(logic, name));
    }
    d += ".control\nset num_threads=1\nset noaskquit\n";
    let trigger = &logic.inputs[change.moved[0]];
    for (direction, (from, to)) in [(&change.before, &change.after), (&change.after, &change.before)].into_iter().enumerate() {
        for (si, slew) in SLEWS_NS.iter().enumerate() {
            let ramp = ramp_ns(*slew);
            let step = (ramp / 8.0).max(0.001);
            for &p in &change.moved {
                let (a, b) = (level(from[p], vdd), level(to[p], vdd));
                d += &format!(
                    "alter @vin_{}[pulse] = [ {a} {b} {EDGE_NS}n {ramp:.6}n {ramp:.6}n 100n 200n ]\n",
                    logic.inputs[p].to_lowercase()
                );
            }
            for (li, load) in LOADS_PF.iter().enumerate() {
                let stop = stop_ns(*slew, *load);
                for (name, _) in &logic.outputs {
                    d += &format!("alter cload_{} = {load}p\n", name.to_lowercase());
                }
                d += &format!("tran {step:.6}n {stop:.6}n 0 {:.6}n\n", 10.0 * step);
                let tag = format!("R {direction} {si} {li}");
                let edge = if to[change.moved[0]] { "rise" } else { "fall" };
                for (o, (name, _)) in logic.outputs.iter().enumerate() {
                    let (was, now) = (logic.output(o, from), logic.output(o, to));
                    if was == now {
                        continue;
                    }
                    let out = node(logic, name);
                    let way = if now { "rise" } else { "fall" };
                    let (first, second) = if now { (0.2 * vdd, 0.8 * vdd) } else { (0.8 * vdd, 0.2 * vdd) };
                    d += &format!("let delay = {UNSET}\nmeas tran delay trig v({}) val={} {edge}=1 targ v({out}) val={} {way}=LAST\n",
                        node(logic, trigger), vdd / 2.0, vdd / 2.0);
                    d += &format!("let slew = {UNSET}\nmeas tran slew trig v({out}) val={first} {way}=LAST targ v({out}) val={second} {way}=LAST\n");
                    d += &format!("echo \"{tag} delay_{name} = $&delay\"\necho \"{tag} slew_{name} = $&slew\"\n");
                }
                let end = stop - 0.001;
                d += &format!("let charge = {UNSET}\nmeas tran charge integ i(vvpwr) from=0 to={end:.6}n\n");
                d += &format!("let tail = {UNSET}\nmeas tran tail find i(vvpwr) at={end:.6}n\n");
                d += &format!("echo \"{tag} charge_VPWR = $&charge\"\necho \"{tag} tail_VPWR = $&tail\"\n");
                for &p in &change.moved {
                    let pin = logic.inputs[p].to_lowercase();
                    d += &format!("let charge = {UNSET}\nmeas tran charge integ i(vin_{pin}) from=0 to={end:.6}n\n");
                    d += &format!("echo \"{tag} charge_{} = $&charge\"\n", logic.inputs[p]);
                }
            }
        }
    }
    d += ".endc\n.end\n";
    d
}

/// Operating points at every legal vector, for leakage: the power of every source.
pub fn leakage(cell: &str, ports: &[String], logic: &Logic, vectors: &[Vec<bool>], corner: &Corner, netlist: &str) -> String {
    let vdd = corner.vdd;
    let mut d = format!("* switchslice leakage: {cell} at {}\n", corner.name);
    d += &header(corner, netlist);
    d += &instance(cell, ports, logic);
    for name in &logic.inputs {
        d += &format!("vin_{} {} 0 dc 0\n", name.to_lowercase(), node(logic, name));
    }
    d += ".control\nset num_threads=1\nset noaskquit\n";
    for (k, v) in vectors.iter().enumerate() {
        for (p, name) in logic.inputs.iter().enumerate() {
            d += &format!("alter vin_{} = {}\n", name.to_lowercase(), level(v[p], vdd));
        }
        d += "op\n";
        let mut sum = format!("-({vdd}*i(vvpwr))");
        for (p, name) in logic.inputs.iter().enumerate() {
            sum += &format!(" - ({}*i(vin_{}))", level(v[p], vdd), name.to_lowercase());
        }
        d += &format!("let power = {sum}\necho \"L {k} power = $&power\"\n");
    }
    d += ".endc\n.end\n";
    d
}

fn header(corner: &Corner, netlist: &str) -> String {
    format!(
        ".lib {} {}\n.include {netlist}\n.temp {}\n{OPTIONS}\nvvpwr vpwr 0 {}\n",
        corner.library, corner.process, corner.temp, corner.vdd
    )
}

fn instance(cell: &str, ports: &[String], logic: &Logic) -> String {
    let nodes: Vec<String> = ports.iter().map(|p| node(logic, p)).collect();
    format!("xdut {} {cell}\n", nodes.join(" "))
}

/// Figures that a deck printed, keyed by the words before the equals sign.
pub fn figures(log: &str, prefix: &str) -> Result<BTreeMap<String, f64>, String> {
    let mut out = BTreeMap::new();
    for line in log.lines() {
        let line = line.trim();
        let lower = line.to_lowercase();
        if lower.contains("failed!") || lower.starts_with("error") || lower.contains("timestep too small") || lower.contains("aborted") {
            return Err(format!("ngspice reported: {line}"));
        }
        let Some(rest) = line.strip_prefix(prefix) else { continue };
        let (key, value) = rest.split_once(" = ").ok_or(format!("cannot read the line {line:?}"))?;
        let number: f64 = value.trim().parse().map_err(|_| format!("the value of {line:?} is not a number"))?;
        if !number.is_finite() || number.abs() >= 1e29 {
            return Err(format!("{} has no measured value ({})", key.trim(), value.trim()));
        }
        if out.insert(key.trim().to_string(), number).is_some() {
            return Err(format!("{} is printed twice", key.trim()));
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn figures_are_read_and_bad_lines_refused() {
        println!("test: a deck's figures are read; a failed measure, a garbled or missing value and a twice-printed key fail");
        let good = "noise\nR 0 1 2 delay_Y = 1.5e-11\nR 0 1 2 slew_Y = 2e-11\n";
        let found = figures(good, "R ").unwrap();
        assert_eq!(found["0 1 2 delay_Y"], 1.5e-11);
        assert!(figures("meas tran delay ... failed!\n", "R ").is_err());
        assert!(figures("R 0 1 2 delay_Y = 1.5e-1x\n", "R ").is_err());
        assert!(figures("R 0 1 2 delay_Y = 1E+30\n", "R ").is_err());
        assert!(figures("R 0 1 2 delay_Y 1.5\n", "R ").is_err());
        assert!(figures("R 0 delay_Y = 1\nR 0 delay_Y = 2\n", "R ").is_err());
        assert!(figures("Error: no such vector\n", "R ").is_err());
    }
}
