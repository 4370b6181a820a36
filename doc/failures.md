# Design failures

Each entry is a failure met while designing Kentri, with its cause and the fix.

## The MASH's select bits followed fb by 1.1 ns

`d_cosim` adds 1 ns to its outputs unless told otherwise, so sel changed about 1.1 ns after fb instead of one flip-flop delay. Its `delay` is now set explicitly.

## Time reversals in the co-simulation at the slow corner

With a 10 ps `d_cosim` delay, the co-simulation cut time steps shorter than ngspice's own step near an edge and printed 286 time-reversal errors at the slow corner with spread on, although sel was still right. The delay is now 200 ps, which is the clock-to-output time of a kit flip-flop (sg13g2_dfrbp_1, 0.19 to 0.29 ns at typical) and stays above the largest step near an edge.

## The MASH started unknown in Icarus

A reset held low from time zero leaves Icarus's flip-flops unknown until the first clock edge, because no falling edge of the reset ever happens. The testbench and the co-simulation wrapper now drive the reset low one delta after time zero.
