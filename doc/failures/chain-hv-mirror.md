# vbnh current low at the slow corners

## Failure

In the first bias block a unit hv NMOS at vbnh carried 85 uA at tt and 64 uA at ss_hot, against 100 uA intended (bias testbench, schematic).

## Cause

vbnh was made from an lv copy of vbn whose drain was shielded by an hv NMOS with its gate on vdd. At vdd of 1.14 V the shield's gate-source drop left the lv copy with about 0.15 V across it, so the copy ran in triode.

## Fix

iref now enters an hv diode, and its share and the core current are each mirrored by hv PMOS into the lv diode (vbn) and the hv diode (vbnh). The two unit currents now agree within 1.8 % at tt and within 3.2 % at ff_cold.
