"""semblance: inversion-coefficient sizing of a stacked common-gate UWB LNA on IHP SG13G2."""
