cmos deserializer bench: five converters, reset release and tree 0 at 2.5 Gb/s

.include ../circuits/bias.sp
.include ../circuits/c2c.sp
.include ../circuits/tree8.sp
.include ../circuits/tree_rst.sp
.include ../circuits/tree_load.sp
.include ../circuits/cmos_deser.sp

.param hs=1

* supplies and bias
vvcc vcc 0 {vdd}
vvdd vdd 0 {vddl}
vvddt vddt 0 {vddl}
vvbias vbias 0 {vddl}
iref vbias iref 100u
rref iref 0 1meg
cref iref 0 1p
xbias iref vbn vbnh vcas vcc vbias 0 bias

* input levels as in the lane
* a high input sits at vcc and a low one 230 mV under it, or 184 mV at ss_cold where the cml bias falls
* to 80 ua, so the pwl sources below give unit levels that the b sources scale
bhalf half 0 v = (temper < 0 && {vdd} < 2.45) ? 0.092 : 0.115
bdcm dcm 0 v = {vdd} - v(half)

* prbs7 through 50 ohm
* bit n of stream 0 is prbs7 bit n from an all-ones seed, streams 1 to 3 start 16, 32 and 48 bits later,
* and every bit starts 20 ps after a rising clock edge at 1 ns + n x 400 ps
vu0p u0p 0 pwl(
+ 0p {hs} 3799p {hs} 3841p {-hs} 6199p {-hs} 6241p {hs} 6599p {hs} 6641p {-hs}
+ 8599p {-hs} 8641p {hs} 9399p {hs} 9441p {-hs} 10999p {-hs} 11041p {hs} 11399p {hs}
+ 11441p {-hs} 11799p {-hs} 11841p {hs} 12199p {hs} 12241p {-hs} 13399p {-hs} 13441p {hs}
+ 14999p {hs} 15041p {-hs} 15799p {-hs} 15841p {hs} 16199p {hs} 16241p {-hs} 17399p {-hs}
+ 17441p {hs} 17799p {hs} 17841p {-hs} 18199p {-hs} 18241p {hs} 18999p {hs} 19041p {-hs}
+ 19799p {-hs} 19841p {hs})
vu0n u0n 0 pwl(
+ 0p {-hs} 3799p {-hs} 3841p {hs} 6199p {hs} 6241p {-hs} 6599p {-hs} 6641p {hs}
+ 8599p {hs} 8641p {-hs} 9399p {-hs} 9441p {hs} 10999p {hs} 11041p {-hs} 11399p {-hs}
+ 11441p {hs} 11799p {hs} 11841p {-hs} 12199p {-hs} 12241p {hs} 13399p {hs} 13441p {-hs}
+ 14999p {-hs} 15041p {hs} 15799p {hs} 15841p {-hs} 16199p {-hs} 16241p {hs} 17399p {hs}
+ 17441p {-hs} 17799p {-hs} 17841p {hs} 18199p {hs} 18241p {-hs} 18999p {-hs} 19041p {hs}
+ 19799p {hs} 19841p {-hs})
bd0p sd0p 0 v = v(dcm) + v(half) * v(u0p)
rd0p sd0p d0p 50
bd0n sd0n 0 v = v(dcm) + v(half) * v(u0n)
rd0n sd0n d0n 50
vu1p u1p 0 pwl(
+ 0p {-hs} 2199p {-hs} 2241p {hs} 2999p {hs} 3041p {-hs} 4599p {-hs} 4641p {hs}
+ 4999p {hs} 5041p {-hs} 5399p {-hs} 5441p {hs} 5799p {hs} 5841p {-hs} 6999p {-hs}
+ 7041p {hs} 8599p {hs} 8641p {-hs} 9399p {-hs} 9441p {hs} 9799p {hs} 9841p {-hs}
+ 10999p {-hs} 11041p {hs} 11399p {hs} 11441p {-hs} 11799p {-hs} 11841p {hs} 12599p {hs}
+ 12641p {-hs} 13399p {-hs} 13441p {hs} 14599p {hs} 14641p {-hs} 14999p {-hs} 15041p {hs}
+ 15399p {hs} 15441p {-hs} 15799p {-hs} 15841p {hs} 16199p {hs} 16241p {-hs} 16999p {-hs}
+ 17041p {hs} 18999p {hs} 19041p {-hs} 19399p {-hs} 19441p {hs} 19799p {hs} 19841p {-hs})
vu1n u1n 0 pwl(
+ 0p {hs} 2199p {hs} 2241p {-hs} 2999p {-hs} 3041p {hs} 4599p {hs} 4641p {-hs}
+ 4999p {-hs} 5041p {hs} 5399p {hs} 5441p {-hs} 5799p {-hs} 5841p {hs} 6999p {hs}
+ 7041p {-hs} 8599p {-hs} 8641p {hs} 9399p {hs} 9441p {-hs} 9799p {-hs} 9841p {hs}
+ 10999p {hs} 11041p {-hs} 11399p {-hs} 11441p {hs} 11799p {hs} 11841p {-hs} 12599p {-hs}
+ 12641p {hs} 13399p {hs} 13441p {-hs} 14599p {-hs} 14641p {hs} 14999p {hs} 15041p {-hs}
+ 15399p {-hs} 15441p {hs} 15799p {hs} 15841p {-hs} 16199p {-hs} 16241p {hs} 16999p {hs}
+ 17041p {-hs} 18999p {-hs} 19041p {hs} 19399p {hs} 19441p {-hs} 19799p {-hs} 19841p {hs})
bd1p sd1p 0 v = v(dcm) + v(half) * v(u1p)
rd1p sd1p d1p 50
bd1n sd1n 0 v = v(dcm) + v(half) * v(u1n)
rd1n sd1n d1n 50
vu2p u2p 0 pwl(
+ 0p {hs} 2199p {hs} 2241p {-hs} 2999p {-hs} 3041p {hs} 3399p {hs} 3441p {-hs}
+ 4599p {-hs} 4641p {hs} 4999p {hs} 5041p {-hs} 5399p {-hs} 5441p {hs} 6199p {hs}
+ 6241p {-hs} 6999p {-hs} 7041p {hs} 8199p {hs} 8241p {-hs} 8599p {-hs} 8641p {hs}
+ 8999p {hs} 9041p {-hs} 9399p {-hs} 9441p {hs} 9799p {hs} 9841p {-hs} 10599p {-hs}
+ 10641p {hs} 12599p {hs} 12641p {-hs} 12999p {-hs} 13041p {hs} 13399p {hs} 13441p {-hs}
+ 14999p {-hs} 15041p {hs} 16199p {hs} 16241p {-hs} 17399p {-hs} 17441p {hs} 17799p {hs}
+ 17841p {-hs} 18599p {-hs} 18641p {hs} 18999p {hs} 19041p {-hs} 19799p {-hs} 19841p {hs})
vu2n u2n 0 pwl(
+ 0p {-hs} 2199p {-hs} 2241p {hs} 2999p {hs} 3041p {-hs} 3399p {-hs} 3441p {hs}
+ 4599p {hs} 4641p {-hs} 4999p {-hs} 5041p {hs} 5399p {hs} 5441p {-hs} 6199p {-hs}
+ 6241p {hs} 6999p {hs} 7041p {-hs} 8199p {-hs} 8241p {hs} 8599p {hs} 8641p {-hs}
+ 8999p {-hs} 9041p {hs} 9399p {hs} 9441p {-hs} 9799p {-hs} 9841p {hs} 10599p {hs}
+ 10641p {-hs} 12599p {-hs} 12641p {hs} 12999p {hs} 13041p {-hs} 13399p {-hs} 13441p {hs}
+ 14999p {hs} 15041p {-hs} 16199p {-hs} 16241p {hs} 17399p {hs} 17441p {-hs} 17799p {-hs}
+ 17841p {hs} 18599p {hs} 18641p {-hs} 18999p {-hs} 19041p {hs} 19799p {hs} 19841p {-hs})
bd2p sd2p 0 v = v(dcm) + v(half) * v(u2p)
rd2p sd2p d2p 50
bd2n sd2n 0 v = v(dcm) + v(half) * v(u2n)
rd2n sd2n d2n 50
vu3p u3p 0 pwl(
+ 0p {hs} 1799p {hs} 1841p {-hs} 2199p {-hs} 2241p {hs} 2599p {hs} 2641p {-hs}
+ 2999p {-hs} 3041p {hs} 3399p {hs} 3441p {-hs} 4199p {-hs} 4241p {hs} 6199p {hs}
+ 6241p {-hs} 6599p {-hs} 6641p {hs} 6999p {hs} 7041p {-hs} 8599p {-hs} 8641p {hs}
+ 9799p {hs} 9841p {-hs} 10999p {-hs} 11041p {hs} 11399p {hs} 11441p {-hs} 12199p {-hs}
+ 12241p {hs} 12599p {hs} 12641p {-hs} 13399p {-hs} 13441p {hs} 14199p {hs} 14241p {-hs}
+ 14599p {-hs} 14641p {hs} 15399p {hs} 15441p {-hs} 15799p {-hs} 15841p {hs} 16199p {hs}
+ 16241p {-hs} 16599p {-hs} 16641p {hs} 17399p {hs} 17441p {-hs} 17799p {-hs} 17841p {hs}
+ 19399p {hs} 19441p {-hs} 19799p {-hs} 19841p {hs})
vu3n u3n 0 pwl(
+ 0p {-hs} 1799p {-hs} 1841p {hs} 2199p {hs} 2241p {-hs} 2599p {-hs} 2641p {hs}
+ 2999p {hs} 3041p {-hs} 3399p {-hs} 3441p {hs} 4199p {hs} 4241p {-hs} 6199p {-hs}
+ 6241p {hs} 6599p {hs} 6641p {-hs} 6999p {-hs} 7041p {hs} 8599p {hs} 8641p {-hs}
+ 9799p {-hs} 9841p {hs} 10999p {hs} 11041p {-hs} 11399p {-hs} 11441p {hs} 12199p {hs}
+ 12241p {-hs} 12599p {-hs} 12641p {hs} 13399p {hs} 13441p {-hs} 14199p {-hs} 14241p {hs}
+ 14599p {hs} 14641p {-hs} 15399p {-hs} 15441p {hs} 15799p {hs} 15841p {-hs} 16199p {-hs}
+ 16241p {hs} 16599p {hs} 16641p {-hs} 17399p {-hs} 17441p {hs} 17799p {hs} 17841p {-hs}
+ 19399p {-hs} 19441p {hs} 19799p {hs} 19841p {-hs})
bd3p sd3p 0 v = v(dcm) + v(half) * v(u3p)
rd3p sd3p d3p 50
bd3n sd3n 0 v = v(dcm) + v(half) * v(u3n)
rd3n sd3n d3n 50

