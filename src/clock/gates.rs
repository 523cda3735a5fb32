use crate::cell::{Cell, Use};
use crate::geometry::{Point, Rect, Shape, Transform};
use crate::leaf::mos::{Contact, Stack, PAD_WIDTH, STACK_RISE};
use crate::leaf::{cuts, microns, square, Leaf};
use crate::route::vertical;
use crate::tech::{
    Doping, Layer, MosModel, Oxide, DIFF_LICON, GRID, HVI_DIFF, LICON, LICON_SPACE, MCON, MCON_SPACE, NPC_LICON, TAP_LICON_END, THICK, THIN,
    VIA1,
};

/// A cell is whole sites wide and its pins stand at the middles of sites, so that the pins of a row stay a site
/// apart however its cells abut or mirror.
pub const SITE: i64 = 480;
/// the taps' diffusion across the row
const TAP: i64 = LICON + 2 * DIFF_LICON;
/// The p+ implant and a thick row's hvi reach this far below the tap, diff/tap.22's 0.18 um, which also keeps the
/// tap diff/tap.11's 0.13 um from the n-well of a row stacked below. Both rows keep it, so that their rails line up.
const BELOW: i64 = HVI_DIFF;
const VIA_REACH: i64 = VIA1.size / 2 + VIA1.below_end;
/// met2 of an output
const OUT_WIDTH: i64 = VIA1.size + 2 * VIA1.above;

pub const INPUTS: [&str; 4] = ["a", "b", "c", "d"];

/// vertical plan of a row
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Row {
    pub oxide: Oxide,
    pub nfet: i64,
    pub pfet: i64,
}

pub const THIN_ROW: Row = Row { oxide: THIN, nfet: 1300, pfet: 2600 };
pub const THICK_ROW: Row = Row { oxide: THICK, nfet: 750, pfet: 1500 };

impl Row {
    fn models(&self) -> (MosModel, MosModel) {
        if self.oxide.thick {
            (MosModel::NfetG5v0d10v5, MosModel::PfetG5v0d10v5)
        } else {
            (MosModel::Nfet01v8, MosModel::Pfet01v8)
        }
    }

    fn vss_tap(&self) -> i64 {
        BELOW
    }

    fn nfet_bottom(&self) -> i64 {
        self.vss_tap() + TAP + self.oxide.tap_gap
    }

    /// lower edge of every gate contact
    pub fn contact(&self) -> i64 {
        self.nfet_bottom() + self.nfet + STACK_RISE
    }

    fn pfet_bottom(&self) -> i64 {
        self.contact() + LICON + STACK_RISE
    }

    fn pfet_top(&self) -> i64 {
        self.pfet_bottom() + self.pfet
    }

    fn vdd_tap(&self) -> i64 {
        self.pfet_top() + self.oxide.tap_gap
    }

    pub fn height(&self) -> i64 {
        self.vdd_tap() + TAP + self.oxide.nwell_enclosure
    }

    /// A diffusion keeps the n-well's reach from the cell's sides, which the well at a row's end needs.
    fn margin(&self) -> i64 {
        self.oxide.nwell_enclosure
    }

    fn tap_li(&self, tap: i64, width: i64) -> Rect {
        Rect::new(0, tap + DIFF_LICON, width, tap + DIFF_LICON + LICON)
    }

