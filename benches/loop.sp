demlarx offset loop and trim DAC, rx_afe at dc and ac
.include ../circuits/rx_afe.sp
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

* trim code and loop enable
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
vt3 t3 0 dc 0
vt4 t4 0 dc 0
vt5 t5 0 dc {vddl}
ven loop_en 0 dc 0

xafe inp inn o4p o4n s2p s2n t0 t1 t2 t3 t4 t5 loop_en ofs_hi ofs_lo iref vbn vbnh vcas vcc vdd 0 rx_afe

* loads: sampler data pairs, signal-detect tap, synchroniser inputs
csampp o4p 0 30f
csampn o4n 0 30f
csdp s2p 0 10f
csdn s2n 0 10f
chi ofs_hi 0 2f
clo ofs_lo 0 2f

.control
let held = vector(64)
let hi = vector(64)
let lo = vector(64)
let ctl = vector(64)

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
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8) - 2*floor($code/16)
  let bit4 = floor($code/16) - 2*floor($code/32)
  let bit5 = floor($code/32)
  alter vt0 dc = $&bit0 * $vl
  alter vt1 dc = $&bit1 * $vl
  alter vt2 dc = $&bit2 * $vl
  alter vt3 dc = $&bit3 * $vl
  alter vt4 dc = $&bit4 * $vl
  alter vt5 dc = $&bit5 * $vl
  op
  let o1 = v(xafe.xchain.o1p) - v(xafe.xchain.o1n)
  set o1 = "$&o1"
  setplot const
  let held[$code] = $o1
  destroy all
end

* input-referred trim, positive where the output rises
let trim = (held - held[32]) / $g1
let lsb = (trim[63] - trim[0]) / 63
let steps = (trim[1,63] - trim[0,62]) / lsb
let dac_lsb_mv = 1e3 * lsb
let dac_range_lo_mv = 1e3 * trim[0]
let dac_range_hi_mv = 1e3 * trim[63]
let dac_zero_mv = 1e3 * held[32] / $g1
let dac_step_min_lsb = vecmin(steps)
let dac_step_max_lsb = vecmax(steps)
set lsb = "$&lsb"
let held32 = held[32]
set held32 = "$&held32"

* fine range and window, loop closed at code 32, input offset swept
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = $vl
alter ven dc = $vl
dc iofs -40u 40u 0.5u
let vin = v(inp) - v(inn) - $vinref
let fine = ((v(xafe.xchain.o1p) - v(xafe.xchain.o1n) - $held32) / $g1 - vin) / $lsb
let half = $vl / 2
meas dc hi_fall_v find vin when v(ofs_hi) = half fall=1
meas dc lo_rise_v find vin when v(ofs_lo) = half rise=1
let last = length(fine) - 1
let fine_range_pos_steps = fine[0]
let fine_range_neg_steps = fine[last]
let win_hi_fall_steps = hi_fall_v / $lsb
let win_lo_rise_steps = lo_rise_v / $lsb
let win_width_steps = win_lo_rise_steps - win_hi_fall_steps
set fine_pos = "$&fine_range_pos_steps"
set fine_neg = "$&fine_range_neg_steps"
set hi_fall = "$&win_hi_fall_steps"
set lo_rise = "$&win_lo_rise_steps"
set width = "$&win_width_steps"
destroy all

* window edges in codes, loop closed, zero input offset
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8) - 2*floor($code/16)
  let bit4 = floor($code/16) - 2*floor($code/32)
  let bit5 = floor($code/32)
  alter vt0 dc = $&bit0 * $vl
  alter vt1 dc = $&bit1 * $vl
  alter vt2 dc = $&bit2 * $vl
  alter vt3 dc = $&bit3 * $vl
  alter vt4 dc = $&bit4 * $vl
  alter vt5 dc = $&bit5 * $vl
  op
  let vhi = v(ofs_hi)
  let vlo = v(ofs_lo)
  let vctl = v(xafe.ctlp) - v(xafe.ctln)
  set vhi = "$&vhi"
  set vlo = "$&vlo"
  set vctl = "$&vctl"
  setplot const
  let hi[$code] = $vhi
  let lo[$code] = $vlo
  let ctl[$code] = $vctl
  destroy all
end
let win_hi_fall_code = -1
let win_lo_rise_code = -1
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  if win_hi_fall_code < 0
    if hi[$code] < $vl/2
      let win_hi_fall_code = $code
    end
  end
  if win_lo_rise_code < 0
    if lo[$code] > $vl/2
      let win_lo_rise_code = $code
    end
  end
end
let win_codes = win_lo_rise_code - win_hi_fall_code

* small signal, loop closed at code 32
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = $vl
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
echo "dac_lsb_mv = $&const.dac_lsb_mv"
echo "dac_range_lo_mv = $&const.dac_range_lo_mv"
echo "dac_range_hi_mv = $&const.dac_range_hi_mv"
echo "dac_zero_mv = $&const.dac_zero_mv"
echo "dac_step_min_lsb = $&const.dac_step_min_lsb"
echo "dac_step_max_lsb = $&const.dac_step_max_lsb"
echo "fine_range_pos_steps = $fine_pos"
echo "fine_range_neg_steps = $fine_neg"
echo "win_hi_fall_steps = $hi_fall"
echo "win_lo_rise_steps = $lo_rise"
echo "win_width_steps = $width"
echo "win_hi_fall_code = $&const.win_hi_fall_code"
echo "win_lo_rise_code = $&const.win_lo_rise_code"
echo "win_codes = $&const.win_codes"
.endc
.end
