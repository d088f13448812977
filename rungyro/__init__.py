"""rungyro: benches, measurements and model scripts of the sampling-clock PLL."""
