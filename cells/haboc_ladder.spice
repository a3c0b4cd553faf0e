* ============================================================================
* haboc_ladder.spice
* Threshold string and transmission-gate tap tree
* ============================================================================

* ----------------------------------------------------------------------------
* Two-way selector
* ----------------------------------------------------------------------------

* pa low or na high passes a, pb low or nb high passes b. PMOS fingers stay at
* 10 um or below, because the sg13_lv_pmos model loses most of its current per
* width for fingers wider than about 15 um.
.subckt haboc_ladder_sel a b y pa pb na nb vdda vss wp=20u nf=2
Xpa y pa a vdda sg13_lv_pmos w={wp} l=0.2u ng={nf} ad={wp*0.19u} as={wp/nf*(0.68u+(nf-2)*0.19u)} pd={wp+nf*0.38u} ps={2*(wp/nf*(1+nf/2)+0.68u+(nf-2)*0.19u)} $ L of lowest on-resistance per width at 0.65 V, ss, -40 C
Xpb y pb b vdda sg13_lv_pmos w={wp} l=0.2u ng={nf} ad={wp*0.19u} as={wp/nf*(0.68u+(nf-2)*0.19u)} pd={wp+nf*0.38u} ps={2*(wp/nf*(1+nf/2)+0.68u+(nf-2)*0.19u)} $ as Xpa, with y on the inner drains
Xna y na a vss  sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 2.1 kohm at 0.65 V, ss, 1.32 V, -40 C
Xnb y nb b vss  sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 2.1 kohm at 0.65 V, ss, 1.32 V, -40 C
Cwy y vss 5f
.ends haboc_ladder_sel

* ----------------------------------------------------------------------------
* String segments
* ----------------------------------------------------------------------------

* A segment of 2^n units from lo to hi puts tap lo + k units on y, with k set
* by bits n-1 to 0. Each level nests two half segments under one selector.
* Selector widths taper towards the tap, because a node near the string sends
* most of its supply-coupled charge back into the string.
.subckt haboc_ladder_seg1 lo hi y
+ p0a p0b n0a n0b vdda vss
Xr0 lo  mid vss rppd w=3u l=0.5u b=0                                $ 66 ohm typical, 58 uA string current
Xr1 mid hi  vss rppd w=3u l=0.5u b=0                                $ 66 ohm
Xs  lo  mid y p0a p0b n0a n0b vdda vss haboc_ladder_sel wp=40u nf=4 $ 0.58 kohm at 0.65 V, slow_cold
.ends haboc_ladder_seg1

.subckt haboc_ladder_seg2 lo hi y
+ p1a p1b n1a n1b p0a p0b n0a n0b vdda vss
Xl lo  mid ylo p0a p0b n0a n0b vdda vss haboc_ladder_seg1
Xh mid hi  yhi p0a p0b n0a n0b vdda vss haboc_ladder_seg1
Xs ylo yhi y   p1a p1b n1a n1b vdda vss haboc_ladder_sel wp=36u nf=4 $ 0.64 kohm at 0.65 V, slow_cold
.ends haboc_ladder_seg2

.subckt haboc_ladder_seg3 lo hi y
+ p2a p2b n2a n2b p1a p1b n1a n1b p0a p0b n0a n0b vdda vss
Xl lo  mid ylo p1a p1b n1a n1b p0a p0b n0a n0b vdda vss haboc_ladder_seg2
Xh mid hi  yhi p1a p1b n1a n1b p0a p0b n0a n0b vdda vss haboc_ladder_seg2
Xs ylo yhi y   p2a p2b n2a n2b vdda vss haboc_ladder_sel wp=32u nf=4 $ 0.73 kohm at 0.65 V, slow_cold
.ends haboc_ladder_seg3

.subckt haboc_ladder_seg4 lo hi y
+ p3a p3b n3a n3b p2a p2b n2a n2b p1a p1b n1a n1b p0a p0b n0a n0b vdda vss
Xl lo  mid ylo p2a p2b n2a n2b p1a p1b n1a n1b p0a p0b n0a n0b vdda vss haboc_ladder_seg3
Xh mid hi  yhi p2a p2b n2a n2b p1a p1b n1a n1b p0a p0b n0a n0b vdda vss haboc_ladder_seg3
Xs ylo yhi y   p3a p3b n3a n3b vdda vss haboc_ladder_sel wp=28u nf=4 $ 0.83 kohm at 0.65 V, slow_cold
.ends haboc_ladder_seg4

.subckt haboc_ladder_seg5 lo hi y
+ p4a p4b n4a n4b p3a p3b n3a n3b p2a p2b n2a n2b p1a p1b n1a n1b p0a p0b n0a n0b vdda vss
Xl lo  mid ylo p3a p3b n3a n3b p2a p2b n2a n2b p1a p1b n1a n1b p0a p0b n0a n0b vdda vss haboc_ladder_seg4
Xh mid hi  yhi p3a p3b n3a n3b p2a p2b n2a n2b p1a p1b n1a n1b p0a p0b n0a n0b vdda vss haboc_ladder_seg4
Xs ylo yhi y   p4a p4b n4a n4b vdda vss haboc_ladder_sel wp=24u nf=4 $ 0.97 kohm at 0.65 V, slow_cold
.ends haboc_ladder_seg5

