"""ogee-prescale: TSPC and static cells for the SG13G2 core rows."""

__version__ = "0.1.0"
