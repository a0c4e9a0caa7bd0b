# ----------------------------------------------------------------------------
# __init__.py          NLDM characterisation from the project's ngspice runs
# ----------------------------------------------------------------------------
"""Cell descriptions, decks, runs and the Liberty writer; `python3 -m rfslices.characterise`."""