.subckt haboc_ladder_seg6 lo hi y
+ p5a p5b n5a n5b p4a p4b n4a n4b p3a p3b n3a n3b p2a p2b n2a n2b p1a p1b n1a n1b p0a p0b n0a n0b vdda vss
Xl lo  mid ylo
+ p4a p4b n4a n4b p3a p3b n3a n3b p2a p2b n2a n2b p1a p1b n1a n1b p0a p0b n0a n0b vdda vss haboc_ladder_seg5
Xh mid hi  yhi
+ p4a p4b n4a n4b p3a p3b n3a n3b p2a p2b n2a n2b p1a p1b n1a n1b p0a p0b n0a n0b vdda vss haboc_ladder_seg5
Xs ylo yhi y   p5a p5b n5a n5b vdda vss haboc_ladder_sel wp=20u nf=2 $ 1.16 kohm at 0.65 V, slow_cold
.ends haboc_ladder_seg6

* ----------------------------------------------------------------------------
* Ladder
* ----------------------------------------------------------------------------

.subckt haboc_ladder vref_hi vref_lo c5 c4 c3 c2 c1 c0 tap vdda vss

* PMOS gate lines
* These inverters run from vref_hi rather than vdda, so that a supply step does
* not reach the tap through the overlap of every off PMOS. A high line at
* vref_hi still holds a PMOS off, because no tap is above vref_hi.
Xp5b p5b c5  vref_hi vss sg13g2_inv_1  $ 1 gate of 20 um
Xp5a p5a p5b vref_hi vss sg13g2_inv_1
Xp4b p4b c4  vref_hi vss sg13g2_inv_1  $ 2 gates of 24 um
Xp4a p4a p4b vref_hi vss sg13g2_inv_1
Xp3b p3b c3  vref_hi vss sg13g2_inv_2  $ 4 gates of 28 um
Xp3a p3a p3b vref_hi vss sg13g2_inv_2
Xp2b p2b c2  vref_hi vss sg13g2_inv_4  $ 8 gates of 32 um
Xp2a p2a p2b vref_hi vss sg13g2_inv_4
Xp1b p1b c1  vref_hi vss sg13g2_inv_8  $ 16 gates of 36 um
Xp1a p1a p1b vref_hi vss sg13g2_inv_8
Xp0b p0b c0  vref_hi vss sg13g2_inv_16 $ 32 gates of 40 um
Xp0a p0a p0b vref_hi vss sg13g2_inv_16

* NMOS gate lines
Xn5a n5a c5  vdda vss sg13g2_inv_1 $ at most 32 gates of 3 um
Xn5b n5b n5a vdda vss sg13g2_inv_1
Xn4a n4a c4  vdda vss sg13g2_inv_1
Xn4b n4b n4a vdda vss sg13g2_inv_1
Xn3a n3a c3  vdda vss sg13g2_inv_1
Xn3b n3b n3a vdda vss sg13g2_inv_1
Xn2a n2a c2  vdda vss sg13g2_inv_1
Xn2b n2b n2a vdda vss sg13g2_inv_1
Xn1a n1a c1  vdda vss sg13g2_inv_1
Xn1b n1b n1a vdda vss sg13g2_inv_1
Xn0a n0a c0  vdda vss sg13g2_inv_1
Xn0b n0b n0a vdda vss sg13g2_inv_1

* select line wiring, 2 fF per selector served
Cwp5a p5a vss 2f
Cwp5b p5b vss 2f
Cwn5a n5a vss 2f
Cwn5b n5b vss 2f
Cwp4a p4a vss 4f
Cwp4b p4b vss 4f
Cwn4a n4a vss 4f
Cwn4b n4b vss 4f
Cwp3a p3a vss 8f
Cwp3b p3b vss 8f
Cwn3a n3a vss 8f
Cwn3b n3b vss 8f
Cwp2a p2a vss 16f
Cwp2b p2b vss 16f
Cwn2a n2a vss 16f
Cwn2b n2b vss 16f
Cwp1a p1a vss 32f
Cwp1b p1b vss 32f
Cwn1a n1a vss 32f
Cwn1b n1b vss 32f
Cwp0a p0a vss 64f
Cwp0b p0b vss 64f
Cwn0a n0a vss 64f
Cwn0b n0b vss 64f

* string and tree
* The tree's n-wells sit at vref_hi rather than vdda, so that a supply step does not
* reach the tap through the well junctions. No tap lies above vref_hi, so every
* junction stays reverse biased, and the lower well lowers the PMOS threshold too.
Xtree vref_lo vref_hi tap
+ p5a p5b n5a n5b p4a p4b n4a n4b p3a p3b n3a n3b p2a p2b n2a n2b p1a p1b n1a n1b p0a p0b n0a n0b
+ vref_hi vss haboc_ladder_seg6

.ends haboc_ladder
