"""BORA's phase-domain model."""
