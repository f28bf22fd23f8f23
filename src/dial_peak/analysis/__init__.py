"""Signal analysis of bench waveforms: eye height, deterministic jitter, duty-cycle distortion."""
