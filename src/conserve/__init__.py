"""conserve: sizes, lays out and proves a zero-aware 8T SRAM column on IHP SG13G2."""

__version__ = "0.1.0"