    /// frame across a cell
    fn frame(&self, cell: &mut Cell, width: i64) -> (Rect, Rect) {
        let gap = self.oxide.tap_gap / 2 / GRID * GRID;
        let middle = self.contact() + LICON / 2;
        let height = self.height();
        // implants meet halfway between neighbouring diffusions
        cell.add(Layer::Psdm, Rect::new(0, 0, width, self.nfet_bottom() - gap));
        cell.add(Layer::Nsdm, Rect::new(0, self.nfet_bottom() - gap, width, middle));
        cell.add(Layer::Psdm, Rect::new(0, middle, width, self.pfet_top() + gap));
        cell.add(Layer::Nsdm, Rect::new(0, self.pfet_top() + gap, width, height));
        cell.add(Layer::Nwell, Rect::new(0, self.pfet_bottom() - self.oxide.nwell_enclosure, width, height));
        let contact = self.contact();
        cell.add(Layer::Npc, Rect::new(0, contact - NPC_LICON, width, contact + LICON + NPC_LICON));
        if self.oxide.thick {
            cell.add(Layer::Hvi, Rect::new(0, 0, width, height));
        }
        let mut rails = Vec::new();
        // Both taps stop short of the cell's sides, the n tap by the n-well's reach and the p tap by as much, which
        // keeps the implant and hvi around a tap at a row's end, and the rails join.
        let inset = self.oxide.nwell_enclosure;
        for tap in [self.vss_tap(), self.vdd_tap()] {
            // cuts clear the neighbour's
            let y = tap + DIFF_LICON;
            let rail = Rect::new(0, tap, width, tap + TAP);
            cell.add(Layer::Tap, Rect::new(inset, tap, width - inset, tap + TAP));
            for x in cuts(inset + TAP_LICON_END, width - inset - TAP_LICON_END, LICON, LICON_SPACE) {
                cell.shapes.push(square(Layer::Licon, x, y, LICON));
            }
            cell.add(Layer::Li, self.tap_li(tap, width));
            for x in cuts(TAP_LICON_END, width - TAP_LICON_END, MCON, MCON_SPACE) {
                cell.shapes.push(square(Layer::Mcon, x, y, MCON));
            }
            rails.push(rail);
        }
        (rails[0], rails[1])
    }
}

