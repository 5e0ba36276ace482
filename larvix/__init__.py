"""Larvix: sizes, draws and characterises segmented current-steering unit-cell arrays
on IHP SG13G2 from the kit's own mismatch models."""
