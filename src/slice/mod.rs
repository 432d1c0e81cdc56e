// Slice placement and routing model

pub mod bound;
mod case;
mod decode;
mod emit;
mod grid;
mod search;
pub mod units;

pub use case::{plane, read_case};
pub use decode::{decode, decode_units};
pub use emit::{emit, emit_unit, emit_within, routed_nets, Emitted, Within};
pub use units::{Crossing, End, UnitModel};
pub use search::{search, Outcome, Record, Run, Searched};
pub use grid::{diff_span, max_width, strip, Grid, Pin, Place, Plane, Vertex, SLOTS};

use crate::circuit::{Circuit, Kind};
use crate::geom::um;
use crate::rules::*;
use crate::template::*;

pub const SEED: i64 = 1;

/// Work limit of a stage, as a multiple of its benchmark work.
pub const HEADROOM: i64 = 4;

/// Least benchmark work a limit is taken from, in thousandths of the solver's deterministic time, so
/// a stage that closes in presolve still has room for a solver that needs a little more.
pub const WORK_FLOOR: i64 = 100;

/// Where a cell module fixes a finger: its unit, its slot and, optionally, its orientation.
#[derive(Clone, Debug)]
pub struct Hint {
    pub device: String,
    pub unit: i64,
    pub slot: i64,
    pub source_left: Option<bool>,
}

/// A port's place in the pin plan: the met2 row where the tiler meets it, and its track where the
/// tiler needs one. The model chooses what the plan leaves open.
#[derive(Clone, Debug)]
pub struct PortPlan {
    pub port: String,
    pub row: i64,
    pub track: Option<i64>,
}

/// Terminals whose paths from their net's root make up the pull-up and the pull-down path.
#[derive(Clone, Debug, Default)]
pub struct Balance {
    pub up: Vec<(String, Pin)>,
    pub down: Vec<(String, Pin)>,
}

impl Balance {
    /// Every terminal named on either side.
    pub fn terminals(&self) -> impl Iterator<Item = &(String, Pin)> {
        self.up.iter().chain(self.down.iter())
    }
}

#[derive(Clone, Debug)]
pub struct SliceSpec {
    pub circuit: Circuit,
    pub units: i64,
    pub pins: Vec<PortPlan>,
    pub hints: Vec<Hint>,
    pub balance: Balance,
    /// Benchmark work of each stage, in thousandths of the solver's deterministic time; the limit is
    /// HEADROOM times it, or times WORK_FLOOR if that is more. A cell routed unit by unit names each
    /// unit's stage, as `unit1/balance`.
    pub work: Vec<(String, i64)>,
    /// The boundary plan: where each net crosses an inner unit edge.
    pub crossings: Vec<Crossing>,
}

impl SliceSpec {
    pub fn limit(&self, stage: &str) -> Result<i64, String> {
        let work = self
            .work
            .iter()
            .find(|(s, _)| s == stage)
            .map(|(_, n)| *n)
            .ok_or_else(|| format!("{}: no benchmark work for stage {stage}", self.circuit.name))?;
        Ok(HEADROOM * work.max(WORK_FLOOR))
    }
}

/// Diffusion runs that the fingers of one band need. Neighbouring fingers share a site, so a run is
/// a trail through the band's nets, of one width and at most SLOTS fingers: each connected group of
/// equally wide fingers needs a run for every two nets of odd degree.
pub fn min_runs(c: &Circuit, kind: Kind) -> i64 {
    let band: Vec<_> = c.devices.iter().filter(|d| d.kind == kind).collect();
    let mut widths: Vec<i64> = band.iter().map(|d| d.w).collect();
    widths.sort();
    widths.dedup();
    let mut runs = 0;
    for w in widths {
        let edges: Vec<(&str, &str)> = band
            .iter()
            .filter(|d| d.w == w)
            .map(|d| (d.source.as_str(), d.drain.as_str()))
            .collect();

        // join nets into components
        let mut nets: Vec<&str> = edges.iter().flat_map(|(a, b)| [*a, *b]).collect();
        nets.sort();
        nets.dedup();
        let index = |n: &str| nets.iter().position(|x| *x == n).unwrap();
        let mut parent: Vec<usize> = (0..nets.len()).collect();
        fn root(parent: &mut Vec<usize>, mut i: usize) -> usize {
            while parent[i] != i {
                parent[i] = parent[parent[i]];
                i = parent[i];
            }
            i
        }
        let mut degree = vec![0i64; nets.len()];
        for (a, b) in &edges {
            let (i, j) = (index(a), index(b));
            degree[i] += 1;
            degree[j] += 1;
            let (ri, rj) = (root(&mut parent, i), root(&mut parent, j));
            parent[ri] = rj;
        }
        let mut groups: std::collections::BTreeMap<usize, (i64, i64)> = Default::default();
        for i in 0..nets.len() {
            let r = root(&mut parent, i);
            groups.entry(r).or_default().0 += degree[i] % 2;
        }
        for (a, _) in &edges {
            let r = root(&mut parent, index(a));
            groups.entry(r).or_default().1 += 1;
        }
        for (odd, fingers) in groups.values() {
            runs += (odd / 2).max(1).max((fingers + SLOTS - 1) / SLOTS);
        }
    }
    runs
}

/// Fewest units whose bands hold the fingers: each band holds SLOTS slots, and each run after the
/// first in a band costs an empty slot.
pub fn min_units(c: &Circuit) -> i64 {
    let mut units = 1;
    for kind in [Kind::Nfet, Kind::Pfet] {
        let fingers = c.devices.iter().filter(|d| d.kind == kind).count() as i64;
        let runs = min_runs(c, kind);
        let mut k = 1;
        while fingers + (runs - k).max(0) > SLOTS * k {
            k += 1;
        }
        units = units.max(k);
    }
    units
}