fn site_at_least(x: i64) -> i64 {
    let k = (x - SITE / 2 + SITE - 1).div_euclid(SITE).max(0);
    SITE / 2 + k * SITE
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Role {
    Rail,
    /// a node inside a series stack
    Node(usize),
    Out,
}

fn series(inputs: usize) -> Vec<Role> {
    let mut roles = vec![Role::Rail];
    roles.extend((1..inputs).map(Role::Node));
    roles.push(Role::Out);
    roles
}

/// outputs and rails alternate
fn parallel(inputs: usize) -> Vec<Role> {
    (0..=inputs).map(|k| if (inputs - k) % 2 == 0 { Role::Out } else { Role::Rail }).collect()
}

/// A met1 strap joins the outputs along the diffusion's edge by the tap, so that a rail column that it crosses
/// reaches its tap on li.
fn contacts(roles: &[Role]) -> Vec<Contact> {
    let first = roles.iter().position(|r| *r == Role::Out).unwrap_or(roles.len());
    let contact = |(k, role): (usize, &Role)| match role {
        Role::Out => Contact::Met1,
        Role::Node(_) => Contact::Bare,
        Role::Rail if k > first => Contact::Li,
        Role::Rail => Contact::Met1,
    };
    roles.iter().enumerate().map(contact).collect()
}

/// one polarity of a cell
struct Side {
    stack: Stack,
    roles: Vec<Role>,
    t: Transform,
}

impl Side {
    fn new(row: &Row, model: MosModel, width: i64, length: i64, pitch: i64, roles: Vec<Role>) -> Result<Side, String> {
        let (rise, t) = match model.doping() {
            Doping::N => (row.contact() - row.nfet_bottom() - width, Transform::shift(0, row.nfet_bottom())),
            // pfet mirrored above contacts
            Doping::P => {
                let mirror = Transform { dx: 0, dy: row.pfet_top(), flip_x: false, flip_y: true };
                (row.pfet_top() - width - row.contact() - LICON, mirror)
            }
        };
        let stack = Stack::new(model, width, length, pitch, rise, contacts(&roles))?;
        Ok(Side { stack, roles, t })
    }

    fn low(&self) -> bool {
        self.stack.model.doping() == Doping::N
    }

    fn reach(&self) -> (i64, i64) {
        let d = self.stack.diffusion();
        (self.stack.gate_x(0) - d.x0, d.x1 - self.stack.gate_x(self.stack.gates() - 1))
    }

    /// place from gate 0 at x
    fn draw(&mut self, cell: &mut Cell, row: &Row, x: i64, width: i64, gates: &[&str], out: Option<i64>) -> Result<Option<i64>, String> {
        self.t.dx = x - self.stack.gate_x(0);
        let (low, t, stack) = (self.low(), self.t, &self.stack);
        let (name, rail, tap) = if low { ("n", "vss", row.vss_tap()) } else { ("p", "vdd", row.vdd_tap()) };
        let nets: Vec<String> = self
            .roles
            .iter()
            .map(|role| match role {
                Role::Rail => rail.to_string(),
                Role::Node(k) => format!("stack_{k}"),
                Role::Out => "out".to_string(),
            })
            .collect();
        let terminals = gates.iter().copied().chain(nets.iter().map(String::as_str));
        let mut binding: Vec<(&str, &str)> = stack.ports().into_iter().zip(terminals).collect();
        binding.push(("b", rail));
        cell.place(stack, name, t, &binding)?;

        // rail columns to their tap
        let rail_y = tap + TAP / 2;
        let tap_li = row.tap_li(tap, width);
        for (column, contact) in stack.columns.iter().enumerate().filter(|(k, _)| self.roles[*k] == Role::Rail) {
            match contact {
                Contact::Met1 => {
                    let met1 = t.rect(&stack.column(column));
                    let y = if low { met1.y1 } else { met1.y0 };
                    cell.add(Layer::Met1, Rect::new(met1.x0, rail_y, met1.x1, y));
                }
                Contact::Li => {
                    let li = t.rect(&stack.column_li(column));
                    let y = if low { li.y1 } else { li.y0 };
                    cell.add(Layer::Li, Rect::new(li.x0, tap_li.centre().y, li.x1, y));
                }
                Contact::Bare => {}
            }
        }

        // outputs strapped to the output's site
        let Some(out) = out else { return Ok(None) };
        let first = self.roles.iter().position(|r| *r == Role::Out).ok_or("a side without an output")?;
        let met1 = t.rect(&stack.column(first));
        let (y0, y1) = if low { (met1.y0, met1.y0 + PAD_WIDTH) } else { (met1.y1 - PAD_WIDTH, met1.y1) };
        cell.add(Layer::Met1, Rect::new(met1.x0, y0, out + VIA_REACH, y1));
        let y = (y0 + y1) / 2;
        cell.shapes.push(Shape::via(&VIA1, Point::new(out, y)));
        Ok(Some(y))
    }
}

/// sites of a row cell
struct Sites {
    first: i64,
    out: Option<i64>,
    width: i64,
}

impl Sites {
    /// first gate and output sites
    fn new(row: &Row, sides: &[&Side], pitch: i64, gates: usize, out: bool) -> Sites {
        let left = sides.iter().map(|s| s.reach().0).max().expect("a side");
        let right = sides.iter().map(|s| s.reach().1).max().expect("a side");
        let first = site_at_least(row.margin() + left);
        let last = first + (gates as i64 - 1) * pitch;
        let out = out.then(|| site_at_least(last + SITE.max(pitch / 2)));
        let edge = (last + right + row.margin()).max(out.map_or(0, |x| x + SITE / 2));
        Sites { first, out, width: (edge + SITE - 1) / SITE * SITE }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Logic {
    Inverter,
    Nand(usize),
    Nor(usize),
}

impl Logic {
    pub fn inputs(self) -> usize {
        match self {
            Logic::Inverter => 1,
            Logic::Nand(n) | Logic::Nor(n) => n,
        }
    }
}

/// gate of a row
#[derive(Clone, Debug)]
pub struct Gate {
    pub name: String,
    pub logic: Logic,
    pub row: Row,
    pub nfet_width: i64,
    pub pfet_width: i64,
    pub length: i64,
}

fn thin(name: &str, logic: Logic, nfet_width: i64, pfet_width: i64) -> Gate {
    Gate { name: name.to_string(), logic, row: THIN_ROW, nfet_width, pfet_width, length: THIN.min_length }
}

// A device in a series stack of n is n times as wide as that of inv_x1, up to the row's room of 1.3 um for an nfet
// and 2.6 um for a pfet. nand2_x1 and nor2_x1 then drive as inv_x1 does.
pub fn inv_x1() -> Gate {
    thin("inv_x1", Logic::Inverter, 650, 1300)
}

pub fn inv_x2() -> Gate {
    thin("inv_x2", Logic::Inverter, 1000, 2000)
}

pub fn nand2_x1() -> Gate {
    thin("nand2_x1", Logic::Nand(2), 1300, 1300)
}

pub fn nand3_x1() -> Gate {
    thin("nand3_x1", Logic::Nand(3), 1300, 1300)
}

pub fn nand4_x1() -> Gate {
    thin("nand4_x1", Logic::Nand(4), 1300, 1300)
}

pub fn nor2_x1() -> Gate {
    thin("nor2_x1", Logic::Nor(2), 650, 2600)
}

pub fn nor3_x1() -> Gate {
    thin("nor3_x1", Logic::Nor(3), 650, 2600)
}

/// thick-oxide inverter on vdd
pub fn sense_inv() -> Gate {
    let length = THICK.min_length;
    Gate { name: "sense_inv".to_string(), logic: Logic::Inverter, row: THICK_ROW, nfet_width: 750, pfet_width: 1500, length }
}

/// 6.01 um2 of gate, 50 fF at the Cox of nfet_01v8, 8.32 fF/um2 from its toxe of 4.148 nm
pub fn rc_load() -> GateLoad {
    GateLoad { name: "rc_load".to_string(), width: 1300, length: 4620 }
}

/// thin-oxide gates
pub fn thin_gates() -> Vec<Gate> {
    vec![inv_x1(), inv_x2(), nand2_x1(), nand3_x1(), nand4_x1(), nor2_x1(), nor3_x1()]
}

impl Gate {
    pub fn compile(&self) -> Result<Cell, String> {
        let inputs = self.logic.inputs();
        if inputs == 0 || inputs > INPUTS.len() {
            return Err(format!("{}: a gate takes 1 to {} inputs, not {inputs}", self.name, INPUTS.len()));
        }
        for (device, width, room) in [("nfet", self.nfet_width, self.row.nfet), ("pfet", self.pfet_width, self.row.pfet)] {
            if width > room {
                return Err(format!("{}: the {device} of {} um does not fit the row's {} um", self.name, microns(width), microns(room)));
            }
        }
        // gates a site apart
        let least = Stack::least_pitch(self.length, inputs);
        let pitch = if inputs == 1 { least } else { (least + SITE - 1) / SITE * SITE };
        let (nfet_roles, pfet_roles) = match self.logic {
            Logic::Inverter => (series(1), series(1)),
            Logic::Nand(n) => (series(n), parallel(n)),
            Logic::Nor(n) => (parallel(n), series(n)),
        };
        let (nfet_model, pfet_model) = self.row.models();
        let wrap = |e: String| format!("{}: {e}", self.name);
        let mut nfet = Side::new(&self.row, nfet_model, self.nfet_width, self.length, pitch, nfet_roles).map_err(wrap)?;
        let mut pfet = Side::new(&self.row, pfet_model, self.pfet_width, self.length, pitch, pfet_roles).map_err(wrap)?;
        let sites = Sites::new(&self.row, &[&nfet, &pfet], pitch, inputs, true);

        let mut ports = INPUTS[..inputs].to_vec();
        ports.extend(["out", "vdd", "vss"]);
        let mut cell = Cell::new(&self.name, &ports);
        let (vss, vdd) = self.row.frame(&mut cell, sites.width);
        let gates = &INPUTS[..inputs];
        let low = nfet.draw(&mut cell, &self.row, sites.first, sites.width, gates, sites.out)?.expect("an output via");
        let high = pfet.draw(&mut cell, &self.row, sites.first, sites.width, gates, sites.out)?.expect("an output via");

        let x = sites.out.expect("an output site");
        cell.pin("out", Layer::Met2, &[vertical(x, low - VIA_REACH, high + VIA_REACH, OUT_WIDTH)], Use::Signal);
        for (k, input) in gates.iter().enumerate() {
            cell.pin(input, Layer::Met1, &[nfet.t.rect(&nfet.stack.gate(k))], Use::Signal);
        }
        cell.pin("vdd", Layer::Met1, &[vdd], Use::Power);
        cell.pin("vss", Layer::Met1, &[vss], Use::Ground);
        Ok(cell)
    }
}

/// gate load of RC sections
#[derive(Clone, Debug)]
pub struct GateLoad {
    pub name: String,
    pub width: i64,
    pub length: i64,
}

impl GateLoad {
    pub fn compile(&self) -> Result<Cell, String> {
        let row = THIN_ROW;
        if self.width > row.nfet {
            return Err(format!("{}: the nfet of {} um does not fit the row's {} um", self.name, microns(self.width), microns(row.nfet)));
        }
        let pitch = Stack::least_pitch(self.length, 1);
        let mut nfet = Side::new(&row, MosModel::Nfet01v8, self.width, self.length, pitch, vec![Role::Rail, Role::Rail])
            .map_err(|e| format!("{}: {e}", self.name))?;
        let sites = Sites::new(&row, &[&nfet], pitch, 1, false);
        let mut cell = Cell::new(&self.name, &["node", "vdd", "vss"]);
        let (vss, vdd) = row.frame(&mut cell, sites.width);
        nfet.draw(&mut cell, &row, sites.first, sites.width, &["node"], None)?;
        cell.pin("node", Layer::Met1, &[nfet.t.rect(&nfet.stack.gate(0))], Use::Signal);
        cell.pin("vdd", Layer::Met1, &[vdd], Use::Power);
        cell.pin("vss", Layer::Met1, &[vss], Use::Ground);
        Ok(cell)
    }
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeMap;

    use super::*;
    use crate::cell::{Device, Pin};

    fn row_cells() -> Vec<Cell> {
        let mut cells: Vec<Cell> = thin_gates().iter().map(|g| g.compile().unwrap()).collect();
        cells.push(rc_load().compile().unwrap());
        cells
    }

    /// nets joined by conducting devices
    fn joined(devices: &[Device], level: &BTreeMap<String, bool>) -> BTreeMap<String, String> {
        let mut root: BTreeMap<String, String> = BTreeMap::new();
        fn find(root: &BTreeMap<String, String>, net: &str) -> String {
            let mut net = net.to_string();
            while let Some(up) = root.get(&net).filter(|up| **up != net) {
                net = up.clone();
            }
            net
        }
        for device in devices {
            let high = level[&device.nets[1]];
            let on = if device.model.contains("nfet") { high } else { !high };
            if on {
                let (d, s) = (find(&root, &device.nets[0]), find(&root, &device.nets[2]));
                root.insert(d, s);
            }
        }
        devices.iter().flat_map(|d| [&d.nets[0], &d.nets[2]]).map(|n| (n.clone(), find(&root, n))).collect()
    }

    #[test]
    fn every_gate_computes_its_function() {
        for gate in thin_gates().into_iter().chain([sense_inv()]) {
            let cell = gate.compile().unwrap();
            let inputs = gate.logic.inputs();
            for bits in 0..1 << inputs {
                let mut level: BTreeMap<String, bool> = (0..inputs).map(|k| (INPUTS[k].to_string(), bits >> k & 1 == 1)).collect();
                level.insert("vdd".to_string(), true);
                level.insert("vss".to_string(), false);
                let nets = joined(&cell.devices, &level);
                let (up, down) = (nets["out"] == nets["vdd"], nets["out"] == nets["vss"]);
                assert!(up != down, "{}: out at {bits:b} is driven by one rail", gate.name);
                let all = bits == (1 << inputs) - 1;
                let expected = match gate.logic {
                    Logic::Inverter | Logic::Nand(_) => !all,
                    Logic::Nor(_) => bits == 0,
                };
                assert_eq!(up, expected, "{} at {bits:b}", gate.name);
            }
        }
    }

    #[test]
    fn devices_take_the_sizes_and_bodies_of_their_gate() {
        for gate in thin_gates().into_iter().chain([sense_inv()]) {
            let cell = gate.compile().unwrap();
            let (nfet, pfet) = gate.row.models();
            assert_eq!(cell.devices.len(), 2 * gate.logic.inputs(), "{}", gate.name);
            for device in &cell.devices {
                let (width, body) = if device.model == nfet.name() { (gate.nfet_width, "vss") } else { (gate.pfet_width, "vdd") };
                assert!(device.model == nfet.name() || device.model == pfet.name());
                assert_eq!(device.params, [("w".to_string(), microns(width)), ("l".to_string(), microns(gate.length))], "{}", gate.name);
                assert_eq!(device.nets[3], body);
            }
        }
        let nand = nand2_x1().compile().unwrap();
        assert_eq!(nand.devices[0].nets, ["stack_1", "a", "vss", "vss"]);
        assert_eq!(nand.devices[1].nets, ["out", "b", "stack_1", "vss"]);
        let load = rc_load().compile().unwrap();
        assert_eq!(load.devices.len(), 1);
        assert_eq!(load.devices[0].nets, ["vss", "node", "vss", "vss"]);
        assert_eq!(load.devices[0].params[1].1, "4.62");
    }

    #[test]
    fn rc_load_is_50_femtofarads_of_gate_oxide() {
        // toxe of nfet_01v8 is 4.148 nm, and the permittivity is in fF/um
        let cox = 3.9 * 8.854e-3 / 4.148e-3;
        let load = rc_load();
        let ff = cox * load.width as f64 * load.length as f64 / 1e6;
        assert!((cox - 8.32).abs() < 0.005 && (ff - 50.0).abs() < 0.1, "{cox} fF/um2, {ff} fF");
    }

    #[test]
    fn pins_stand_at_the_middles_of_distinct_sites() {
        for cell in row_cells().iter().chain([&sense_inv().compile().unwrap()]) {
            let b = cell.bbox();
            assert_eq!((b.x0, b.y0, b.width() % SITE), (0, 0, 0), "{}", cell.name);
            let mut xs: Vec<i64> = cell.pins.iter().filter(|p| p.usage == Use::Signal).map(|p| p.rect.centre().x).collect();
            assert!(xs.iter().all(|x| x % SITE == SITE / 2), "{}: {xs:?}", cell.name);
            xs.sort();
            assert!(xs.windows(2).all(|pair| pair[1] - pair[0] >= SITE), "{}: {xs:?}", cell.name);
            for pin in cell.pins.iter().filter(|p| p.usage == Use::Signal) {
                assert!(pin.rect.width() >= VIA1.size + 2 * VIA1.below && pin.rect.height() >= VIA1.size + 2 * VIA1.below, "{}", pin.name);
                assert_eq!(pin.layer, if pin.name == "out" { Layer::Met2 } else { Layer::Met1 });
            }
            for rail in cell.pins.iter().filter(|p| p.usage != Use::Signal) {
                assert_eq!((rail.rect.x0, rail.rect.x1), (0, b.x1), "{} spans the cell", rail.name);
            }
        }
    }

    #[test]
    fn each_row_keeps_one_height() {
        for cell in row_cells() {
            assert_eq!(cell.bbox().height(), THIN_ROW.height(), "{}", cell.name);
        }
        assert_eq!(sense_inv().compile().unwrap().bbox().height(), THICK_ROW.height());
        assert_eq!((THIN_ROW.height(), THICK_ROW.height()), (6090, 4810));
    }

    #[test]
    fn every_shape_lies_on_the_grid() {
        for cell in row_cells().iter().chain([&sense_inv().compile().unwrap()]) {
            assert!(cell.shapes.iter().all(|s| s.rect.on_grid()), "{}", cell.name);
        }
    }

    #[test]
    fn diffusions_keep_the_well_reach_from_the_sides() {
        for (cell, row) in row_cells().into_iter().map(|c| (c, THIN_ROW)).chain([(sense_inv().compile().unwrap(), THICK_ROW)]) {
            let width = cell.bbox().width();
            for diffusion in cell.shapes.iter().filter(|s| s.layer == Layer::Diff) {
                assert!(diffusion.rect.x0 >= row.margin() && width - diffusion.rect.x1 >= row.margin(), "{}", cell.name);
            }
        }
    }

    #[test]
    fn sizes_the_row_cannot_draw_are_refused() {
        let narrow = Gate { nfet_width: 410, ..inv_x1() };
        assert!(narrow.compile().unwrap_err().contains("finger width of 0.41 um"));
        let tall = Gate { pfet_width: 2610, ..nor2_x1() };
        assert!(tall.compile().unwrap_err().contains("the pfet of 2.61 um does not fit the row's 2.6 um"));
        assert!(Gate { pfet_width: 2600, ..nor2_x1() }.compile().is_ok());
        assert!(Gate { nfet_width: 1310, ..nand4_x1() }.compile().unwrap_err().contains("the nfet of 1.31 um"));
        assert!(Gate { nfet_width: 655, ..inv_x1() }.compile().unwrap_err().contains("10 nm grid"));
        assert!(Gate { logic: Logic::Nand(5), ..nand4_x1() }.compile().unwrap_err().contains("not 5"));
        assert!(Gate { length: 490, ..sense_inv() }.compile().unwrap_err().contains("length of 0.49 um"));
        assert!(GateLoad { width: 1310, ..rc_load() }.compile().unwrap_err().contains("does not fit"));
        assert!(GateLoad { length: 140, ..rc_load() }.compile().unwrap_err().contains("length of 0.14 um"));
    }

    /// shapes placed at x
    fn placed(cell: &Cell, x: i64, mirrored: bool) -> Vec<Shape> {
        let width = cell.bbox().width();
        let t = if mirrored { Transform { dx: x + width, dy: 0, flip_x: true, flip_y: false } } else { Transform::shift(x, 0) };
        cell.flattened().shapes.iter().map(|s| s.moved(&t)).collect()
    }

    /// merged spans at a side
    fn profile(shapes: &[Shape], layer: Layer, x: i64) -> Vec<(i64, i64)> {
        let mut spans: Vec<(i64, i64)> =
            shapes.iter().filter(|s| s.layer == layer && (s.rect.x0 == x || s.rect.x1 == x)).map(|s| (s.rect.y0, s.rect.y1)).collect();
        spans.sort();
        let mut merged: Vec<(i64, i64)> = Vec::new();
        for (y0, y1) in spans {
            match merged.last_mut() {
                Some(last) if y0 <= last.1 => last.1 = last.1.max(y1),
                _ => merged.push((y0, y1)),
            }
        }
        merged
    }

    const LAYERS: [Layer; 12] = [
        Layer::Nwell,
        Layer::Diff,
        Layer::Tap,
        Layer::Poly,
        Layer::Licon,
        Layer::Li,
        Layer::Mcon,
        Layer::Nsdm,
        Layer::Psdm,
        Layer::Hvi,
        Layer::Npc,
        Layer::Met1,
    ];

    /// spaces between unjoined shapes
    const SPACES: [(Layer, Layer, i64); 11] = [
        (Layer::Diff, Layer::Diff, 300),
        (Layer::Tap, Layer::Tap, 270),
        (Layer::Diff, Layer::Tap, 270),
        (Layer::Poly, Layer::Poly, 210),
        (Layer::Poly, Layer::Diff, 75),
        (Layer::Licon, Layer::Licon, 170),
        (Layer::Li, Layer::Li, 170),
        (Layer::Mcon, Layer::Mcon, 190),
        (Layer::Met1, Layer::Met1, 140),
        (Layer::Via1, Layer::Via1, 170),
        (Layer::Met2, Layer::Met2, 140),
    ];

    fn abut(left: &Cell, left_mirrored: bool, right: &Cell, right_mirrored: bool) {
        let what = format!("{} {} and {} {}", left.name, left_mirrored, right.name, right_mirrored);
        let x = left.bbox().width();
        let (a, b) = (placed(left, 0, left_mirrored), placed(right, x, right_mirrored));
        // common side joins alike
        for layer in LAYERS {
            assert_eq!(profile(&a, layer, x), profile(&b, layer, x), "{what}: {layer:?}");
        }
        let height = left.bbox().height();
        let rails = profile(&a, Layer::Met1, x);
        let rail = |name: &str| left.pins.iter().find(|p| p.name == name).unwrap().rect;
        let (vss, vdd) = (rail("vss"), rail("vdd"));
        assert_eq!(rails, [(vss.y0, vss.y1), (vdd.y0, vdd.y1)], "{what}: the rails join");
        assert!(profile(&a, Layer::Tap, x).is_empty(), "{what}: the taps stop short of the side");
        assert_eq!(profile(&a, Layer::Nwell, x).len(), 1, "{what}: the wells join");
        assert_eq!(profile(&a, Layer::Nwell, x)[0].1, height);
        // other shapes keep spaces
        let touches = |s: &Shape| s.rect.x0 == x || s.rect.x1 == x;
        for (first, second, space) in SPACES {
            for (p, q) in [(first, second), (second, first)] {
                for sa in a.iter().filter(|s| s.layer == p) {
                    for sb in b.iter().filter(|s| s.layer == q) {
                        let joined = p == q && touches(sa) && touches(sb);
                        assert!(joined || sa.rect.apart(&sb.rect, space), "{what}: {p:?} {:?} and {q:?} {:?}", sa.rect, sb.rect);
                    }
                }
            }
        }
        // pins a site apart
        let moved = |cell: &Cell, at: i64, mirrored: bool| {
            let width = cell.bbox().width();
            let x = |p: &Pin| if mirrored { at + width - p.rect.centre().x } else { at + p.rect.centre().x };
            cell.pins.iter().filter(|p| p.usage == Use::Signal).map(x).collect::<Vec<_>>()
        };
        let mut xs = moved(left, 0, left_mirrored);
        xs.extend(moved(right, x, right_mirrored));
        xs.sort();
        assert!(xs.windows(2).all(|pair| pair[1] - pair[0] >= SITE), "{what}: {xs:?}");
    }

    #[test]
    fn row_cells_abut_in_either_order_and_mirrored() {
        let thin = row_cells();
        let thick = vec![sense_inv().compile().unwrap()];
        for group in [&thin, &thick] {
            for left in group {
                for right in group {
                    for (left_mirrored, right_mirrored) in [(false, false), (true, false), (false, true), (true, true)] {
                        abut(left, left_mirrored, right, right_mirrored);
                    }
                }
            }
        }
    }
}
