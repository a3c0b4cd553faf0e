#!/usr/bin/env python3
# ============================================================================
# offset.py
# Residual offset by trip search on dout
# ============================================================================
"""Trip search on dout for one mismatch sample, in both ranges.

The core runs with its bias, restorer, latch and phase drivers; sources play the
sequencer's outputs. Each step starts from the auto-zero operating point in slot 9,
which a long auto-zero converges to, and runs to the end of slot 14. The latch starts
at 0, so a decision that never fires reads as 0.
"""

import os
import sys
from pathlib import Path

import measure

SEARCH_MV = 10.0
RESOLUTION_MV = 0.05

# A - B late in slot 11, at the end of slot 12 and just after the strobe, in slots from slot 9
PROBES = [("ab11_start", 2.25), ("ab11", 2.95), ("ab12", 3.95), ("strobe", 4.1)]

DECK = """HABOC residual offset, one sample
.include "{header}"
.include "{netlist}"
.include "{root}/cells/haboc_core_wires.spice"

.param lowpower=0 slot=6.25n edge=50p
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vdd}}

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
XWIRE a b a1 b1 e f p q 0 haboc_core_wires
XREST a b rens sn rn vdda 0 haboc_restorer
XLAT  sn rn dout vddd 0 haboc_srlatch
Cdout dout 0 50f

.ic v(xlat.q)=0 v(xlat.qb)={{vdd}}
.options method=gear reltol=1e-4 noinit rshunt=1e12
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    root = Path(__file__).resolve().parent.parent
    deck = folder / "offset.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=root))
    spice = measure.Ngspice(deck, folder / "offset.log")
    try:
        spice.command("save v(a) v(b) v(dout) v(vddd)")
        for name, slot in (("fast", 6.25e-9), ("lp", 62.5e-9)):
            if name == "lp":
                spice.command("alterparam lowpower=1")
                spice.command(f"alterparam slot={slot:.6g}")
                spice.command("reset")
            probes = [(probe, when * slot) for probe, when in PROBES]
            seen = {}

            def decide(offset):
                decision, seen[offset] = spice.decide("vos", offset, slot / 50, 6 * slot, probes)
                return decision, seen[offset]["strobe"]

            trip = measure.trip_bracket(decide, -SEARCH_MV * 1e-3, SEARCH_MV * 1e-3, RESOLUTION_MV * 1e-3)
            print(f"residual_{name}_mv = {trip * 1e3:.4f}")
            low, high = seen[-SEARCH_MV * 1e-3], seen[SEARCH_MV * 1e-3]
            # A - B at the end of slot 12 is linear in the input over +-10 mV at a gain near 1.5
            gain = (low["ab12"] - high["ab12"]) / (2 * SEARCH_MV * 1e-3)
            if gain <= 0:
                raise measure.MeasureError(f"Gm1 shows no gain in slot 12 ({gain:.3g})")
            print(f"gain_{name} = {gain:.4f}")
            print(f"drift11_{name}_mv = {(high['ab11'] - high['ab11_start']) * 1e3:.4f}")
            if name == "fast":
                print(f"raw_mv = {high['ab11'] / gain * 1e3:.4f}")
    finally:
        spice.close()


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"offset: {error}")
