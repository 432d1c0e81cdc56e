// Placement search and routing lower bounds

use super::grid::{Grid, Pin, Place, Plane, Vertex, SLOTS};
use super::units::End;
use super::SliceSpec;
use crate::circuit::Device;
use crate::template::*;
use std::collections::{BTreeMap, BinaryHeap, HashMap};
use std::cmp::Reverse;

/// Terminals of a net that the search bounds it over before the last finger is placed.
pub const INNER_TERMINALS: usize = 4;

/// Length weight of a wire edge and of an mcon, as in the length stage.
pub const EDGE: i64 = MET1_PITCH;
pub const CONTACT: i64 = 1;

/// One node of a net's routing graph: a plane and a vertex.
type Node = (Plane, Vertex);

/// The routing graph that one net may use, as the model states it.
pub struct NetGraph {
    pub net: String,
    nodes: Vec<Node>,
    index: HashMap<Node, usize>,
    /// Neighbours of each node, with the length weight of the wire or contact.
    adjacent: Vec<Vec<(usize, i64)>>,
    /// Nodes of the net's root: its rail, or its port pads on the pin plan.
    pub root: Vec<usize>,
}

impl NetGraph {
    pub fn new(grid: &Grid, spec: &SliceSpec, net: &str, ends: &[End]) -> NetGraph {
        let mut nodes = Vec::new();
        let is_end = |plane: Plane, v: Vertex| ends.iter().any(|e| e.net == net && e.plane == plane && e.at == v);
        for v in grid.vertices() {
            for plane in [Plane::Li, Plane::M1] {
                if grid.allowed(plane, v, net) || grid.is_rail(plane, v) == Some(net) || is_end(plane, v) {
                    nodes.push((plane, v));
                }
            }
        }
        let index: HashMap<Node, usize> = nodes.iter().enumerate().map(|(i, n)| (*n, i)).collect();
        let mut adjacent = vec![Vec::new(); nodes.len()];
        let mut join = |a: Node, b: Node, w: i64| {
            if let (Some(&i), Some(&j)) = (index.get(&a), index.get(&b)) {
                adjacent[i].push((j, w));
                adjacent[j].push((i, w));
            }
        };
        // the rail itself joins its vertices at no cost
        for (a, b) in grid.edges() {
            for plane in [Plane::Li, Plane::M1] {
                if !grid.wire_allowed(plane, a, b) {
                    continue;
                }
                let rail = grid.is_rail(plane, a).is_some() && grid.is_rail(plane, b).is_some();
                join((plane, a), (plane, b), if rail { 0 } else { EDGE });
            }
        }
        for v in grid.vertices() {
            if grid.mcon_allowed(v) {
                join((Plane::Li, v), (Plane::M1, v), CONTACT);
            }
        }

        // rail vertices, or port pads on the plan
        let mut root = Vec::new();
        for (i, (plane, v)) in nodes.iter().enumerate() {
            if *plane != Plane::M1 {
                continue;
            }
            if grid.is_rail(Plane::M1, *v) == Some(net) {
                root.push(i);
            }
            if let Some(plan) = spec.pins.iter().find(|p| p.port == net) {
                if v.1 == plan.row && plan.track.map_or(true, |k| k == v.0) && grid.port_allowed(*v) {
                    root.push(i);
                }
            }
        }
        // an end that feeds the unit joins the rail at no cost, as the rail's own vertices do, so
        // that terminals hanging from either are counted as one tree
        let mut adjacent = adjacent;
        for e in ends.iter().filter(|e| e.net == net && e.feeds) {
            let Some(&i) = index.get(&(e.plane, e.at)) else { continue };
            if let Some(&r) = root.first() {
                adjacent[i].push((r, 0));
                adjacent[r].push((i, 0));
            }
            root.push(i);
        }
        NetGraph { net: net.to_string(), nodes, index, adjacent, root }
    }

    pub fn node(&self, plane: Plane, v: Vertex) -> Option<usize> {
        self.index.get(&(plane, v)).copied()
    }

    pub fn len(&self) -> usize {
        self.nodes.len()
    }

    pub fn is_empty(&self) -> bool {
        self.nodes.is_empty()
    }

