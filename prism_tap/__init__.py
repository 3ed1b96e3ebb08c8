"""prism-tap: 60 GHz receive amplifier on IHP SG13G2."""
