Equaliser charge in common mode
===============================

At slow_cold, E and F fell by 5 to 6 mV in common mode when EQ opened, and A
and B rose by 6 to 7 mV before S9 S10 opened (offset deck with vin at the
threshold, schematic, two mismatch seeds, fast range). The shift stayed until
the strobe, and the mismatch of M5 to M8 and of the followers turned it into a
differential error of A - B.

Cause: the NMOS half of EQ (8 um at L = 0.5 um) carries about twice the channel
charge of its PMOS half (8 um at L = 0.13 um) at E's level of 0.59 V, and M7 M8
carry any common-mode step of E and F to A and B, raised by gm78/gm56.

Fix tried: the PMOS half of EQ at 12 um. E's common mode then moved by less
than 1 mV between EQ opening and S9 S10 opening at slow_cold, and the trip
points of four seeds there fell in magnitude by a quarter. At typical it moved
by +4.7 mV and at fast_hot by +13 mV, where E sits higher and the PMOS half
dominates, against -5.6 mV and -1.3 mV before (same deck, one seed), and the
typical trip points moved by about -0.4 mV. The change was taken back. A
balance that holds over the corners needs an equaliser whose two halves see
the same overdrive, or half-size dummies on E and F.
