.subckt demux_b dp dn c2p c2n ap an bp bn vbn vcc gnd

* path a, flip-flop on the rising edge of c2
xa1 dp dn c2n c2p a1p a1n vbn vcc gnd cml_latch units=8
xa2 a1p a1n c2p c2n ap an vbn vcc gnd cml_latch units=8
Cwa1p a1p gnd 3f
Cwa1n a1n gnd 3f

* path b, latch on the falling edge then a flip-flop on the rising edge
xb1 dp dn c2p c2n b1p b1n vbn vcc gnd cml_latch units=8
xb2 b1p b1n c2n c2p b2p b2n vbn vcc gnd cml_latch units=8
xb3 b2p b2n c2p c2n bp bn vbn vcc gnd cml_latch units=8
Cwb1p b1p gnd 3f
Cwb1n b1n gnd 3f
Cwb2p b2p gnd 3f
Cwb2n b2n gnd 3f

.ends demux_b
