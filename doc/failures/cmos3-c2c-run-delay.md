# c2c: data converters later than the clock converter at ss_cold

## Failure

In the tree bench at ss_cold every data converter edge came 19 to 25 ps later than the clock converter's edge of the same direction, against 20 ps at most. At tt the difference was 6 ps.

## Cause

The cross-coupled NMOS across the diode loads was three quarters of the diode width. On the side that carries no current it pulls the node towards ground, and over a data run of 400 ps or more dp and dn reached 0.11 V, while the 2.5 GHz clock left them at 0.5 V. The first stage of a data edge therefore started from a wider swing and crossed 31 ps later.

## Fix, withdrawn

Cutting the cross-coupled pair to half the diode width kept the off side near 0.45 V after a run, and the tree
bench then matched clock and data within 7 ps at every corner. The whole lane's operating point at tt failed
with that converter (gmin and source stepping and the transient fallback), so the change was withdrawn before it
was committed, and the mismatch at ss_cold stays open. A resistor between dp and dn gave the same matching in a
shortened tree bench, but the tree bench's own operating point then failed at tt.