    pub fn at(&self, i: usize) -> Node {
        self.nodes[i]
    }

    /// Least weight of a connected subgraph that touches every group, and, for every node, the least
    /// weight of one that touches every group and that node (Dreyfus and Wagner, over groups).
    /// Edges between two nodes of the same group's strip weigh nothing, because the strip is drawn
    /// with the terminal and counted apart.
    pub fn steiner(&self, groups: &[Vec<usize>], free: &[(usize, usize)]) -> (i64, Vec<i64>) {
        let n = self.nodes.len();
        let k = groups.len();
        let inf = i64::MAX / 4;
        if k == 0 {
            return (0, vec![0; n]);
        }
        let is_free = |a: usize, b: usize| free.iter().any(|&(x, y)| (x == a && y == b) || (x == b && y == a));
        let weight: Vec<Vec<(usize, i64)>> = (0..n)
            .map(|a| self.adjacent[a].iter().map(|&(b, w)| (b, if is_free(a, b) { 0 } else { w })).collect())
            .collect();
        let full = (1usize << k) - 1;
        let mut dp = vec![vec![inf; n]; full + 1];
        for (g, members) in groups.iter().enumerate() {
            for &v in members {
                dp[1 << g][v] = 0;
            }
        }
        for mask in 1..=full {
            if mask.count_ones() > 1 {
                let low = mask & mask.wrapping_neg();
                let mut sub = (mask - 1) & mask;
                while sub > 0 {
                    if sub & low != 0 {
                        let other = mask ^ sub;
                        for v in 0..n {
                            let c = dp[sub][v] + dp[other][v];
                            if c < dp[mask][v] {
                                dp[mask][v] = c;
                            }
                        }
                    }
                    sub = (sub - 1) & mask;
                }
            }

            // spread the trees along the edges
            let row = &mut dp[mask];
            let mut heap: BinaryHeap<Reverse<(i64, usize)>> =
                (0..n).filter(|&v| row[v] < inf).map(|v| Reverse((row[v], v))).collect();
            while let Some(Reverse((d, v))) = heap.pop() {
                if d > row[v] {
                    continue;
                }
                for &(u, w) in &weight[v] {
                    if d + w < row[u] {
                        row[u] = d + w;
                        heap.push(Reverse((d + w, u)));
                    }
                }
            }
        }
        let best = dp[full].iter().copied().min().unwrap_or(inf);
        (best, dp.swap_remove(full))
    }
}

/// A terminal of a net at one placement: its li1 nodes, with its strip's edges.
struct Group {
    nodes: Vec<usize>,
    strip: Vec<(usize, usize)>,
    vertices: Vec<Vertex>,
}

/// Lower bound of the length stage for a placement, with each net's share, and the least weight of
/// a tree of each net through each node.
pub struct Bound {
    pub total: i64,
    pub strips: i64,
    pub nets: Vec<(String, i64, Vec<i64>)>,
}

pub struct Router<'a> {
    pub spec: &'a SliceSpec,
    pub grid: Grid,
    pub graphs: Vec<NetGraph>,
    /// Ends of the crossings of a unit model, each a terminal of its net.
    ends: Vec<End>,
    cache: HashMap<(usize, Vec<Vec<Vertex>>), i64>,
    /// Vertex lists of terminals by number, and bounds by the numbers of a net's terminals.
    lists: Vec<Vec<Vertex>>,
    numbers: HashMap<Vec<Vertex>, u32>,
    by_number: HashMap<(usize, Vec<u32>), i64>,
}

