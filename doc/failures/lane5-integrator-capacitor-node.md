# Lane: integrator set by .ic fell back to its dark state

## Failure

The lane's integrator was moved to the model's with-data state by a switch and a controlled source on rx_afe's
ctlp. They were removed, and the transient set ctlp to ctln plus the model's state (-69.627 mV at tt) by `.ic`,
with every other named node held at the dark operating point as before. In the lane at tt
(`signoff sim signoff/lane.toml lane --corner tt`, schematic, uncommitted working tree on commit 86041a2) the
integrator read -69.627 mV at the first instant, as set, then -6.43 mV at the next time point, -1.62 mV at 0.1 ns
and -1.38 mV at the end of the run. A check at the first instant alone passed.

## Cause

The kit's cap_cmim places its capacitor behind a 55 mohm resistor on an inner node of its own (xcint.1 in
ofs_amp). The dark operating point's `.ic` cards held that node at the dark state, so the capacitor's charge
started there and pulled ctlp with it as soon as the nodes were released at t=0.

## Fix

The lane sets xcint.1 to the same value as ctlp. The start is checked from the transient's own data at the first
instant and again 0.1 ns later, each within 0.5 mV of the model's state, and the lane fails otherwise. In the
rerun at tt the integrator read -69.627 mV at the first instant, -69.618 mV at 0.1 ns and -68.84 mV at the end
of the run, and the lane's figures agreed with the switched start to within 0.01 ps and 0.01 mV when measured
the same way.
