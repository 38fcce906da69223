# Device cells for hvcore and bias
# Each size is drawn once by the kit's generator and written as its own GDS.
# MOS get a gate contact on top only, which keeps the gate nodes light.
set out $::env(DEVICE_DIR)

proc emit {name device params} {
    global out
    load $name -silent
    set p [sky130::${device}_defaults]
    foreach {key value} $params {
        dict set p $key $value
    }
    sky130::${device}_draw $p
    select top cell
    gds write $out/$name.gds
    puts "wrote $out/$name.gds"
}

# HV PMOS
foreach {name w l} {
    pmos_w1_l0p5    1    0.5
    pmos_w2_l0p5    2    0.5
    pmos_w4_l0p5    4    0.5
    pmos_w14_l0p5   14   0.5
    pmos_w0p42_l3   0.42 3
    pmos_w0p42_l1   0.42 1
    pmos_w0p42_l0p5 0.42 0.5
    pmos_w2_l0p7    2    0.7
    pmos_w8_l4      8    4
    pmos_w0p42_l20  0.42 20
    pmos_w0p42_l10  0.42 10
} {
    emit $name sky130_fd_pr__pfet_g5v0d10v5 [list w $w l $l botc 0]
}

# HV NMOS
foreach {name w l} {
    nmos_w0p84_l0p5 0.84 0.5
    nmos_w1p68_l0p5 1.68 0.5
    nmos_w1_l0p5    1    0.5
    nmos_w2_l0p5    2    0.5
    nmos_w0p42_l0p5 0.42 0.5
    nmos_w0p42_l2   0.42 2
    nmos_w8_l4      8    4
    nmos_w1p6_l4    1.6  4
    nmos_w4_l1      4    1
    nmos_w0p42_l4   0.42 4
} {
    emit $name sky130_fd_pr__nfet_g5v0d10v5 [list w $w l $l botc 0]
}

# MIM squares
foreach {name side} {
    mim_3      3
    mim_4      4
    mim_5      5
    mim_5p5    5.5
    mim_6      6
    mim_7      7
    mim_8      8
    mim_12     12
    mim_16p665 16.665
} {
    emit $name sky130_fd_pr__cap_mim_m3_1 [list w $side l $side]
}

# xhigh_po resistors
emit res_l9 sky130_fd_pr__res_xhigh_po_0p35 {l 9}
emit res_l100 sky130_fd_pr__res_xhigh_po_0p35 {l 100}
quit -noprompt