impl<'a> Router<'a> {
    pub fn new(spec: &'a SliceSpec, nets: &[String]) -> Router<'a> {
        Router::with_ends(spec, nets, &[])
    }

    /// The router of a unit model, whose crossings end on its edge rows.
    pub fn with_ends(spec: &'a SliceSpec, nets: &[String], ends: &[End]) -> Router<'a> {
        let grid = Grid::new(spec.units);
        let graphs = nets.iter().map(|n| NetGraph::new(&grid, spec, n, ends)).collect();
        Router {
            spec,
            grid,
            graphs,
            ends: ends.to_vec(),
            cache: HashMap::new(),
            lists: Vec::new(),
            numbers: HashMap::new(),
            by_number: HashMap::new(),
        }
    }

    fn groups(&self, g: usize, placed: &[(&Device, Place)]) -> Vec<Group> {
        let graph = &self.graphs[g];
        let mut out: Vec<Group> = Vec::new();
        for (d, at) in placed {
            for pin in Pin::ALL {
                if pin.net(d) != graph.net {
                    continue;
                }
                let vertices = self.grid.terminal_vertices(d, pin, *at);
                if out.iter().any(|x| x.vertices == vertices) {
                    continue;
                }
                let nodes: Vec<usize> = vertices.iter().filter_map(|v| graph.node(Plane::Li, *v)).collect();
                let strip = nodes.windows(2).map(|p| (p[0], p[1])).collect();
                out.push(Group { nodes, strip, vertices });
            }
        }
        for e in self.ends.iter().filter(|e| e.net == graph.net && !e.feeds) {
            let nodes = graph.node(e.plane, e.at).into_iter().collect();
            out.push(Group { nodes, strip: Vec::new(), vertices: vec![e.at] });
        }
        out
    }

    /// Least tree weight of one net over the terminals placed so far and its root.
    pub fn net_bound(&mut self, g: usize, placed: &[(&Device, Place)]) -> i64 {
        let key: Vec<Vec<Vertex>> = self.groups(g, placed).into_iter().map(|x| x.vertices).collect();
        self.cost_of(g, key)
    }

    /// Least tree weight of one net over terminals on these vertex lists and its root.
    pub fn cost_of(&mut self, g: usize, mut key: Vec<Vec<Vertex>>) -> i64 {
        key.sort();
        key.dedup();
        if let Some(&c) = self.cache.get(&(g, key.clone())) {
            return c;
        }
        let graph = &self.graphs[g];
        let mut sets: Vec<Vec<usize>> = Vec::new();
        let mut free = Vec::new();
        for vertices in &key {
            let nodes: Vec<usize> = vertices.iter().filter_map(|v| graph.node(Plane::Li, *v)).collect();
            free.extend(nodes.windows(2).map(|p| (p[0], p[1])));
            sets.push(nodes);
        }
        if !graph.root.is_empty() {
            sets.push(graph.root.clone());
        }
        let c = if sets.len() < 2 { 0 } else { graph.steiner(&sets, &free).0 };
        self.cache.insert((g, key), c);
        c
    }

    /// The number of a terminal's vertex list.
    fn number(&mut self, vertices: &[Vertex]) -> u32 {
        if let Some(&n) = self.numbers.get(vertices) {
            return n;
        }
        let n = self.lists.len() as u32;
        self.lists.push(vertices.to_vec());
        self.numbers.insert(vertices.to_vec(), n);
        n
    }

    /// Least tree weight of one net over numbered terminals and its root.
    fn cost_by_number(&mut self, g: usize, mut key: Vec<u32>) -> i64 {
        key.sort_unstable();
        key.dedup();
        if let Some(&c) = self.by_number.get(&(g, key.clone())) {
            return c;
        }
        let lists = key.iter().map(|&n| self.lists[n as usize].clone()).collect();
        let c = self.cost_of(g, lists);
        self.by_number.insert((g, key), c);
        c
    }

    /// Pins of a finger at a place: each with its net's index and its li1 vertices.
    fn pins(&self, d: &Device, at: Place) -> Vec<(usize, Vec<Vertex>)> {
        Pin::ALL
            .iter()
            .filter_map(|&pin| {
                let g = self.graphs.iter().position(|x| x.net == pin.net(d))?;
                Some((g, self.grid.terminal_vertices(d, pin, at)))
            })
            .collect()
    }

    /// Edges of the strips that the placed terminals draw, each counted once a net.
    pub fn strip_weight(&self, placed: &[(&Device, Place)]) -> i64 {
        let mut edges = std::collections::BTreeSet::new();
        for (d, at) in placed {
            for pin in Pin::ALL {
                let vs = self.grid.terminal_vertices(d, pin, *at);
                for p in vs.windows(2) {
                    edges.insert((pin.net(d).to_string(), p[0], p[1]));
                }
            }
        }
        edges.len() as i64 * EDGE
    }

    pub fn bound(&mut self, placed: &[(&Device, Place)]) -> i64 {
        let mut total = self.strip_weight(placed);
        for g in 0..self.graphs.len() {
            total += self.net_bound(g, placed);
        }
        total
    }

    /// Full bound of a complete placement, with each net's tree weight through every node.
    pub fn detail(&self, placed: &[(&Device, Place)]) -> Bound {
        let strips = self.strip_weight(placed);
        let mut nets = Vec::new();
        let mut total = strips;
        for (g, graph) in self.graphs.iter().enumerate() {
            let groups = self.groups(g, placed);
            let mut sets: Vec<Vec<usize>> = groups.iter().map(|x| x.nodes.clone()).collect();
            if !graph.root.is_empty() {
                sets.push(graph.root.clone());
            }
            let free: Vec<(usize, usize)> = groups.iter().flat_map(|x| x.strip.clone()).collect();
            let (c, through) = if sets.len() < 2 {
                // a single terminal: any other node costs its distance
                let (_, through) = graph.steiner(&sets, &free);
                (0, through)
            } else {
                graph.steiner(&sets, &free)
            };
            total += c;
            nets.push((graph.net.clone(), c, through));
        }
        Bound { total, strips, nets }
    }
}

/// Whether a finger may sit at a place beside those already placed: one finger a slot, equal widths
/// side by side, one net on a shared site, and one gate net and one length on a gate column of both
/// bands.
pub fn fits(placed: &[(&Device, Place)], d: &Device, at: Place) -> bool {
    fn right(d: &Device, at: Place) -> &str {
        if at.source_left { &d.drain } else { &d.source }
    }
    fn left(d: &Device, at: Place) -> &str {
        if at.source_left { &d.source } else { &d.drain }
    }
    for (e, p) in placed {
        if p.unit != at.unit {
            continue;
        }
        if e.kind != d.kind {
            if p.slot == at.slot && (e.gate != d.gate || e.l != d.l) {
                return false;
            }
            continue;
        }
        if p.slot == at.slot {
            return false;
        }
        if (p.slot - at.slot).abs() == 1 {
            if e.w != d.w {
                return false;
            }
            let shared_ok = if p.slot < at.slot { right(e, *p) == left(d, at) } else { left(e, *p) == right(d, at) };
            if !shared_ok {
                return false;
            }
        }
    }
    true
}

/// Order of a place, as the model orders interchangeable fingers.
pub fn order(at: &Place) -> i64 {
    at.unit * SLOTS + at.slot
}

/// Fingers of the same kind, size and nets, which can swap places without changing the layout.
pub fn interchangeable(a: &Device, b: &Device) -> bool {
    b.kind == a.kind
        && b.w == a.w
        && b.l == a.l
        && b.gate == a.gate
        && ((b.source == a.source && b.drain == a.drain) || (b.source == a.drain && b.drain == a.source))
}

/// Devices that only follow a twin: the later of two interchangeable fingers takes a higher place.
/// Twins are found by kind, size and nets alone; a hint keeps a pair apart.
pub fn twins(spec: &SliceSpec) -> BTreeMap<usize, usize> {
    let devices = &spec.circuit.devices;
    let hinted = |d: &Device| spec.hints.iter().any(|h| h.device == d.name);
    let mut out = BTreeMap::new();
    for (i, a) in devices.iter().enumerate() {
        let twin = devices[i + 1..].iter().position(|b| interchangeable(a, b));
        let Some(j) = twin else { continue };
        let b = &devices[i + 1 + j];
        if hinted(a) || hinted(b) {
            continue;
        }
        out.insert(i + 1 + j, i);
    }
    out
}

/// Places that a finger's hint leaves it, or every place.
pub fn places_of(spec: &SliceSpec, grid: &Grid, d: &Device) -> Vec<Place> {
    let hint = spec.hints.iter().find(|h| h.device == d.name);
    grid.places()
        .into_iter()
        .filter(|p| match hint {
            Some(h) => h.unit == p.unit && h.slot == p.slot && h.source_left.map_or(true, |s| s == p.source_left),
            None => true,
        })
        .collect()
}

/// Order in which the search places fingers: each next finger shares the most nets with those
/// placed, so that nets gather their terminals early and their bounds rise.
pub fn search_order(spec: &SliceSpec) -> Vec<usize> {
    let devices = &spec.circuit.devices;
    let ports: Vec<&str> = spec.pins.iter().map(|p| p.port.as_str()).collect();
    let nets = |d: &Device| -> Vec<String> { vec![d.source.clone(), d.drain.clone(), d.gate.clone()] };
    let mut seen: Vec<String> = ports.iter().map(|p| p.to_string()).collect();
    seen.push("VGND".into());
    seen.push("VPWR".into());
    let mut out: Vec<usize> = Vec::new();
    while out.len() < devices.len() {
        let mut best: Option<(usize, usize)> = None;
        for (i, d) in devices.iter().enumerate() {
            if out.contains(&i) {
                continue;
            }
            let shared = nets(d).iter().filter(|n| seen.contains(n)).count();
            if best.map_or(true, |(_, s)| shared > s) {
                best = Some((i, shared));
            }
        }
        let (i, _) = best.unwrap();
        seen.extend(nets(&devices[i]));
        out.push(i);
    }
    out
}

/// Every legal placement whose bound is at most `limit`, with its bound, found by branch and bound.
/// Places are given in circuit order. Returns the placements and the count of search nodes.
pub fn placements(router: &mut Router, limit: i64) -> Found {
    let spec = router.spec;
    let devices: Vec<Device> = spec.circuit.devices.clone();
    let choices: Vec<Vec<Place>> = devices.iter().map(|d| places_of(spec, &router.grid, d)).collect();

    // each finger's terminals and strip edges at each of its places, by number
    let mut edge_numbers: HashMap<(usize, Vertex, Vertex), usize> = HashMap::new();
    let mut pins: Vec<Vec<Vec<(usize, u32)>>> = Vec::new();
    let mut strips: Vec<Vec<Vec<usize>>> = Vec::new();
    for (d, cs) in devices.iter().zip(&choices) {
        let mut p_row = Vec::new();
        let mut s_row = Vec::new();
        for &at in cs {
            let mut p = Vec::new();
            let mut e = Vec::new();
            for (g, vs) in router.pins(d, at) {
                for pair in vs.windows(2) {
                    let next = edge_numbers.len();
                    e.push(*edge_numbers.entry((g, pair[0], pair[1])).or_insert(next));
                }
                p.push((g, router.number(&vs)));
            }
            p_row.push(p);
            s_row.push(e);
        }
        pins.push(p_row);
        strips.push(s_row);
    }

    // which places of two fingers can stand together
    let widest = choices.iter().map(|c| c.len()).max().unwrap_or(0);
    let n = devices.len();
    let mut together = vec![false; n * widest * n * widest];
    for i in 0..n {
        for (a, &pa) in choices[i].iter().enumerate() {
            for j in 0..n {
                for (b, &pb) in choices[j].iter().enumerate() {
                    together[((i * widest + a) * n + j) * widest + b] = i == j || fits(&[(&devices[j], pb)], &devices[i], pa);
                }
            }
        }
    }

    let mut state = Walk {
        order: search_order(spec),
        choices: &choices,
        pins: &pins,
        strips: &strips,
        together: &together,
        widest,
        follows: twins(spec),
        limit,
        out: Vec::new(),
        nodes: 0,
        above: None,
        chosen: vec![None; n],
        cost: vec![0; router.graphs.len()],
        strip_count: vec![0; edge_numbers.len()],
        strip_weight: 0,
    };
    state.walk(router, 0);
    let mut out = state.out;
    out.sort_by(|a, b| a.0.cmp(&b.0).then_with(|| a.1.cmp(&b.1)));
    Found { placements: out, nodes: state.nodes, above: state.above }
}

/// What one pass of the placement search found.
pub struct Found {
    pub placements: Vec<(i64, Vec<Place>)>,
    pub nodes: u64,
    /// The least bound of a branch cut off by the limit, if any was.
    pub above: Option<i64>,
}

struct Walk<'a> {
    order: Vec<usize>,
    choices: &'a [Vec<Place>],
    pins: &'a [Vec<Vec<(usize, u32)>>],
    strips: &'a [Vec<Vec<usize>>],
    together: &'a [bool],
    widest: usize,
    follows: BTreeMap<usize, usize>,
    limit: i64,
    out: Vec<(i64, Vec<Place>)>,
    nodes: u64,
    above: Option<i64>,
    /// Choice index of each placed finger.
    chosen: Vec<Option<usize>>,
    cost: Vec<i64>,
    strip_count: Vec<u32>,
    strip_weight: i64,
}

impl Walk<'_> {
    fn place_of(&self, i: usize) -> Option<Place> {
        self.chosen[i].map(|c| self.choices[i][c])
    }

