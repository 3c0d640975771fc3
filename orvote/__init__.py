"""Transmission-gate and CPL cells for IHP SG13G2."""
