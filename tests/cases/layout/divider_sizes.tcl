set sizes {
    spec.name                    layout_case
    divider.c_in.w               1.26e-05
    divider.c_in.l               1.26e-05
    divider.c_in.value           2.40156e-13
    divider.c_carrier.w          8.895e-06
    divider.c_carrier.l          8.895e-06
    divider.c_carrier.value      1.20105e-13
    divider.c_peaking.w          8.895e-06
    divider.c_peaking.l          8.895e-06
    divider.c_peaking.value      1.20105e-13
    divider.l_shunt.value        1.50146e-10
    divider.l_shunt.w            1e-05
    divider.l_shunt.s            2.1e-06
    divider.l_shunt.nr_r         1
    divider.r_iso.w              8e-06
    divider.r_iso.l              5e-07
    divider.r_iso.b              0
    divider.r_iso.value          24.9878
}
