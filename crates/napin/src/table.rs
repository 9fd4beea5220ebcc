//! Bilinear lookup in a `Table2`, as an STA tool reads a Liberty table.
use crate::error::{Error, Result};
use crate::model::Table2;

impl Table2 {
    /// A table with strictly increasing indices and a full value grid.
    pub fn new(index_1: Vec<f64>, index_2: Vec<f64>, values: Vec<Vec<f64>>) -> Result<Table2> {
        let t = Table2 { index_1, index_2, values };
        t.validate()?;
        Ok(t)
    }

    pub fn validate(&self) -> Result<()> {
        for (name, ix) in [("index_1", &self.index_1), ("index_2", &self.index_2)] {
            if ix.len() < 2 {
                return Err(Error::Table(format!("{name} has {} points; at least 2 needed", ix.len())));
            }
            if ix.iter().any(|v| !v.is_finite()) {
                return Err(Error::Table(format!("{name} holds a value that is not finite")));
            }
            if ix.windows(2).any(|w| w[1] <= w[0]) {
                return Err(Error::Table(format!("{name} is not strictly increasing: {ix:?}")));
            }
        }
        if self.values.len() != self.index_1.len() {
            return Err(Error::Table(format!(
                "{} rows for {} index_1 points",
                self.values.len(),
                self.index_1.len()
            )));
        }
        for (i, row) in self.values.iter().enumerate() {
            if row.len() != self.index_2.len() {
                return Err(Error::Table(format!(
                    "row {i} has {} values for {} index_2 points",
                    row.len(),
                    self.index_2.len()
                )));
            }
            if row.iter().any(|v| !v.is_finite()) {
                return Err(Error::Table(format!("row {i} holds a value that is not finite")));
            }
        }
        Ok(())
    }

    /// Bilinear interpolation inside the grid. A point outside the grid is
    /// an error: napin's checks never extrapolate.
    pub fn interp(&self, x1: f64, x2: f64) -> Result<f64> {
        let (i, u) = locate(&self.index_1, x1).ok_or_else(|| {
            Error::Table(format!("index_1 value {x1:e} outside [{:e}, {:e}]", self.index_1[0], self.index_1[self.index_1.len() - 1]))
        })?;
        let (j, v) = locate(&self.index_2, x2).ok_or_else(|| {
            Error::Table(format!("index_2 value {x2:e} outside [{:e}, {:e}]", self.index_2[0], self.index_2[self.index_2.len() - 1]))
        })?;
        let z = &self.values;
        Ok((1.0 - u) * (1.0 - v) * z[i][j] + u * (1.0 - v) * z[i + 1][j] + (1.0 - u) * v * z[i][j + 1] + u * v * z[i + 1][j + 1])
    }

    /// Apply `f` to every value.
    pub fn map(&self, f: impl Fn(f64) -> f64) -> Table2 {
        Table2 {
            index_1: self.index_1.clone(),
            index_2: self.index_2.clone(),
            values: self.values.iter().map(|r| r.iter().map(|&v| f(v)).collect()).collect(),
        }
    }
}

/// Interval `k` with `ix[k] <= x <= ix[k+1]` and the fraction of the way
/// across it; `None` outside the grid (a relative slack of 1e-9 is allowed
/// at the ends for rounding).
fn locate(ix: &[f64], x: f64) -> Option<(usize, f64)> {
    let n = ix.len();
    let span = ix[n - 1] - ix[0];
    let eps = 1e-9 * span.abs().max(f64::MIN_POSITIVE);
    if !x.is_finite() || x < ix[0] - eps || x > ix[n - 1] + eps {
        return None;
    }
    let x = x.clamp(ix[0], ix[n - 1]);
    let mut k = 0;
    while k + 2 < n && x > ix[k + 1] {
        k += 1;
    }
    let u = (x - ix[k]) / (ix[k + 1] - ix[k]);
    Some((k, u))
}

#[cfg(test)]
mod tests {
    use super::*;

    /// z = 1 + 2x + 3y + 5xy has all four corners different in every cell,
    /// and bilinear interpolation reproduces it exactly.
    fn bilinear_table() -> Table2 {
        let i1 = vec![0.0, 1.0, 3.0];
        let i2 = vec![10.0, 20.0, 50.0, 60.0];
        let f = |x: f64, y: f64| 1.0 + 2.0 * x + 3.0 * y + 5.0 * x * y;
        let values = i1.iter().map(|&x| i2.iter().map(|&y| f(x, y)).collect()).collect();
        Table2::new(i1, i2, values).unwrap()
    }

    #[test]
    fn on_grid_points_are_exact() {
        let t = bilinear_table();
        for (i, &x) in t.index_1.iter().enumerate() {
            for (j, &y) in t.index_2.iter().enumerate() {
                assert_eq!(t.interp(x, y).unwrap(), t.values[i][j]);
            }
        }
    }

    #[test]
    fn off_grid_in_both_axes_and_in_the_last_interval() {
        let t = bilinear_table();
        let f = |x: f64, y: f64| 1.0 + 2.0 * x + 3.0 * y + 5.0 * x * y;
        // first interval of both axes, last interval of both, and mixed
        for (x, y) in [(0.3, 13.0), (2.2, 57.5), (0.7, 55.0), (2.9, 11.0), (1.5, 35.0)] {
            let got = t.interp(x, y).unwrap();
            assert!((got - f(x, y)).abs() < 1e-9, "({x},{y}): {got} vs {}", f(x, y));
        }
    }

    #[test]
    fn last_interval_uses_the_last_cell_not_the_one_before() {
        // a table that is flat except for its last column and row: an
        // interpolation that reused the cell before the last would give 0.
        let t = Table2::new(
            vec![0.0, 1.0, 2.0],
            vec![0.0, 1.0, 2.0],
            vec![vec![0.0, 0.0, 0.0], vec![0.0, 0.0, 0.0], vec![0.0, 0.0, 8.0]],
        )
        .unwrap();
        assert!((t.interp(1.5, 1.5).unwrap() - 2.0).abs() < 1e-12);
        assert!((t.interp(2.0, 1.75).unwrap() - 6.0).abs() < 1e-12);
    }

    #[test]
    fn outside_the_grid_is_an_error() {
        let t = bilinear_table();
        assert!(t.interp(-0.1, 15.0).is_err());
        assert!(t.interp(1.0, 60.5).is_err());
        assert!(t.interp(f64::NAN, 15.0).is_err());
    }

    #[test]
    fn garbled_tables_are_rejected() {
        assert!(Table2::new(vec![0.0, 0.0], vec![1.0, 2.0], vec![vec![1.0, 2.0], vec![3.0, 4.0]]).is_err());
        assert!(Table2::new(vec![0.0, 1.0], vec![1.0, 2.0], vec![vec![1.0, 2.0]]).is_err());
        assert!(Table2::new(vec![0.0, 1.0], vec![1.0, 2.0], vec![vec![1.0], vec![3.0, 4.0]]).is_err());
        assert!(Table2::new(vec![0.0, 1.0], vec![1.0, 2.0], vec![vec![1.0, f64::NAN], vec![3.0, 4.0]]).is_err());
    }
}
