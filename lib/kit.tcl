# sicmatch kit table: the SKY130 devices the library draws and the layout rules it
# draws them with. Dimensions in um; every coordinate is on the 0.005 um grid.
# Rule names follow the SKY130 design rules that Magic's sky130A DRC deck quotes.

namespace eval sic::kit {
    variable grid 0.005

    # Thick-oxide (g5v0d10v5) MOS devices. Keys: model, polarity, Magic layers for
    # diffusion, diffusion contact, body tap and tap contact, the well (or none),
    # minimum finger width and length.
    variable mos [dict create \
        pfet_g5v0d10v5 [dict create model sky130_fd_pr__pfet_g5v0d10v5 type p \
            diff mvpdiff diffc mvpdc tap mvnsd tapc mvnsc well nwell wmin 0.42 lmin 0.5] \
        nfet_g5v0d10v5 [dict create model sky130_fd_pr__nfet_g5v0d10v5 type n \
            diff mvndiff diffc mvndc tap mvpsd tapc mvpsc well none wmin 0.42 lmin 0.5] \
    ]

    # Row geometry (um).
    variable rule [dict create \
        cont        0.17 \
        sd          0.37 \
        cont_in     0.08 \
        li_end      0.08 \
        m1_w        0.26 \
        m1_end      0.06 \
        riser_w     0.26 \
        riser_pitch 0.60 \
        row_gap     0.40 \
        band_gap    0.45 \
        pad_h       0.33 \
        poly_ext    0.13 \
        break_gap   0.42 \
        tap_gap     0.45 \
        tap_h       0.41 \
        well_enc    0.40 \
        via_w       0.26 \
        track_w     0.30 \
        track_pitch 0.62 \
        track_gap   0.50 \
    ]
}

# sic::kit::device NAME: the device's dict; error naming -dev when the kit lacks it.
proc sic::kit::device {name} {
    variable mos
    if {![dict exists $mos $name]} {
        error "-dev $name: not a MOS device that sicmatch draws in sky130A (known: [join [dict keys $mos] {, }])"
    }
    return [dict get $mos $name]
}

# sic::kit::isnum V: true when V is a plain decimal number (no exponent, hex, Inf, NaN).
proc sic::kit::isnum {v} {
    return [regexp {^([0-9]+(\.[0-9]*)?|\.[0-9]+)$} $v]
}

# sic::kit::ongrid V: true when V (um) lies on the manufacturing grid.
proc sic::kit::ongrid {v} {
    variable grid
    set n [expr {$v / $grid}]
    return [expr {abs($n - round($n)) < 1e-6}]
}

# sic::kit::snap V: V rounded to the grid, printed without float noise.
proc sic::kit::snap {v} {
    variable grid
    return [format %.3f [expr {round($v / $grid) * $grid}]]
}
