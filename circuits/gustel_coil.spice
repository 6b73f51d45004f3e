* gustel_coil: lumped centre-tapped coil, outside the drawn core
.subckt gustel_coil lp ln vdd vss

* 1.5 nH a side, 3.0 nH across lp-ln, resonates 1.42 pF at 2.44 GHz
lhalfp lp tapp 1.5n
lhalfn ln tapn 1.5n

* series loss for Q = 8 at 2.44 GHz and 27 C: 2 pi 2.44G 1.5n / 8
* TopMetal2 sheet resistance rises 3800 ppm/K
rlossp tapp vdd 2.874 tc1=3.8e-3
rlossn tapn vdd 2.874 tc1=3.8e-3

* winding capacitance to the substrate
cendp lp vss 40f
cendn ln vss 40f
.ends gustel_coil
