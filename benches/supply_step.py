#!/usr/bin/env python3
# ============================================================================
# supply_step.py
# Trip-point shift for a supply step during compare
# ============================================================================
"""Trip search on dout with and without a 50 mV supply step, at one corner.

The channel's analog blocks and phase drivers run from one supply fed through 2 ohm
and 1 nH; sources play the sequencer's outputs. The step is 50 mV with 1 ns edges,
up and down, at codes 0 and 63. In the fast range it comes 3 ns before the strobe,
where Gm1 still settles on the input, and at the strobe; in the low-power range it
comes 3 ns before the strobe only, to keep the run within CI time. Each run starts
from the operating point of slot 9, before EQ closes, and ends at the end of slot 14,
before valid rises, so a shift is the difference of two such runs. The shift
is printed as a magnitude for every case.
"""

import os
import sys
from pathlib import Path

import measure

STEP_V = 0.05
WINDOW_MV = 8.0
RESOLUTION_MV = 0.2

# Slot 11 starts a slot and a quarter into the run. An operating point taken with EQ
# closed can hold A and B near the supply in the low-power range, a state that the
# sequence never reaches, so the run starts before EQ closes.
START = 1.25

# step times in slots from the start of slot 11: late in slot 12, and at the strobe; the
# low-power range runs only the late step, where Gm1 still settles on the input
TIMES = {"late": (2.0, -3e-9), "strobe": (2.0, 0.0)}
TIMES_LP = {"late": (2.0, -3e-9)}

DECK = """HABOC supply step, one corner
.include "{header}"
.include "{netlist}"
.include "{root}/cells/haboc_core_wires.spice"

.param lowpower=0 slot=6.25n edge=50p code=0 rise=1n step=0 when=1
Vsup sup_src 0 pwl(0 {{vdd}} {{when}} {{vdd}} {{when+rise}} {{vdd+step}})
Rsup sup_src sup_l 2
Lsup sup_l vsup 1n
* The resistor damps the inductor's resonance with the few fF at its node, which
* stopped the solver at fast_hot. It is 100 ohm against 2 ohm of the inductor at 300 MHz.
Rdamp sup_l vsup 100
Vrlo vrlo_src 0 {{vref_lo}}
Rrlo vrlo_src vref_lo 10
Vrhi vrhi_src 0 {{vref_hi}}
Rrhi vrhi_src vref_hi 10

* ----------------------------------------------------------------------------
* Sequencer outputs from slot 9
* ----------------------------------------------------------------------------

.param s11={start}*slot s12={{s11+slot}} s13={{s11+2*slot}}
Vaz    az     0 pwl(0 {{vdd}} {{s11}} {{vdd}} {{s11+edge}} 0)
Veq    eq     0 pwl(0 0 {{s11-slot}} 0 {{s11-slot+edge}} {{vdd}} {{s12}} {{vdd}} {{s12+edge}} 0)
Vcross cross  0 pwl(0 0 {{s11}} 0 {{s11+edge}} {{vdd}} {{s12}} {{vdd}} {{s12+edge}} 0 {{s13}} 0 {{s13+edge}} {{vdd}})
Vtap   tap    0 pwl(0 {{vdd}} {{s12}} {{vdd}} {{s12+edge}} 0)
Vsam   sample 0 pwl(0 0 {{s12}} 0 {{s12+edge}} {{vdd}})
Vren   ren    0 pwl(0 0 {{s13}} 0 {{s13+edge}} {{vdd}})
Vfast  fast   0 {{vdd*(1-lowpower)}}
Vcode  qcode  0 {{vdd*code/63}}
Vzero  zero   0 0

XDRV az eq cross tap sample ren zero fast qcode qcode qcode qcode qcode qcode vsup 0
+    s1 s1b s2 s2b azs azsb x xb eqs eqsb rens fasts fastsb c5 c4 c3 c2 c1 c0 validout haboc_drivers

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------

Vthr  thr_src 0 {{vref_lo+code*(vref_hi-vref_lo)/64}}
Vos   vin_src thr_src dc 0
Rin   vin_src vin 1k

XBIAS vsup 0 fasts fastsb nbias haboc_bias
XLAD  vref_hi vref_lo c5 c4 c3 c2 c1 c0 thr vsup 0 haboc_ladder
XCORE vin thr a b a b a1 b1 e f p q nbias s1 s1b s2 s2b azs azsb x xb eqs eqsb vsup 0 haboc_core
XWIRE a b a1 b1 e f p q 0 haboc_core_wires
XREST a b rens sn rn vsup 0 haboc_restorer
XLAT  sn rn dout vsup 0 haboc_srlatch
Cdout dout 0 50f

.ic v(xlat.q)=0 v(xlat.qb)={{vdd}}
.options method=gear reltol=1e-4 noinit rshunt=1e12
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    root = Path(__file__).resolve().parent.parent
    deck = folder / "supply_step.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=root,
                                start=START))
    spice = measure.Ngspice(deck, folder / "supply_step.log")
    window, resolution = WINDOW_MV * 1e-3, RESOLUTION_MV * 1e-3
    try:
        spice.command("save v(dout) v(vsup) v(a) v(b)")
        for name, slot in (("fast", 6.25e-9), ("lp", 62.5e-9)):
            for code in (0, 63):

                def search(centre, step, when):
                    spice.command(f"alterparam lowpower={int(name == 'lp')}")
                    spice.command(f"alterparam slot={slot:.6g}")
                    spice.command(f"alterparam code={code}")
                    spice.command(f"alterparam step={step:.6g}")
                    spice.command(f"alterparam when={when:.6g}")
                    spice.command("reset")

                    strobe = (START + 2) * slot

                    def decide(offset):
                        decision, seen = spice.decide("vos", offset, slot / 50, strobe + 2 * slot,
                                                      probes=[("ab", strobe + 0.1 * slot)], supply="vsup")
                        return decision, seen["ab"]

                    return measure.trip_bracket(decide, centre - window, centre + window, resolution)

                base = search(0.0, 0.0, START * slot)
                print(f"trip_{name}_code{code}_mv = {base * 1e3:.4f}")
                shifts = []
                for label, (slots, offset) in (TIMES if name == "fast" else TIMES_LP).items():
                    for sign in (1, -1):
                        trip = search(base, sign * STEP_V, (START + slots) * slot + offset)
                        shifts.append(trip - base)
                        print(f"{name} code {code} step {sign * STEP_V * 1e3:+.0f} mV {label}: "
                              f"trip moves {(trip - base) * 1e3:+.3f} mV")
                        print(f"shift_mv = {abs(trip - base) * 1e3:.4f}")
                print(f"worst_{name}_code{code}_mv = {measure.worst(shifts) * 1e3:.4f}")
    finally:
        spice.close()


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"supply_step: {error}")
