* Test netlist the project wrote for nudge-lib; not taken from the kit.
* PULLUP_ONLY: only a PMOS touches Y; the NMOS pulls an inner node.
* PASS_ONLY: Y has a PMOS pull-up and an NMOS pass device whose other side
* is an inverter output (a PMOS is on it), so no path through NMOS channels
* only reaches VSS.

.subckt PULLUP_ONLY VSS VDD A Y
M0 n1 A VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M1 n1 A VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
M2 Y n1 VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
.ends

.subckt PASS_ONLY VSS VDD A B Y
M0 n2 B VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M1 n2 B VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
M2 Y A n2 VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M3 Y A VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
.ends
