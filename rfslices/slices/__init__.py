# ----------------------------------------------------------------------------
# __init__.py          slice generators and their shared pins
# ----------------------------------------------------------------------------
"""One module a slice; each has build(tpl) -> Slice and a PINS table for its LEF."""

# bit cell pins, in CDL order
# rfs_dice_bit and rfs_plain_bit share this table: the same pins on the same tracks.
BIT_PINS = {
    "WWL": ("INPUT", "SIGNAL"), "RWL": ("INPUT", "SIGNAL"), "RWLB": ("INPUT", "SIGNAL"),
    "WBLa": ("INPUT", "SIGNAL"), "WBLc": ("INPUT", "SIGNAL"),
    "WBLBb": ("INPUT", "SIGNAL"), "WBLBd": ("INPUT", "SIGNAL"),
    "RBL": ("OUTPUT TRISTATE", "SIGNAL"), "RBLB": ("OUTPUT TRISTATE", "SIGNAL"),
    "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"),
}
