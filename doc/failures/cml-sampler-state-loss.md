# Sampler slave lost its state at the clock edge

## Failure

The first run of benches/demux.sp at tt reported two stream errors in 128 bits. The slave of sampler_f flipped about 15 ps after it had closed, and the retime latch passed the wrong bit on to demux_b.

## Cause

Every latch output shrank to about a third of its swing at each clock crossing. The clock pair's common emitter follows the higher of the two clock inputs, so it dips at every crossing, and the drain of the tail (20 lv units, about 190 fF) took nearly half of the tail current to follow that dip. The slave therefore closed on a state of about 70 mV while its master, already open, swung to the new bit. Coupling from that swing through the off track pair was enough to tip the weak state. A unit run of the samplers with an ideal tail current kept about 170 mV at the same instant, which confirmed the cause.

## Fix

The tail is folded in pairs of units (ng=2), which brings its node to about 140 fF. A cap_cmim across each latch output (about 24 fF at 2 mA, scaled with the tail) carries the state through the dip and slows the master output seen by a closing slave. The weakest held state at a clock crossing in the demux bench is now 0.12 V at tt, and the bench reports no stream errors.
