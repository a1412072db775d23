"""jerboa-phasor measurements, table search and post scripts."""
