"""Measurements of the lagless_sar10 benches: offset, noise, spectra and DC transfer."""
