"""Fitting, lane and measurement code of the libpiro receiver."""