* 2.5 GHz clock, rising edges at 1 ns + n x 400 ps
vukp ukp 0 pulse(-1 1 979p 42p 42p 158p 400p)
bckp sckp 0 v = v(dcm) + v(half) * v(ukp)
bckn sckn 0 v = v(dcm) - v(half) * v(ukp)
rckp sckp ckp 50
rckn sckn ckn 50

* reset released at 3 ns
vrst srst 0 pwl(0 0 3n 0 3.05n {vddl})
rrst srst rst_n 50

xdeser d0p d0n d1p d1n d2p d2n d3p d3n ckp ckn rst_n q0 q1 q2 q3 q4 q5 q6 q7 ck312
+ dd0 dd1 dd2 dd3 ck25 vbn vbnh vcc vdd vddt 0 cmos_deser

* rtl inputs and routes
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
cck312 ck312 0 20f

.control
tran 5p 19.5n

* converter delay, from the crossing of the differential input to vdd/2 at the output
let din0 = v(d0p) - v(d0n)
let ckin = v(ckp) - v(ckn)
meas tran t1 when din0=0 rise=1 td=8.1n
meas tran t2 when v(dd0)=0.6 rise=1 td=$&t1
meas tran t3 when din0=0 fall=1 td=8.1n
meas tran t4 when v(dd0)=0.6 fall=1 td=$&t3
meas tran t5 when ckin=0 rise=1 td=8.1n
meas tran t6 when v(ck25)=0.6 rise=1 td=$&t5
meas tran t7 when ckin=0 fall=1 td=8.1n
meas tran t8 when v(ck25)=0.6 fall=1 td=$&t7
let data_rise = (t2 - t1) * 1e12
let data_fall = (t4 - t3) * 1e12
let clock_rise = (t6 - t5) * 1e12
let clock_fall = (t8 - t7) * 1e12
let c2c_delay_ps = (data_rise + data_fall) / 2
let c2c_mismatch_ps = max(abs(clock_rise - data_rise), abs(clock_fall - data_fall))
echo "c2c_rise_ps = $&data_rise"
echo "c2c_fall_ps = $&data_fall"
echo "c2c_delay_ps = $&c2c_delay_ps"
echo "c2c_mismatch_ps = $&c2c_mismatch_ps"
meas tran input_half_swing find v(half) at=1n

