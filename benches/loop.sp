demlarx offset loop and trim DAC, rx_afe at dc and ac
.include ../circuits/rx_afe.sp
.include ../circuits/sd_rect.sp
.include ../circuits/sd_cmp.sp
.include channel.sp

* supplies and reference
vsupply vcc 0 {vdd}
vsupplyl vdd 0 {vddl}
iiref vcc iref dc 100u
riref vcc iref 1meg
ciref vcc iref 1p

* source, 50 ohm a side, ac coupled
vsrcp srcp 0 dc 0 ac 0.5
vsrcn srcn 0 dc 0 ac 0.5 180
rsrcp srcp cp 50
rsrcn srcn cn 50
ccoupp cp inp 100n
ccoupn cn inn 100n
xplatep inp 0 padcap
xplaten inn 0 padcap

* input offset, 10 uA gives 1 mV across the two 50 ohm terminations
iofs inn inp dc 0

* trim code as a level on vcode, decoded to the six bits, so that a dc sweep steps through the codes
* Each point starts from its neighbour's solution, and a point that fails aborts the sweep and the run.
vcode code 0 dc 32
bt0 t0 0 v = {vddl} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bt1 t1 0 v = {vddl} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt2 t2 0 v = {vddl} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt3 t3 0 v = {vddl} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bt4 t4 0 v = {vddl} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bt5 t5 0 v = {vddl} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
ven loop_en 0 dc 0

xafe inp inn o4p o4n s2p s2n t0 t1 t2 t3 t4 t5 loop_en ofs_hi ofs_lo iref vbn vbnh vcas vcc vdd 0 rx_afe

* loads: signal detect on stage 2, 30 fF for the sampler data pairs, synchronisers
* With the samplers' clock held at the pads, the latch that the clock leaves in hold is bistable, and at tt the
* held-loop code sweep then failed every stepping at code 46, and an operating point at code 59 from scratch;
* with 30 fF in their place it converged at every code. The rows here are dc rows of the loop and the DAC,
* which the samplers' base currents move by far less than the DAC's resolution, and the offset bench loads
* stage 4 the same way. The ac bench keeps the real samplers.
xrect s2p s2n sig ref vbn vcc 0 sd_rect
xsd sig ref sd_raw vbn vcc vdd 0 sd_cmp
csampp o4p 0 30f
csampn o4n 0 30f
chi ofs_hi 0 2f
clo ofs_lo 0 2f

.control
* stage 1 gain with the loop held, from a 0.5 mV input step
op
let vddlow = v(vdd)
set vl = "$&vddlow"
let o1ref = v(xafe.xchain.o1p) - v(xafe.xchain.o1n)
let vinref = v(inp) - v(inn)
set o1ref = "$&o1ref"
let holdctl = 1e3 * (v(xafe.ctlp) - v(xafe.ctln))
set holdctl = "$&holdctl"
set vinref = "$&vinref"
alter iofs dc = 5u
op
let g1 = (v(xafe.xchain.o1p) - v(xafe.xchain.o1n) - $o1ref) / (v(inp) - v(inn) - $vinref)
set g1 = "$&g1"
alter iofs dc = 0
destroy all

* every code with the loop held
dc vcode 0 63 1
let held = v(xafe.xchain.o1p) - v(xafe.xchain.o1n)
let trim = (held - held[32]) / $g1
let lsb = (trim[63] - trim[0]) / 63
let steps = (trim[1,63] - trim[0,62]) / lsb
let dac_lsb_mv = 1e3 * lsb
let dac_range_lo_mv = 1e3 * trim[0]
let dac_range_hi_mv = 1e3 * trim[63]
let dac_zero_mv = 1e3 * held[32] / $g1
let dac_step_min_lsb = vecmin(steps)
let dac_step_max_lsb = vecmax(steps)
let dac_range_min_mv = -dac_range_lo_mv
if dac_range_hi_mv < dac_range_min_mv
  let dac_range_min_mv = dac_range_hi_mv
end
set lsb = "$&lsb"
echo "dac_lsb_mv = $&dac_lsb_mv"
echo "dac_range_lo_mv = $&dac_range_lo_mv"
echo "dac_range_hi_mv = $&dac_range_hi_mv"
echo "dac_zero_mv = $&dac_zero_mv"
echo "dac_step_min_lsb = $&dac_step_min_lsb"
echo "dac_step_max_lsb = $&dac_step_max_lsb"
echo "dac_range_min_mv = $&dac_range_min_mv"
destroy all

* window edges in codes, loop closed, zero input offset
alter ven dc = $vl
dc vcode 0 63 1
let hi = v(ofs_hi)
let lo = v(ofs_lo)
let hifall = -1
let lorise = -1
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  if hifall < 0
    if hi[$code] < $vl/2
      let hifall = $code
    end
  end
  if lorise < 0
    if lo[$code] > $vl/2
      let lorise = $code
    end
  end
end
let found = floor((hifall + lorise) / 2)
let wincodes = lorise - hifall
echo "win_hi_fall_code = $&hifall"
echo "win_lo_rise_code = $&lorise"
echo "win_codes = $&wincodes"
echo "loop_code = $&found"
set found = "$&found"
destroy all

* stage 1 output held at the found code, the zero of the fine range
alter ven dc = 0
alter vcode dc = $found
op
let heldfound = v(xafe.xchain.o1p) - v(xafe.xchain.o1n)
set heldfound = "$&heldfound"
alter ven dc = $vl
destroy all

* fine range and window around the found code, loop closed, input offset swept
dc iofs -40u 40u 0.5u
let vin = v(inp) - v(inn) - $vinref
let fine = ((v(xafe.xchain.o1p) - v(xafe.xchain.o1n) - $heldfound) / $g1 - vin) / $lsb
let half = $vl / 2
meas dc hi_fall_v find vin when v(ofs_hi) = half fall=1
meas dc lo_rise_v find vin when v(ofs_lo) = half rise=1
let last = length(fine) - 1
let fine_range_pos_steps = fine[0]
let fine_range_neg_steps = fine[last]
let win_hi_fall_steps = hi_fall_v / $lsb
let win_lo_rise_steps = lo_rise_v / $lsb
let win_width_steps = win_lo_rise_steps - win_hi_fall_steps
echo "fine_range_pos_steps = $&fine_range_pos_steps"
echo "fine_range_neg_steps = $&fine_range_neg_steps"
echo "win_hi_fall_steps = $&win_hi_fall_steps"
echo "win_lo_rise_steps = $&win_lo_rise_steps"
echo "win_width_steps = $&win_width_steps"
destroy all

* small signal, loop closed at the found code
ac dec 20 1e4 1e11
let h = (v(o4p) - v(o4n)) / (v(inp) - v(inn))
let hdb = db(h)
meas ac gain_db find hdb at=1e8
let lim = gain_db - 3
meas ac fl when hdb = lim rise=1
meas ac fh when hdb = lim fall=last
let fl_mhz = fl / 1e6
let bw_ghz = fh / 1e9
echo "gain_db = $&gain_db"
echo "bw_ghz = $&bw_ghz"
echo "fl_mhz = $&fl_mhz"
echo "stage1_gain = $g1"
echo "hold_ctl_mv = $holdctl"
.endc
.end
