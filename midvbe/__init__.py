"""Midvbe: an equation-based bandgap sizing tool and the SKY130 reference it sizes."""