* tree_setup_ps: least time from a data edge at the first flop's d node to the next rising edge of its clock
* tree_hold_ps: least time from a rising clock edge to the next data edge at that node
* both are taken over the edges from 8 ns on and include no allowance for the flop's own setup and hold
let tree_setup_ps = 1e6
let tree_hold_ps = 1e6
let i = 1
while i <= 10
  meas tran tdata when v(xdeser.xtree.data)=0.6 cross=$&i td=8n
  meas tran tnext when v(xdeser.xtree.ckfall)=0.6 rise=1 td=$&tdata
  let setup = (tnext - tdata) * 1e12
  let hold = (tdata - tnext) * 1e12 + 400
  if setup lt tree_setup_ps
    let tree_setup_ps = setup
  end
  if hold lt tree_hold_ps
    let tree_hold_ps = hold
  end
  let i = i + 1
end
echo "tree_setup_ps = $&tree_setup_ps"
echo "tree_hold_ps = $&tree_hold_ps"

* word check
* q is read at each rising edge of ck312 from the second on, the first word is located in the pattern,
* and every later word must hold the next eight bits
compose pattern values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1
let words = 3
let word_errors = 0
let start = -1
let w = 0
while w < words
  let edge = w + 2
  meas tran tw when v(ck312)=0.6 rise=$&edge
  meas tran b0 find v(q0) at=$&tw
  meas tran b1 find v(q1) at=$&tw
  meas tran b2 find v(q2) at=$&tw
  meas tran b3 find v(q3) at=$&tw
  meas tran b4 find v(q4) at=$&tw
  meas tran b5 find v(q5) at=$&tw
  meas tran b6 find v(q6) at=$&tw
  meas tran b7 find v(q7) at=$&tw
  let word = vector(8)
  let word[0] = b0 gt 0.6
  let word[1] = b1 gt 0.6
  let word[2] = b2 gt 0.6
  let word[3] = b3 gt 0.6
  let word[4] = b4 gt 0.6
  let word[5] = b5 gt 0.6
  let word[6] = b6 gt 0.6
  let word[7] = b7 gt 0.6
  if w eq 0
    let n = 0
    while n <= 40
      let diff = 0
      let j = 0
      while j < 8
        let diff = diff + abs(word[j] - pattern[n + j])
        let j = j + 1
      end
      if diff eq 0
        let start = n
      end
      let n = n + 1
    end
    if start lt 0
      let word_errors = word_errors + 1
    end
  else
    if start ge 0
      let diff = 0
      let j = 0
      while j < 8
        let diff = diff + abs(word[j] - pattern[start + 8 * w + j])
        let j = j + 1
      end
      if diff gt 0
        let word_errors = word_errors + 1
      end
    else
      let word_errors = word_errors + 1
    end
  end
  let w = w + 1
end
echo "word_start_bit = $&start"
echo "words_checked = $&words"
echo "word_errors = $&word_errors"

* supply currents while the tree runs
meas tran ivdd avg i(vvdd) from=8n to=19n
meas tran ivddt avg i(vvddt) from=8n to=19n
meas tran ivcc avg i(vvcc) from=8n to=19n
let idd_ma = -ivdd * 1000
let iddt_ma = -ivddt * 1000
let icc_ma = -ivcc * 1000
echo "idd_ma = $&idd_ma"
echo "iddt_ma = $&iddt_ma"
echo "icc_ma = $&icc_ma"
.endc

.end
