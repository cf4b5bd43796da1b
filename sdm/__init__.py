"""custom-tuned-sigma-delta: measurement and model code of the modulator."""
