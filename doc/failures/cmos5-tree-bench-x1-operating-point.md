# tree bench: no operating point at the X1 crossing

## Failure

At X1, ss transistors with wcs passives and HBTs at -20 C on 2.625 V and 1.26 V (`signoff sim signoff/lane.toml
tree --corner ss_cold --at vdd=2.625 --at vddl=1.26`, schematic), the tree bench's operating point failed dynamic
gmin stepping, true gmin stepping, source stepping and the transient fallback, and every node that no source fixes
ended at NaN. The bench converged at the four corners and at X2, X3 and X4.

## Cause

The same floating stack nodes as in the op bench (design note "op bench: no operating point at ff_cold"), with
rshunt at 1 Tohm. Two other starts solved X1 but failed at tt with tree8's skewed shift clock drivers, so they
were dropped. Plain Newton iterations ahead of gmin stepping (without noopiter) failed every stepping there, and a
transient operating point from zero (`optran 0 0 0 1n 100n 0`) stopped on a time step too small.

## Fix

rshunt is 1 Gohm in the tree bench. The operating point converges at the four corners and the four crossings with
either shift clock driver, in dynamic gmin stepping or, at tt, ff_cold and X1, in source stepping. At tt the
bench's rows moved by 0.11 ps at most. Only the first ck312 edge after the release comes 10 ps later, because the
floating nodes start nearer ground. At X1 the bench now meets every row except the converter matching, 20.1 ps
against 20 ps, which is the converter mismatch that is open at ss_cold (design note "c2c: data and clock
converters differ by 24.8 ps at ss_cold").
