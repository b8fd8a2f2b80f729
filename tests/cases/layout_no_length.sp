.subckt top in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=1.2u
.ends top
