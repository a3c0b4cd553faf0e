* ============================================================================
* haboc_valid.spice
* valid pin gated by the latched decision
* ============================================================================

.subckt haboc_valid slot15 sn rn dout valid vddd vss

* ----------------------------------------------------------------------------
* Decision held
* ----------------------------------------------------------------------------

* held_n falls once dout shows the side that the restorer fired. It reads the
* output pin itself, so valid cannot lead dout whatever the pin's load.
Xset         set          sn                      vddd vss  sg13g2_inv_1          $ restorer fired towards 1
Xreset       reset        rn                      vddd vss  sg13g2_inv_1          $ restorer fired towards 0
Xlow         doutb        dout                    vddd vss  sg13g2_inv_1          $ one gate of load on the pin
Xheld        held_n       set dout reset doutb    vddd vss  sg13g2_a22oi_1        $ smallest cell, drives one gate

* A host takes dout on valid's rising edge, so valid trails dout by a delay cell.
Xsetup       held_late_n  held_n                  vddd vss  sg13g2_dlygate4sd1_1  $ about 120 ps of setup for the host

* ----------------------------------------------------------------------------
* Slot 15 gate and pin drive
* ----------------------------------------------------------------------------

* valid = slot15 and not held_late_n
Xgate        valid_i      held_late_n slot15      vddd vss  sg13g2_nor2b_1        $ smallest cell, drives the buffer
Xpin         valid        valid_i                 vddd vss  sg13g2_buf_2          $ pin and 50 fF within 0.1 ns

* ----------------------------------------------------------------------------
* Wire loads (estimates, never drawn)
* ----------------------------------------------------------------------------
Cw_held      held_n       vss  2f
Cw_late      held_late_n  vss  2f
Cw_valid     valid_i      vss  2f

.ends haboc_valid
