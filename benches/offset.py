#!/usr/bin/env python3
# ============================================================================
# offset.py
# Residual offset by trip search on dout
# ============================================================================
"""Trip search for one mismatch sample, in both ranges.

The core runs with its bias, restorer, latch and phase drivers; sources play the
sequencer's outputs. Each run starts from the auto-zero operating point in slot 9,
which a long auto-zero converges to, and stops as soon as the decision is made, or
at the end of slot 14.
"""

import os
import sys
from pathlib import Path

import measure

SEARCH_MV = 20.0
SPAN_MV = 1.0
RESOLUTION_MV = 0.02

# probe times in slots from slot 9: A - B in slot 11 and at the end of slot 12, E - F and
# the common mode of E and F as EQ opens and at the strobe
PROBES = [("ab11_start", "ab", 2.25), ("ab11", "ab", 2.95), ("ab12", "ab", 3.95),
          ("ef_eq", "ef", 3.0), ("ef_strobe", "ef", 4.0),
          ("efcm_eq", "efcm", 3.0), ("efcm_strobe", "efcm", 4.0)]

# Growth of A - B over a window after the strobe, in slots. A - B itself starts from the
# stored offset, so its growth is what falls through zero where the regeneration turns
# from 0 to 1. The fast window is linear in the input over several mV. In the low-power
# range an early window (0.04 to 0.15 slot) turned up to 0.1 mV away from the decision,
# while this one, about two regeneration time constants on, turned within 0.01 mV of it
# through runs at +-1 mV (four samples, typical and slow_cold, extracted core).
GROWTH = {"fast": (0.1, 0.3), "lp": (0.2, 0.3)}

# dout is read at the end of slot 14, before valid rises. A run goes on for up to two
# slots more, until dout has risen or the restorer has reset the latch, which starts at 0,
# so that a decision towards 1 that comes too late still gives its time.
DEADLINE_SLOTS = 6
EXTRA_SLOTS = 2

