"""One module a slice; each has build(tpl) -> Slice and a PINS table for its LEF."""
