* ============================================================================
* haboc_restorer.spice
* Self-timed level restorer on the regenerated swing
* ============================================================================

.subckt haboc_restorer a b ren sn rn vdda vss

* ----------------------------------------------------------------------------
* Skewed detectors
* ----------------------------------------------------------------------------

* Detector A compares a PMOS on A with four times the mirrored current of a PMOS on B.
* It stays low in the reference state and across common-mode drift, and trips only
* once B - A passes about 80 mV, which regeneration alone reaches.
XPA  da a  vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ shortest L: more current than L = 0.25 um at the same gate load on A
XPAR ma b  vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ as XPA, on the other side
XNAR ma ma vss  vss  sg13_lv_nmos w=0.25u l=0.5u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ narrow: little charge on ma and, through XNA, on da
XNA  da ma vss  vss  sg13_lv_nmos w=1u l=0.5u   ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ four times XNAR, trips at about 80 mV of B - A; a small drain on da

XPB  db b  vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ as XPA
XPBR mb a  vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u $ as XPA
XNBR mb mb vss  vss  sg13_lv_nmos w=0.25u l=0.5u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u $ as XNAR
XNB  db mb vss  vss  sg13_lv_nmos w=1u l=0.5u   ng=1 ad=0.29p as=0.29p pd=2.6u ps=2.6u   $ as XNA

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------

* A falls when vin is above the threshold, so detector A sets
XGA sn da ren vdda vss sg13g2_nand2_1 $ smallest gate, a few fF on da
XGB rn db ren vdda vss sg13g2_nand2_1 $ as XGA

.ends haboc_restorer