    fn walk(&mut self, router: &mut Router, depth: usize) {
        self.nodes += 1;
        let total = self.strip_weight + self.cost.iter().sum::<i64>();
        if total > self.limit {
            self.above = Some(self.above.map_or(total, |a| a.min(total)));
            return;
        }
        let n = self.chosen.len();
        if depth == n {
            let at = (0..n).map(|i| self.place_of(i).unwrap()).collect();
            self.out.push((total, at));
            return;
        }
        let i = self.order[depth];
        for c in 0..self.choices[i].len() {
            let at = self.choices[i][c];

            // the later of two twins takes the higher place, whichever is placed first
            let twin_ok = self.follows.iter().all(|(&later, &earlier)| {
                if later == i {
                    self.place_of(earlier).map_or(true, |p| order(&p) < order(&at))
                } else if earlier == i {
                    self.place_of(later).map_or(true, |p| order(&at) < order(&p))
                } else {
                    true
                }
            });
            let fits_all = (0..n).all(|j| match self.chosen[j] {
                Some(b) => self.together[((i * self.widest + c) * n + j) * self.widest + b],
                None => true,
            });
            if !twin_ok || !fits_all {
                continue;
            }

            // add the finger's strips and rebound its nets
            self.chosen[i] = Some(c);
            let saved_weight = self.strip_weight;
            for &e in &self.strips[i][c] {
                self.strip_count[e] += 1;
                if self.strip_count[e] == 1 {
                    self.strip_weight += EDGE;
                }
            }
            let mut touched: Vec<usize> = self.pins[i][c].iter().map(|(g, _)| *g).collect();
            touched.sort_unstable();
            touched.dedup();
            let saved: Vec<(usize, i64)> = touched.iter().map(|&g| (g, self.cost[g])).collect();
            let leaf_saved = self.cost.clone();
            let leaf = depth + 1 == n;
            for &g in &touched {
                let mut key = Vec::new();
                for j in 0..n {
                    let Some(cj) = self.chosen[j] else { continue };
                    key.extend(self.pins[j][cj].iter().filter(|(h, _)| *h == g).map(|(_, k)| *k));
                }
                key.sort_unstable();
                key.dedup();

                // Inside the search a net is bounded over its first few terminals only, which
                // still bounds it from below and keeps the exact tree cheap.
                if !leaf {
                    key.truncate(INNER_TERMINALS);
                }
                self.cost[g] = router.cost_by_number(g, key);
            }
            if leaf {
                // nets that the last finger did not touch may still carry an inner bound
                for g in 0..self.cost.len() {
                    if touched.contains(&g) {
                        continue;
                    }
                    let mut key = Vec::new();
                    for j in 0..n {
                        let cj = self.chosen[j].unwrap();
                        key.extend(self.pins[j][cj].iter().filter(|(h, _)| *h == g).map(|(_, k)| *k));
                    }
                    self.cost[g] = router.cost_by_number(g, key);
                }
            }
            self.walk(router, depth + 1);

            // take the finger out again
            if leaf {
                for g in 0..self.cost.len() {
                    if !touched.contains(&g) {
                        self.cost[g] = leaf_saved[g];
                    }
                }
            }
            for (g, cost) in saved {
                self.cost[g] = cost;
            }
            for &e in &self.strips[i][c] {
                self.strip_count[e] -= 1;
            }
            self.strip_weight = saved_weight;
            self.chosen[i] = None;
        }
    }
}

