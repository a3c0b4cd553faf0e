Plate holds of 10 um and the tap's tab
======================================

With CP and CQ resized from 8.16 um to 10 um square, the kit DRC of the drawn
core failed on TM1.b at both plate holds, where their TopMetal1 came 1.46 um
from the tabs of the upper storage units and from the vss strips (1.64 um
needed), and on M3.b, where the via stack of the top-plate tab of CP sat
0.01 um from a drop of the P row.

Cause: the kit's cmim PCell draws its TopMetal1 0.3 um inside the plate at
8.16 um but 0.04 um beyond it at 10 um, so the gaps that the script left
beside the plate holds were no longer enough. Once they were widened, Ctap
moved 1 um further out, and the via stack of its top-plate tab on the tap
track of the P channel landed between the edge jumpers of vss and vdda (M4.b).
Moved inward, the stack left no place for the jumper of P at 3 um from it.

Fix: the plate holds stand 3 um from the storage array and from the vss strips
(2.5 um before), which moves the tab of CP off the drop. The tap's tab comes
down 6.1 um from the right edge of Ctap, 0.55 um inside the vss jumper, and the
bottom-plate tab of Ctap 8 um from it, past that jumper. DRC is clean, E and P
find their places at -37.10 um and -38.70 um, and the tap couples 0.09 fF to P
(0.15 fF with the tab at 5 um).