/// Check the circuit and its plan against what the slice model can place.
pub fn check(spec: &SliceSpec) -> Result<(), String> {
    let c = &spec.circuit;
    c.validate()?;
    if spec.units < 1 {
        return Err(format!("{}: a cell is at least one unit tall", c.name));
    }
    let need = min_units(c);
    if need > spec.units {
        return Err(format!(
            "{}: {} units cannot hold the fingers; their count, widths and shared sites need at least {need}",
            c.name, spec.units
        ));
    }
    for d in &c.devices {
        if d.w > max_width(d.kind) {
            return Err(format!(
                "{}: {} is {} um wide, over the band's {} um",
                c.name,
                d.name,
                um(d.w),
                um(max_width(d.kind))
            ));
        }
        if d.l > 2 * (MET1_PITCH - LICON_SIZE / 2 - LICON_TO_GATE) {
            return Err(format!("{}: {} is too long for the contacted gate pitch", c.name, d.name));
        }
        strip(d.kind, d.w).map_err(|e| format!("{}: {}: {e}", c.name, d.name))?;
        for n in [&d.source, &d.drain, &d.gate] {
            if n == "VPB" || n == "VNB" {
                return Err(format!("{}: {} uses body net {n} as a terminal", c.name, d.name));
            }
        }
    }
    for h in &spec.hints {
        if !c.devices.iter().any(|d| d.name == h.device) {
            return Err(format!("{}: hint names no device {}", c.name, h.device));
        }
        if !(0..SLOTS).contains(&h.slot) || !(0..spec.units).contains(&h.unit) {
            return Err(format!("{}: hint puts {} in unit {} slot {}", c.name, h.device, h.unit, h.slot));
        }
    }

    // pin plan: one entry for each signal port, on a legal row and track
    let grid = Grid::new(spec.units);
    for p in c.signal_ports() {
        let plans: Vec<_> = spec.pins.iter().filter(|q| q.port == p.name).collect();
        if plans.len() != 1 {
            return Err(format!("{}: the pin plan holds port {} {} times", c.name, p.name, plans.len()));
        }
        let plan = plans[0];
        let tracks: Vec<i64> = match plan.track {
            Some(k) => vec![k],
            None => (0..BIT_TRACKS).collect(),
        };
        if !tracks.iter().any(|&k| grid.port_allowed((k, plan.row))) {
            return Err(format!(
                "{}: the pin plan puts {} on row {} track {:?}, where no port pad may sit",
                c.name, p.name, plan.row, plan.track
            ));
        }
    }
    for q in &spec.pins {
        if !c.signal_ports().iter().any(|p| p.name == q.port) {
            return Err(format!("{}: the pin plan names {}, which is no signal port", c.name, q.port));
        }
    }
    for (label, pin) in spec.balance.terminals() {
        if !c.devices.iter().any(|d| &d.name == label) {
            return Err(format!("{}: balance names no device {label} ({pin:?})", c.name));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::circuit::Direction;

    fn band(nfets: &[(&str, &str, i64)], pfets: usize) -> Circuit {
        let mut c = Circuit::new("probe")
            .port("A", Direction::Input)
            .port("VGND", Direction::Ground)
            .port("VNB", Direction::Ground)
            .port("VPB", Direction::Power)
            .port("VPWR", Direction::Power)
            .port("Y", Direction::Output);
        for (i, (d, s, w)) in nfets.iter().enumerate() {
            c = c.device(&format!("MN{i}"), Kind::Nfet, [d, "A", s], *w, 150);
        }
        for i in 0..pfets {
            c = c.device(&format!("MP{i}"), Kind::Pfet, ["Y", "A", "VPWR"], 840, 150);
        }
        c
    }

    const INV: (&str, &str, i64) = ("Y", "VGND", 700);

    #[test]
    fn units_by_finger_count() {
        assert_eq!(min_units(&band(&[INV; 4], 4)), 1);
        assert_eq!(min_units(&band(&[INV; 5], 4)), 2);
        assert_eq!(min_units(&band(&[INV; 4], 8)), 2);
        assert_eq!(min_units(&band(&[INV; 4], 9)), 3);
    }

    #[test]
    fn units_by_width_changes() {
        // four fingers of two widths need a gap slot in one band
        let narrow = ("Y", "VGND", 420);
        assert_eq!(min_units(&band(&[INV, narrow, INV], 1)), 1);
        assert_eq!(min_units(&band(&[INV, narrow, INV, narrow], 1)), 2);
    }

    #[test]
    fn units_by_shared_sites() {
        // a pass device and three supply-sourced fingers: four odd nets, two runs, five slots
        let mux = [("M", "A1", 520), ("MB", "VGND", 520), ("M", "VGND", 520), ("Y", "VGND", 520)];
        assert_eq!(min_runs(&band(&mux, 0), Kind::Nfet), 2);
        assert_eq!(min_units(&band(&mux, 0)), 2);

        // a series chain is one run
        let chain = [("Y", "N1", 520), ("N1", "N2", 520), ("N2", "N3", 520), ("N3", "VGND", 520)];
        assert_eq!(min_runs(&band(&chain, 0), Kind::Nfet), 1);
        assert_eq!(min_units(&band(&chain, 0)), 1);

        // three fingers of two runs fit with one gap
        let three = [("M", "A1", 520), ("MB", "VGND", 520), ("Y", "VGND", 520)];
        assert_eq!(min_runs(&band(&three, 0), Kind::Nfet), 2);
        assert_eq!(min_units(&band(&three, 0)), 1);
    }
}
