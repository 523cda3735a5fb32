use crate::array::MOST_UNITS;
use crate::tech;

pub const BOLTZMANN: f64 = 1.380649e-23;

#[derive(Clone, Debug, PartialEq)]
pub struct Budget {
    pub resolution_bits: u32,
    /// differential full scale in V
    pub full_scale_v: f64,
    pub temperature_k: f64,
}

/// hottest of the specification, 125 °C
pub const HOTTEST_K: f64 = 398.15;

impl Budget {
    /// quantization noise Δ²/12 in V²
    fn quantization_v2(&self) -> f64 {
        let step = self.full_scale_v / 2f64.powi(self.resolution_bits as i32);
        step * step / 12.0
    }

    /// fF at which 2kT/C equals Δ²/12
    pub fn least_ff(&self) -> f64 {
        2.0 * BOLTZMANN * self.temperature_k / self.quantization_v2() * 1e15
    }

    /// figures of capacitor_ff at temperature_k
    pub fn at(&self, temperature_k: f64, capacitor_ff: f64) -> Result<Figures, String> {
        for (name, value, unit) in [("temperature", temperature_k, "K"), ("capacitance", capacitor_ff, "fF")] {
            if !(value.is_finite() && value > 0.0) {
                return Err(format!("the noise has no figures at a {name} of {value} {unit}, which must be finite and above zero"));
            }
        }
        let budget = Budget { temperature_k, ..self.clone() };
        let sampling_v2 = 2.0 * BOLTZMANN * temperature_k / (capacitor_ff * 1e-15);
        // full-scale sine against both noises
        let signal_v2 = self.full_scale_v * self.full_scale_v / 8.0;
        let snr_db = 10.0 * (signal_v2 / (sampling_v2 + self.quantization_v2())).log10();
        let figures = Figures {
            temperature_k,
            least_ff: budget.least_ff(),
            ratio: sampling_v2 / self.quantization_v2(),
            snr_db,
            bits: (snr_db - 1.76) / 6.02,
        };
        // a capacitance or temperature near the ends of the f64 range overflows
        if ![figures.least_ff, figures.ratio, figures.snr_db, figures.bits].iter().all(|value| value.is_finite()) {
            return Err(format!("the noise figures at {temperature_k} K and {capacitor_ff} fF are not finite: {figures:?}"));
        }
        Ok(figures)
    }
}

/// built capacitors at one temperature
#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    pub temperature_k: f64,
    pub least_ff: f64,
    /// sampling over quantization noise
    pub ratio: f64,
    pub snr_db: f64,
    pub bits: f64,
}

