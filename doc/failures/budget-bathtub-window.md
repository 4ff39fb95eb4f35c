# Model bathtub: left wall outside the recorded window

## Failure

The first bathtub run at tt recorded the sampler input over one bit centred on the model's latch decision. The error rate stayed below 1e-12 from the left end of the record to +24 ps, so the left wall was never found and the script stopped.

## Cause

The model's default latch decision does not sit at the eye centre. At 25 mVppd the eye is limited and flat, and its zero crossings lie about 35 ps after the decision and about 65 ps before it, so one bit centred on the decision holds only the right wall.

## Fix

Each recorded bit is joined to its two neighbours, three bits wide. The centre is sought only within the middle bit, and the curve is evaluated 60 ps either side of it, so both walls lie inside the window wherever the centre falls. The same record then gave walls at -49.7 and +27.2 ps.
