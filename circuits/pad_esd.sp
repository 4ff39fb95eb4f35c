.subckt pad_esd pad vcc gnd

xpad pad bondpad

* secondary clamps to both rails
xdup vcc pad gnd diodevdd_2kv
xddown vcc pad gnd diodevss_2kv

.ends pad_esd
