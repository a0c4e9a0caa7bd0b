"""One module a slice; each has build(tpl) -> Slice and a PINS table for its LEF."""

# The bit cells' pins, in the order of their CDL: rfs_dice_bit and rfs_plain_bit have the same
# pins on the same tracks (architecture 5.2).
BIT_PINS = {
    "WWL": ("INPUT", "SIGNAL"), "RWL": ("INPUT", "SIGNAL"), "RWLB": ("INPUT", "SIGNAL"),
    "WBLa": ("INPUT", "SIGNAL"), "WBLc": ("INPUT", "SIGNAL"),
    "WBLBb": ("INPUT", "SIGNAL"), "WBLBd": ("INPUT", "SIGNAL"),
    "RBL": ("OUTPUT TRISTATE", "SIGNAL"), "RBLB": ("OUTPUT TRISTATE", "SIGNAL"),
    "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"),
}
