"""Noise and timing budget of the lane, and the CDR's jitter transfer."""
