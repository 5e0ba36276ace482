"""Larvix: current-steering unit-cell arrays on IHP SG13G2."""
