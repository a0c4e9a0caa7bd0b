# Magic 8.3 batch procedures for the IHP SG13G2 device generators.
# Sourced by the request script that rfslices/devices.py writes; run as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc SCRIPT

# One transistor from the kit's generator (sg13g2::sg13_lv_nmos or sg13g2::sg13_lv_pmos), drawn
# into a cell of its own and written as GDS. Gate contacts and vias are left to the slice,
# which wires the gate in klayout.db.
proc rfs_mos {kind cellname gdsfile w l nf} {
    set p [dict merge [sg13g2::${kind}_defaults] \
        [dict create w $w l $l nf $nf topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 1]]
    set p [sg13g2::${kind}_check $p]
    foreach key {w l nf} want [list $w $l $nf] {
        if {[dict get $p $key] != $want} {
            puts stderr "rfs_mos: the generator changed $key from $want to [dict get $p $key]"
            exit 3
        }
    }
    load $cellname -silent
    box values 0 0 0 0
    sg13g2::${kind}_draw $p
    property parameters $p
    gds write $gdsfile
}

# A substrate or well tie painted with the kit's tie types, as sg13g2::subconn_draw does:
# psd/psc (p+ in the substrate, ptap1) or nsd/nsc (n+ in NWell, ntap1). The diffusion is one
# box; each contact is a 0.16 um square at the given lower-left corner. Magic adds pSD around
# psd. Metal1 and NWell are drawn by the slice.
proc rfs_tie {kind cellname gdsfile diff contacts} {
    if {$kind eq "ptap1"} {
        set dtype psd; set ctype psc
    } elseif {$kind eq "ntap1"} {
        set dtype nsd; set ctype nsc
    } else {
        puts stderr "rfs_tie: unknown tie kind $kind"
        exit 3
    }
    units microns
    load $cellname -silent
    box {*}$diff
    paint $dtype
    foreach c $contacts {
        lassign $c x y
        box $x $y [expr {$x + 0.16}] [expr {$y + 0.16}]
        paint $ctype
    }
    gds write $gdsfile
}
