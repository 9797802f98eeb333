set sizes {
    spec.name keepout_one
    divider.l_shunt.w 1e-05
    divider.l_shunt.s 2.1e-06
    divider.l_shunt.d 6.098e-05
    divider.l_shunt.nr_r 1
}
