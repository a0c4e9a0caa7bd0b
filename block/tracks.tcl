# ----------------------------------------------------------------------------
# tracks.tcl           routing tracks at sg13g2_tech.lef's pitches
# ----------------------------------------------------------------------------
# The platform's make_tracks.tcl lays Metal2 at 0.42 um and Metal3 at 0.48 um, the
# reverse of the technology LEF. The slices' bit lines sit on the LEF's 0.48 um Metal2
# tracks and their word lines on its 0.42 um Metal3 tracks, so the tracks are taken
# from the LEF, as make_tracks does with no pitch given.

# Metal1 to Metal5 from the technology LEF
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer
}

# top metals, unchanged from the platform
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
