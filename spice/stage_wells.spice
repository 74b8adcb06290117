* Gain stage well junctions

* The stage leaves its p-well junctions to the deep n-well to its instance, so that the
* schematic and the extracted stage carry the kit's junction capacitance alike.
* Each load p-well is 31.4 um2 with 22.5 um of edge, 15.8 fF at 0.8 V reverse bias (tt).
* Each pair side has two p-wells, 97.4 um2 with 55.9 um of edge in all, 40.1 fF at 1.4 V
* (tt). Area is near zero and the perimeter raised to give that, because at true area
* the kit card puts the junction behind about 1e-11 ohm, which stops every transient.
* The pair wells sit on the stage's source nodes, which the stage brings out as its ports sa
* and sb, so a junction cannot land on a net that the stage does not have. The extracted
* stage also holds Magic's own 0.12 fF/um2 of each well, so it counts that part twice.
.subckt stage_wells outn outp sa sb dnw
xloadn outn dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=53
xloadp outp dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=53
xpaira sa dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=145
xpairb sb dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=145
.ends
