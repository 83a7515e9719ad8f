"""Measurements that turn FESCA bench waveforms into figures."""
