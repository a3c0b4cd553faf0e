* ============================================================================
* haboc_decap.spice
* Damped decoupling of the analog and logic supplies
* ============================================================================

* Each damped unit is an NMOS in inversion, 10 pF from 800 um2 of gate, behind rppd
* of 20 ohm. Four of them give 40 pF behind 5 ohm, about sqrt(1 nH / 40 pF), which
* damps the resonance with the package's 1 nH. The gate is 2 um long so that the
* channel's own resistance, which the quasi-static model does not show, stays below
* 1 ohm a unit.
*
* The capacitor on the pin is cap_cmim, which is linear. With a MOS unit there, decide
* at ss, 1.32 V, -40 C stopped with a time step too small at vdda as the restorer
* fired. The MIM layer lies above the MOS array, so the two can share their area.

.subckt haboc_decap_pin top vss
XC top vss cap_cmim w=81.6u l=81.6u $ 10 pF, keeps the pin from being fed by resistors alone
.ends haboc_decap_pin

.subckt haboc_decap_damped top vss
XR top mid vss rppd w=10u l=0.5u b=0                                              $ 20 ohm, four in parallel give sqrt(1 nH / 40 pF)
XC vss mid vss vss sg13_lv_nmos w=400u l=2u ng=40 ad=76p as=79p pd=415.2u ps=435.8u $ 10 pF, 2 um gate, 40 fingers of 10 um
.ends haboc_decap_damped

.subckt haboc_decap vdda vddd vss

* ----------------------------------------------------------------------------
* Analog supply
* ----------------------------------------------------------------------------

XA0 vdda vss haboc_decap_pin    $ 10 pF on the pin
XA1 vdda vss haboc_decap_damped $ 40 pF through 5 ohm
XA2 vdda vss haboc_decap_damped
XA3 vdda vss haboc_decap_damped
XA4 vdda vss haboc_decap_damped

* ----------------------------------------------------------------------------
* Logic supply
* ----------------------------------------------------------------------------

XD0 vddd vss haboc_decap_pin    $ as the analog supply
XD1 vddd vss haboc_decap_damped
XD2 vddd vss haboc_decap_damped
XD3 vddd vss haboc_decap_damped
XD4 vddd vss haboc_decap_damped

.ends haboc_decap