DECK = """HABOC residual offset, one sample
.include "{header}"
.include "{netlist}"

.param lowpower=0 slot=6.25n edge=50p
Vdda vdda_src 0 {{vdd}}
Rdda vdda_src vdda 0.5
Cdda vdda 0 100p
Vddd vddd_src 0 {{vdd}}
Rddd vddd_src vddd 0.5
Cddd vddd 0 100p

* ----------------------------------------------------------------------------
* Sequencer outputs from slot 9
* ----------------------------------------------------------------------------

Vaz    az     0 pwl(0 {{vdd}} {{2*slot}} {{vdd}} {{2*slot+edge}} 0)
Veq    eq     0 pwl(0 0 {{slot}} 0 {{slot+edge}} {{vdd}} {{3*slot}} {{vdd}} {{3*slot+edge}} 0)
Vcross cross  0 pwl(0 0 {{2*slot}} 0 {{2*slot+edge}} {{vdd}} {{3*slot}} {{vdd}} {{3*slot+edge}} 0 {{4*slot}} 0 {{4*slot+edge}} {{vdd}})
Vtap   tap    0 pwl(0 {{vdd}} {{3*slot}} {{vdd}} {{3*slot+edge}} 0)
Vsam   sample 0 pwl(0 0 {{3*slot}} 0 {{3*slot+edge}} {{vdd}})
Vren   ren    0 pwl(0 0 {{4*slot}} 0 {{4*slot+edge}} {{vdd}})
Vfast  fast   0 {{vdd*(1-lowpower)}}
Vzero  zero   0 0

XDRV az eq cross tap sample ren zero fast zero zero zero zero zero zero vddd 0
+    s1 s1b s2 s2b azs azsb x xb eqs eqsb rens fasts fastsb c5 c4 c3 c2 c1 c0 validout haboc_drivers

* ----------------------------------------------------------------------------
* Core, threshold and input
* ----------------------------------------------------------------------------

Vthr  thr_src 0 {{(vref_lo+vref_hi)/2}}
Rthr  thr_src thr 2k
Vos   vin_src thr_src dc 0
Rin   vin_src vin 1k

XBIAS vdda 0 fasts fastsb nbias haboc_bias
XCORE vin thr a b a b a1 b1 e f p q nbias s1 s1b s2 s2b azs azsb x xb eqs eqsb vdda 0 haboc_core
XREST a b rens sn rn vdda 0 haboc_restorer
XLAT  sn rn dout vddd 0 haboc_srlatch
XDEC  vdda vddd 0 haboc_decap
Cdout dout 0 50f

.ic v(xlat.q)=0 v(xlat.qb)={{vdd}}
* Newton and gmin stepping both fail at the operating point, and source stepping
* finds it; without the gmin steps it takes 0.25 s in place of 2.3 s, at the same
* node voltages to 1e-10 V (extracted core, typical).
.options method=gear reltol=1e-4 noinit rshunt=1e12 gminsteps=0
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    root = Path(__file__).resolve().parent.parent
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = folder / "offset.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=root))
    spice = measure.Ngspice(deck, folder / "offset.log")
    vectors = {"ab": "v(a) - v(b)", "ef": "v(e) - v(f)", "efcm": "(v(e) + v(f))/2"}
    stops = [("dout", ">", 0.8 * vdd), ("rn", "<", vdd / 2)]
    try:
        spice.command("save v(a) v(b) v(e) v(f) v(sn) v(rn) v(dout) v(vddd)")
        for name, slot in (("fast", 6.25e-9), ("lp", 62.5e-9)):
            if name == "lp":
                spice.command("alterparam lowpower=1")
                spice.command(f"alterparam slot={slot:.6g}")
                spice.command("reset")
            probes = [(probe, vector, when * slot) for probe, vector, when in PROBES]
            probes += [(f"growth_{end}", "ab", (4 + when) * slot) for end, when in zip("ab", GROWTH[name])]
            seen = {}

            def growth(values):
                return values["growth_b"] - values["growth_a"]

            def decide(offset):
                arguments = ("vos", offset, slot / 50, 4 * slot, DEADLINE_SLOTS * slot,
                             (DEADLINE_SLOTS + EXTRA_SLOTS) * slot, probes, vectors)
                # a run goes on at least to the end of the growth window, so that every run gives it
                hold = (4 + GROWTH[name][1]) * slot
                try:
                    decision, seen[offset], lateness = spice.decide_timed(*arguments, stops=stops, hold=hold)
                except measure.MeasureError:
                    # Without gmin stepping the operating point failed in one run of
                    # 16 samples (schematic, slow_cold, low-power range), and in one
                    # run of another (extracted, slow_cold) the pseudo-transient
                    # operating point left the latch set. Such a run is repeated once
                    # with gmin stepping; a second failure stops the bench.
                    print(f"offset: the {name} run at {offset * 1e3:.4f} mV is repeated with gmin stepping; "
                          f"see {spice.log.name}")
                    spice.command("option gminsteps=1")
                    decision, seen[offset], lateness = spice.decide_timed(*arguments, stops=stops, hold=hold)
                    spice.command("option gminsteps=0")
                return decision, growth(seen[offset]), lateness

            trip = measure.trip_timed(decide, 0.0, SPAN_MV * 1e-3, RESOLUTION_MV * 1e-3, SEARCH_MV * 1e-3)
            print(f"residual_{name}_mv = {trip * 1e3:.4f}")
            print(f"runs_{name} = {len(seen)}")
            low, high = seen[-SPAN_MV * 1e-3], seen[SPAN_MV * 1e-3]
            # A - B at the end of slot 12 is linear in the input over +-10 mV at a gain near 1.5
            gain = (low["ab12"] - high["ab12"]) / (2 * SPAN_MV * 1e-3)
            if gain <= 0:
                raise measure.MeasureError(f"Gm1 shows no gain in slot 12 ({gain:.3g})")
            print(f"gain_{name} = {gain:.4f}")
            # where the regeneration turns, from the growth of the first two runs; the trip
            # point lies above it by what the deadline leaves of late decisions towards 1
            turn = SPAN_MV * 1e-3 * (growth(low) + growth(high)) / (growth(low) - growth(high))
            print(f"turn_{name}_mv = {turn * 1e3:.4f}")
            print(f"drift11_{name}_mv = {(high['ab11'] - high['ab11_start']) * 1e3:.4f}")
            nearest = seen[min(seen, key=lambda offset: abs(offset - trip))]
            print(f"ef_eq_{name}_mv = {nearest['ef_eq'] * 1e3:.4f}")
            print(f"ef_step_{name}_mv = {(nearest['ef_strobe'] - nearest['ef_eq']) * 1e3:.4f}")
            print(f"efcm_step_{name}_mv = {(nearest['efcm_strobe'] - nearest['efcm_eq']) * 1e3:.4f}")
            if name == "fast":
                print(f"raw_mv = {high['ab11'] / gain * 1e3:.4f}")
    finally:
        spice.close()


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"offset: {error}")
