# ----------------------------------------------------------------------------
# __init__.py          hub-regfile-slices package
# ----------------------------------------------------------------------------
"""hub-regfile-slices: hardened register-file slices for IHP SG13G2."""
