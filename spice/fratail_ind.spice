* fratail_ind: the tank inductor, a lumped model (not drawn; outside the core).
* Centre-tapped 2.0 nH differential: two halves of 0.667 nH coupled with k = 0.5, so
* Ldiff = 2 * 0.667 nH * (1 + 0.5) = 2.0 nH.
* 1.53 ohm in series with each half: Q = w*Ldiff / (2*1.53) = 10 at 2.44 GHz.
* 40 fF from each end to VSS: the winding's capacitance to the substrate.
* L2 is written from the centre tap outwards, so a differential current enters the first
* node of both halves and their fluxes add.
* Ports: TP TN (tank ends), CT (centre tap, tied to VDD at the top level), VSS.
.subckt fratail_ind TP TN CT VSS
L1 TP nP 0.667n
R1 nP CT 1.53
R2 CT nN 1.53
L2 nN TN 0.667n
K12 L1 L2 0.5
C1 TP VSS 40f
C2 TN VSS 40f
.ends fratail_ind
