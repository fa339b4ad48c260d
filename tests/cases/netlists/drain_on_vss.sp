* Test netlist the project wrote for nudge-lib; not taken from the kit.
* Devices use the kit's model names and the kit's line form.
* INV_DVSS: the NMOS is written with its drain on VSS and its source
* towards Y, through a part subcircuit of resistors as the kit's PM_ parts are.
* The hot-carrier resistor belongs on its source.
* NAND2_REV: a two-high NMOS stack, both devices written with the source
* towards Y; the stack node is two nodes joined by a resistor in the cell.

.subckt PART_INV_DVSS%Y vss 1 2 3
r1 1 4 0.5 $layer=M1
r2 4 2 1.5 $layer=M1
r3 4 3 0.8 $layer=M1
c1 4 vss 0.01f
.ends

.subckt INV_DVSS VSS VDD A Y
M0 VSS A N_M0_s VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 N_M1_d A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071
+ $Y=0.162
x_PART_INV_DVSS%Y vss Y N_M0_s N_M1_d PART_INV_DVSS%Y
cc_1 Y A 0.01f
.ends

.subckt NAND2_REV VSS VDD A B Y
M0 VSS A n_mid VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 n_x B Y VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M2 Y A VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
M3 Y B VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
R1 n_mid n_x 0.3
.ends
