"""Sheet resistance of the kit's metals and its temperature scaling."""

# Typical sheet resistance in ohm per square, from the kit's parasitics ITF and
# Magic's extraction file
SHEET_OHM = {
    "Metal1": 0.110,
    "Metal2": 0.088,
    "Metal3": 0.088,
    "Metal4": 0.088,
    "Metal5": 0.088,
    "TopMetal1": 0.018,
    "TopMetal2": 0.011,
}

# Neither kit file gives a temperature coefficient. The metals are aluminium, so the
# bulk value for aluminium is taken for every layer.
TC_PER_K = 0.0039
REFERENCE_C = 27.0


def scale_to(value_at_27c, temp_c):
    """Scale a resistance, or a drop in it at fixed current, from 27 C to temp_c."""
    return value_at_27c * (1.0 + TC_PER_K * (float(temp_c) - REFERENCE_C))
