.subckt pair a b vdd vss
xp b a vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ switch
xn b a tail vss sg13_lv_nmos w=600n l=0.13u
xr tail vss vss rhigh w=0.5u l=2.2u
cw b vss 1f
.ends pair
.subckt top in out vdd vss
x1 in mid vdd vss pair
x2 mid out vdd vss pair
.ends top