/// Nodes that each net can use in a solution no longer than `length` at this placement.
pub fn within(router: &Router, placed: &[(&Device, Place)], length: i64) -> super::emit::Within {
    let detail = router.detail(placed);
    let mut out = super::emit::Within { length, floor: None, nodes: BTreeMap::new() };
    for ((net, cost, through), graph) in detail.nets.iter().zip(&router.graphs) {
        let share = length - (detail.total - cost);
        let nodes = (0..graph.len()).filter(|&i| through[i] <= share).map(|i| graph.at(i)).collect();
        out.nodes.insert(net.clone(), nodes);
    }
    out
}

/// The cell's plan with every finger held at a placement.
pub fn pinned(spec: &SliceSpec, at: &[Place]) -> SliceSpec {
    let mut out = spec.clone();
    out.hints = spec
        .circuit
        .devices
        .iter()
        .zip(at)
        .map(|(d, p)| super::Hint { device: d.name.clone(), unit: p.unit, slot: p.slot, source_left: Some(p.source_left) })
        .collect();
    out
}


#[cfg(test)]
mod tests {
    use super::*;
    use crate::slice::{read_case, routed_nets};
    use std::path::Path;

    fn case(name: &str) -> SliceSpec {
        read_case(Path::new(&format!("tests/cases/{name}.json"))).unwrap()
    }

