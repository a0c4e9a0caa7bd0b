"""The SET study's own measurements: pulse, bisection, LET, depletion depth, pair spacing."""