/// what set the unit count
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Limit {
    Noise,
    StageCount,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Sizing {
    pub least_ff: f64,
    pub units: usize,
    pub capacitor_ff: f64,
    /// kT/(Cs + Cf) on each half in V²
    pub sampled_v2: f64,
    pub limit: Limit,
}

/// power-of-two count, last stage one unit
pub fn size(budget: &Budget, unit_side: i64, count: usize) -> Result<Sizing, String> {
    let unit_ff = tech::mim_ff(unit_side, unit_side);
    let least_ff = budget.least_ff();
    let mut counts = (0..).map(|k| 1usize << k).take_while(|&n| n <= MOST_UNITS);
    let Some(noise) = counts.find(|&n| n as f64 * unit_ff >= least_ff) else {
        return Err(format!(
            "the noise needs {least_ff:.2} fF for each capacitor, more than the {:.2} fF of {MOST_UNITS} units, the largest array",
            MOST_UNITS as f64 * unit_ff
        ));
    };
    let halved = 1 << (count - 1);
    let (units, limit) = if noise < halved { (halved, Limit::StageCount) } else { (noise, Limit::Noise) };
    let capacitor_ff = units as f64 * unit_ff;
    let sampled_v2 = BOLTZMANN * budget.temperature_k / (2.0 * capacitor_ff * 1e-15);
    Ok(Sizing { least_ff, units, capacitor_ff, sampled_v2, limit })
}

#[cfg(test)]
mod tests {
    use super::*;

    const SIDE: i64 = 5440;

    fn budget(full_scale_v: f64) -> Budget {
        Budget { resolution_bits: 12, full_scale_v, temperature_k: 300.0 }
    }

    #[test]
    fn committed_budget_gives_eight_units() {
        let sizing = size(&budget(2.0), SIDE, 4).unwrap();
        assert!((sizing.least_ff - 416.94).abs() < 0.005, "{}", sizing.least_ff);
        assert_eq!((sizing.units, sizing.limit), (8, Limit::Noise));
        assert!((sizing.capacitor_ff - 499.97).abs() < 0.005, "{}", sizing.capacitor_ff);
        assert!((sizing.sampled_v2 / 4.142e-9 - 1.0).abs() < 1e-3, "{}", sizing.sampled_v2);
    }

    #[test]
    fn hottest_corner_leaves_eleven_and_a_half_bits() {
        let budget = budget(2.0);
        let hot = budget.at(HOTTEST_K, 500.0).unwrap();
        assert!((hot.ratio - 1.107).abs() < 0.001, "{}", hot.ratio);
        assert!((hot.snr_db - 70.77).abs() < 0.01, "{}", hot.snr_db);
        assert!((hot.bits - 11.46).abs() < 0.005, "{}", hot.bits);
        assert!((hot.least_ff - 553.35).abs() < 0.01, "{}", hot.least_ff);
        let room = budget.at(300.0, 500.0).unwrap();
        assert!((room.ratio - 0.834).abs() < 0.001 && (room.snr_db - 71.37).abs() < 0.01, "{room:?}");
        assert!((budget.at(300.0, budget.least_ff()).unwrap().ratio - 1.0).abs() < 1e-12);
    }

    #[test]
    fn figures_need_a_finite_positive_temperature_and_capacitance() {
        let budget = budget(2.0);
        for temperature_k in [0.0, -1.0, f64::NAN, f64::INFINITY] {
            let message = budget.at(temperature_k, 500.0).unwrap_err();
            assert!(message.starts_with(&format!("the noise has no figures at a temperature of {temperature_k} K")), "{message}");
        }
        for capacitor_ff in [0.0, -500.0, f64::NAN, f64::INFINITY] {
            let message = budget.at(300.0, capacitor_ff).unwrap_err();
            assert!(message.starts_with(&format!("the noise has no figures at a capacitance of {capacitor_ff} fF")), "{message}");
        }
        // small but sound values give figures, and values that overflow do not
        assert!(budget.at(1e-3, 500.0).is_ok() && budget.at(300.0, 1e-3).is_ok());
        for (temperature_k, capacitor_ff) in [(300.0, f64::MIN_POSITIVE), (f64::MAX, 500.0)] {
            let message = budget.at(temperature_k, capacitor_ff).unwrap_err();
            assert!(message.contains("are not finite"), "{message}");
        }
    }

    #[test]
    fn sixteen_units_at_one_and_a_half_volts() {
        let sizing = size(&budget(1.5), SIDE, 4).unwrap();
        assert!((sizing.least_ff - 741.23).abs() < 0.005, "{}", sizing.least_ff);
        assert_eq!(sizing.units, 16);
    }

    #[test]
    fn power_of_two_step_just_met_and_just_missed() {
        // at 1.8265 V, 7.9991 units
        assert_eq!(size(&budget(1.8265), SIDE, 1).unwrap().units, 8);
        // at 1.8263 V, 8.0009 units
        assert_eq!(size(&budget(1.8263), SIDE, 1).unwrap().units, 16);
    }

    #[test]
    fn largest_array_just_met_and_just_missed() {
        // at 0.6458 V, 63.986 units
        assert_eq!(size(&budget(0.6458), SIDE, 4).unwrap().units, 64);
        // at 0.6456 V, 64.026 units
        let message = size(&budget(0.6456), SIDE, 4).unwrap_err();
        assert_eq!(message, "the noise needs 4001.37 fF for each capacitor, more than the 3999.76 fF of 64 units, the largest array");
    }

    #[test]
    fn stage_count_raises_a_small_array() {
        // 8 bits at 2 V need 1.63 fF, which one unit meets
        let small = Budget { resolution_bits: 8, ..budget(2.0) };
        let sizing = size(&small, SIDE, 4).unwrap();
        assert_eq!((sizing.units, sizing.limit), (8, Limit::StageCount));
        assert_eq!(size(&small, SIDE, 1).unwrap().units, 1);
    }
}
