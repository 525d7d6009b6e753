"""SIENCA: wideband noise-cancelling differential LNA on IHP SG13G2 (sg13_lv). Product code: ngspice runs,
RF extraction from raw files, the noise model and the trim procedure."""
