"""shiver-rings: jitter model, noise sizing, ngspice runner, bit generators,
statistics, spec checker and layout primitives for three TRNG entropy cores
on IHP SG13G2."""
