# ----------------------------------------------------------------------------
# __init__.py          measurements after the SET study
# ----------------------------------------------------------------------------
"""Measurements of the generated layouts, as the SET study takes them."""
