* centre-tapped output inductor on its own, fed by a test current

vdd vdd 0 dc {vdd}
iinj n p dc 0 ac 1
xtank p n vdd ind_ct
