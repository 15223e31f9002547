abide-hold leakage: junction of MR2's drawn n-well on the hold node, from the kit's diode model
.param vin=0.30

* The well is drawn 41.2 um2 with 31.6 um of edge (layout/ota.py), so 3.29 um x 12.53 um here.
* ngspice puts gmin across every junction, 1.2 pA at 0.3 V by default, more than the model's own
* leakage even at 70 C, so gmin is lowered to read the model alone.
.option gmin=1e-18
Vwell well 0 {vin}
Xwell well 0 ddnwpsub w=3.29u l=12.53u

.control
op
let leakage_pa = -i(Vwell) * 1e12
print leakage_pa
.endc
.end
