"""Measurements that turn simulated waveforms into the synthesizer's figures."""
