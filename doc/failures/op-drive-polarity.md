# Overdriven operating point did not converge

## Failure

The second operating point of benches/op.sp, with 4 mA driven from padn into padp, failed at tt. Dynamic gmin stepping, true gmin stepping, source stepping and the transient fallback all failed, and every node ended as nan. A dc sweep of the drive from zero failed at its first step of 0.1 mA.

## Cause

Reduced decks at tt located the failure in the demultiplexers. The offset-cancelled chain converged with the drive in under two seconds, and so did the chain with clk_buf and samplers, with retime added, or with div2 added. The chain with clk_buf, samplers, div2 and demux_a failed, and the same deck with the drive reversed converged in four seconds.

The likely cause is the stopped clock. The start offset of div2 leaves c2p and c2n about 2 mV apart at rest, so half of the demux latches have slightly more current in the hold pair than in the track pair. Such a latch can hold either state against its input, and Newton iteration did not find the state that a high padp requires. With zero input the samplers already settle with rp below rn, which is the state that a high padn gives.

## Fix

The drive now lifts padn. Both operating points converge at tt, ss_hot, ss_cold and ff_cold, and every stage of the chain is fully switched in the second one. The chain and samplers are symmetric, so the other polarity would show the same voltages on the opposite devices.