    fn hinted(spec: &SliceSpec) -> Vec<Place> {
        spec.circuit
            .devices
            .iter()
            .map(|d| {
                let h = spec.hints.iter().find(|h| h.device == d.name).unwrap();
                Place { unit: h.unit, slot: h.slot, source_left: h.source_left.unwrap() }
            })
            .collect()
    }

    #[test]
    fn a_source_reaches_its_rail_through_one_contact() {
        println!("test: MN0's source on track 3 is three li1 edges and an mcon from VGND");
        let spec = case("slices/inv_1");
        let nets = routed_nets(&spec);
        let mut router = Router::new(&spec, &nets);
        let at = hinted(&spec);
        let placed: Vec<(&Device, Place)> = spec.circuit.devices.iter().zip(at).collect();
        let g = nets.iter().position(|n| n == "VGND").unwrap();
        assert_eq!(router.net_bound(g, &placed[..1]), 3 * EDGE + CONTACT);
    }

    #[test]
    fn the_rail_joins_terminals_at_no_cost() {
        println!("test: two sources in opposite units meet through VGND, not across the cell");
        let spec = case("slices/twounit_inv");
        let nets = routed_nets(&spec);
        let mut router = Router::new(&spec, &nets);
        let placed: Vec<(&Device, Place)> = spec.circuit.devices.iter().zip(hinted(&spec)).collect();
        let g = nets.iter().position(|n| n == "VGND").unwrap();
        assert_eq!(router.net_bound(g, &placed), 2 * (3 * EDGE + CONTACT));
    }

