Bias start-up device
====================

The first pull-up of the start-up circuit, one 0.15/10 um PMOS with its gate at
vss, drew 0.58 uA, more than the low-power budget allows. Without a capacitor on
ngate, a fast ramp coupled ngate up through the pull-up gates, so a cut start-up
device still passed at slow_cold (startup testbench, schematic).

Fix: a stack of three such PMOS with their gates on ngate draws about 0.1 uA, and
0.25 pF on ngate holds it during the ramp. The cut start-up device now fails
bias_start at slow_cold. At typical and fast_hot the multiplier leaks enough to
start alone, so a fault there is caught only at slow_cold.
