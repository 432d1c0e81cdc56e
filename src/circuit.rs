// Cell circuits

use crate::geom::um;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Kind {
    Nfet,
    Pfet,
}

impl Kind {
    pub fn model(self) -> &'static str {
        match self {
            Kind::Nfet => "sky130_fd_pr__nfet_01v8",
            Kind::Pfet => "sky130_fd_pr__pfet_01v8",
        }
    }

    /// The body terminal: every nfet sits on the substrate, every pfet on the n-well.
    pub fn body(self) -> &'static str {
        match self {
            Kind::Nfet => "VNB",
            Kind::Pfet => "VPB",
        }
    }
}

/// One transistor; sizes in nanometres.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub kind: Kind,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub w: i64,
    pub l: i64,
    /// A low-threshold nfet (sky130_fd_pr__nfet_01v8_lvt), drawn under lvtn.
    pub lvt: bool,
}

impl Device {
    pub fn model(&self) -> &'static str {
        if self.lvt {
            "sky130_fd_pr__nfet_01v8_lvt"
        } else {
            self.kind.model()
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Power,
    Ground,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
}

/// A cell's schematic: ports in order, and devices.
#[derive(Clone, Debug, Default)]
pub struct Circuit {
    pub name: String,
    pub ports: Vec<Port>,
    pub devices: Vec<Device>,
}

impl Circuit {
    pub fn new(name: &str) -> Circuit {
        Circuit {
            name: name.to_string(),
            ..Default::default()
        }
    }

    pub fn port(mut self, name: &str, direction: Direction) -> Circuit {
        self.ports.push(Port {
            name: name.to_string(),
            direction,
        });
        self
    }

    pub fn device(mut self, name: &str, kind: Kind, terminals: [&str; 3], w: i64, l: i64) -> Circuit {
        let [drain, gate, source] = terminals;
        self.devices.push(Device {
            name: name.to_string(),
            kind,
            drain: drain.to_string(),
            gate: gate.to_string(),
            source: source.to_string(),
            w,
            l,
            lvt: false,
        });
        self
    }

    /// Make a device already added a low-threshold nfet.
    pub fn lvt(mut self, name: &str) -> Circuit {
        if let Some(d) = self.devices.iter_mut().find(|d| d.name == name) {
            d.lvt = true;
        } else {
            panic!("{}: lvt names no device {name}", self.name);
        }
        self
    }

    /// Every net named by a device or a port, in first-use order.
    pub fn nets(&self) -> Vec<String> {
        let mut nets: Vec<String> = Vec::new();
        let mut add = |n: &str| {
            if !nets.iter().any(|x| x == n) {
                nets.push(n.to_string());
            }
        };
        for p in &self.ports {
            add(&p.name);
        }
        for d in &self.devices {
            add(&d.drain);
            add(&d.gate);
            add(&d.source);
        }
        nets
    }

    pub fn signal_ports(&self) -> Vec<&Port> {
        self.ports
            .iter()
            .filter(|p| matches!(p.direction, Direction::Input | Direction::Output))
            .collect()
    }

    /// Check sizes and names against the template's device rules.
    pub fn validate(&self) -> Result<(), String> {
        for name in ["VPWR", "VGND", "VPB", "VNB"] {
            if !self.ports.iter().any(|p| p.name == name) {
                return Err(format!("{}: port {name} is missing", self.name));
            }
        }
        for d in &self.devices {
            if d.w < crate::rules::TRANSISTOR_WIDTH {
                return Err(format!("{}: {} is {} um wide, under 0.42 um", self.name, d.name, um(d.w)));
            }
            if d.l < crate::rules::POLY_WIDTH {
                return Err(format!("{}: {} is {} um long, under 0.15 um", self.name, d.name, um(d.l)));
            }
            if d.lvt && d.kind != Kind::Nfet {
                return Err(format!("{}: {} is an lvt pfet, which the template does not draw", self.name, d.name));
            }
        }
        Ok(())
    }

    /// The SPICE schematic, with body terminals on VPB and VNB.
    pub fn spice(&self) -> String {
        let mut s = String::new();
        s.push_str(&format!(
            "* {} schematic, written by the switchslice crate from its circuit\n",
            self.name
        ));
        let ports: Vec<&str> = self.ports.iter().map(|p| p.name.as_str()).collect();
        s.push_str(&format!(".subckt {} {}\n", self.name, ports.join(" ")));
        for d in &self.devices {
            s.push_str(&format!(
                "X{} {} {} {} {} {} w={} l={}\n",
                d.name,
                d.drain,
                d.gate,
                d.source,
                d.kind.body(),
                d.model(),
                um(d.w),
                um(d.l)
            ));
        }
        s.push_str(".ends\n");
        s
    }
}

#[cfg(test)]
mod tests {
    #[test]
    fn prints_bodies_on_vpb_and_vnb() {
        let s = crate::cells::inv_2::circuit().spice();
        assert!(s.contains(".subckt inv_2 A VGND VNB VPB VPWR Y\n"));
        assert!(s.contains("XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.7 l=0.15\n"));
        assert!(s.contains("XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n"));
    }

    #[test]
    fn refuses_small_devices_and_missing_bodies() {
        let mut c = crate::cells::inv_2::circuit();
        assert!(c.validate().is_ok());
        c.devices[0].w = 415;
        assert!(c.validate().unwrap_err().contains("under 0.42"));
        let mut c = crate::cells::inv_2::circuit();
        c.devices[1].l = 145;
        assert!(c.validate().unwrap_err().contains("under 0.15"));
        let mut c = crate::cells::inv_2::circuit();
        c.ports.retain(|p| p.name != "VPB");
        assert!(c.validate().unwrap_err().contains("VPB"));
    }

    #[test]
    fn prints_lvt_nfets_and_refuses_an_lvt_pfet() {
        let s = crate::cells::mux2p_1::circuit().spice();
        assert!(s.contains("XMN1 M SB A0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15\n"));
        assert!(s.contains("XMN3 MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.7 l=0.15\n"));
        let c = crate::cells::inv_2::circuit().lvt("MP0");
        assert!(c.validate().unwrap_err().contains("lvt pfet"));
    }
}