    #[test]
    fn the_bound_stays_under_solved_lengths() {
        println!("test: bounds of hinted placements against their proved optima");

        // optima proved by CP-SAT in reports/solver.md
        for (name, optimum) in [("slices/inv_1", 8_164), ("slices/twounit_inv", 17_005), ("slices/twounit_buf", 18_709)] {
            let spec = case(name);
            let nets = routed_nets(&spec);
            let mut router = Router::new(&spec, &nets);
            let placed: Vec<(&Device, Place)> = spec.circuit.devices.iter().zip(hinted(&spec)).collect();
            let b = router.bound(&placed);
            println!("test: {name} bound {b}, optimum {optimum}");
            assert!(b <= optimum, "{name}: bound {b} passes the optimum {optimum}");
            assert!(b > 0);
        }
    }

    #[test]
    fn neighbours_share_a_site_net_and_a_width() {
        println!("test: fits refuses a wrong shared site, a width step, a split gate column and a length step");
        let spec = case("bench/mux2p_1");
        let d = |name: &str| spec.circuit.devices.iter().find(|d| d.name == name).unwrap().clone();
        let at = |slot, source_left| Place { unit: 0, slot, source_left };
        let (mn1, mn2, mp0) = (d("MN1"), d("MN2"), d("MP0"));

        // MN1 (MB, VGND) and MN2 (Y, VGND) share VGND only with sources facing
        assert!(fits(&[(&mn1, at(0, false))], &mn2, at(1, true)));
        assert!(!fits(&[(&mn1, at(0, true))], &mn2, at(1, true)));
        assert!(!fits(&[(&mn1, at(1, true))], &mn2, at(1, true)));

        // MP0's gate is S, MN1's is M: they cannot share slot 2
        assert!(!fits(&[(&mn1, at(2, true))], &mp0, at(2, true)));
        assert!(fits(&[(&mn1, at(2, true))], &mp0, at(3, true)));

        // a narrower finger beside a wider one
        let mut wide = mn2.clone();
        wide.w = 700;
        assert!(!fits(&[(&mn1, at(0, false))], &wide, at(1, true)));
        assert!(fits(&[(&mn1, at(0, false))], &wide, at(2, true)));

        // one poly line, one length: MP1 shares MN1's gate but not its length
        let mut mp1 = d("MP1");
        assert!(fits(&[(&mn1, at(2, true))], &mp1, at(2, true)));
        mp1.l = 300;
        assert!(!fits(&[(&mn1, at(2, true))], &mp1, at(2, true)));
        assert!(!fits(&[(&mp1, at(2, true))], &mn1, at(2, true)));
    }

