# ----------------------------------------------------------------------------
# devices.tcl          Magic batch procedures for transistors and ties
# ----------------------------------------------------------------------------
# Sourced by the request script that rfslices/devices.py writes for each Magic run.

# --- transistor -------------------------------------------------------------

# one transistor, one cell, one GDS
# Gate contacts and vias are turned off: the slice wires the gate in klayout.db.
proc rfs_mos {kind cellname gdsfile w l nf} {
    set p [dict merge [sg13g2::${kind}_defaults] \
        [dict create w $w l $l nf $nf topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 1]]
    set p [sg13g2::${kind}_check $p]

    # refuse a size the generator changed
    foreach key {w l nf} want [list $w $l $nf] {
        if {[dict get $p $key] != $want} {
            puts stderr "rfs_mos: the generator changed $key from $want to [dict get $p $key]"
            exit 3
        }
    }

    # draw and write
    load $cellname -silent
    box values 0 0 0 0
    sg13g2::${kind}_draw $p
    property parameters $p
    gds write $gdsfile
}

# --- tie --------------------------------------------------------------------

# one tie, painted as sg13g2::subconn_draw paints it
# Magic adds pSD around psd; Metal1 and NWell are left to the slice.
proc rfs_tie {kind cellname gdsfile diff contacts} {
    # ptap1: p+ in the substrate; ntap1: n+ in NWell
    if {$kind eq "ptap1"} {
        set dtype psd; set ctype psc
    } elseif {$kind eq "ntap1"} {
        set dtype nsd; set ctype nsc
    } else {
        puts stderr "rfs_tie: unknown tie kind $kind"
        exit 3
    }

    # diffusion
    units microns
    load $cellname -silent
    box {*}$diff
    paint $dtype

    # 0.16 um contacts by lower-left corner
    foreach c $contacts {
        lassign $c x y
        box $x $y [expr {$x + 0.16}] [expr {$y + 0.16}]
        paint $ctype
    }
    gds write $gdsfile
}
