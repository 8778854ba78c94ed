"""dhara-front measurements: PRBS stimulus, eye, integrated input noise, plots."""