    #[test]
    fn placements_come_in_order_of_bound() {
        println!("test: every listed placement is legal, within the limit and in order");
        let spec = case("bench/mux2p_1");
        let nets = routed_nets(&spec);
        let mut router = Router::new(&spec, &nets);
        let found = placements(&mut router, 19_048);
        assert!(!found.placements.is_empty());
        assert!(found.above.unwrap() > 19_048);
        let mut last = 0;
        for (b, at) in &found.placements {
            assert!(*b <= 19_048 && *b >= last);
            last = *b;
            let placed: Vec<(&Device, Place)> = spec.circuit.devices.iter().zip(at.iter().copied()).collect();
            assert_eq!(router.bound(&placed), *b);
            for i in 0..placed.len() {
                let others: Vec<_> = placed.iter().enumerate().filter(|(j, _)| *j != i).map(|(_, p)| *p).collect();
                assert!(fits(&others, placed[i].0, placed[i].1));
            }
        }
    }

    #[test]
    fn twins_are_ordered_once() {
        println!("test: inv_2's two pairs of twins are listed in one order only");
        let spec = case("bench/inv_2");
        let follows = twins(&spec);
        assert_eq!(follows.len(), 2);
        let nets = routed_nets(&spec);
        let mut router = Router::new(&spec, &nets);
        let found = placements(&mut router, i64::MAX / 8);
        for (_, at) in &found.placements {
            for (&later, &earlier) in &follows {
                assert!(order(&at[earlier]) < order(&at[later]));
            }
        }
    }

    #[test]
    fn the_cut_keeps_terminals_and_drops_far_nodes() {
        println!("test: within the bound itself only each net's least trees survive");
        let spec = case("slices/twounit_inv");
        let nets = routed_nets(&spec);
        let mut router = Router::new(&spec, &nets);
        let placed: Vec<(&Device, Place)> = spec.circuit.devices.iter().zip(hinted(&spec)).collect();
        let b = router.bound(&placed);
        let tight = within(&router, &placed, b);
        let loose = within(&router, &placed, b + 40 * EDGE);
        for d in &spec.circuit.devices {
            let at = placed.iter().find(|(x, _)| x.name == d.name).unwrap().1;
            for pin in Pin::ALL {
                for v in router.grid.terminal_vertices(d, pin, at) {
                    assert!(tight.nodes[pin.net(d)].contains(&(Plane::Li, v)));
                }
            }
        }
        let count = |w: &super::super::Within| w.nodes.values().map(|n| n.len()).sum::<usize>();
        assert!(count(&tight) < count(&loose));
        assert!(!tight.nodes["VGND"].contains(&(Plane::Li, (9, 7))));
    }
}
