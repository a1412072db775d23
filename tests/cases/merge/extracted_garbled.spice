* cell, extracted by Magic
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=0.3p w=1.5u l=0.13u rfmode
.ends cell
