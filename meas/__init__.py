"""Measurement code of initpredict: turns a bench's waveforms into the figures it prints."""
