demux bench: samplers, retime, div2 and both demuxes at 10 Gb/s

.include ../circuits/bias.sp
.include ../circuits/cml_deser.sp
.include ../circuits/c2c.sp

.param hs=0.15 ckamp=0.3 clock_phase=116p

* clock_phase puts the sampler clock crossings (pad + 16 ps at tt) on the centres of the data bits

* supplies and bias
vvcc vcc 0 {vdd}
vvdd vdd 0 {vddl}
iref vdd iref 100u
rref iref 0 1meg
cref iref 0 1p
xbias iref vbn vbnh vcas vcc vdd 0 bias

* prbs7 data at collector level, 300 mV a side through 50 ohm, bit n starts at 0.5 ns + n x 100 ps
vdcm dcm 0 {vdd-0.15}
vdp sdp dcm pwl(
+ 0p {hs} 1179p {hs} 1221p {-hs} 1779p {-hs} 1821p {hs} 1879p {hs} 1921p {-hs}
+ 2379p {-hs} 2421p {hs} 2579p {hs} 2621p {-hs} 2979p {-hs} 3021p {hs} 3079p {hs}
+ 3121p {-hs} 3179p {-hs} 3221p {hs} 3279p {hs} 3321p {-hs} 3579p {-hs} 3621p {hs}
+ 3979p {hs} 4021p {-hs} 4179p {-hs} 4221p {hs} 4279p {hs} 4321p {-hs} 4579p {-hs}
+ 4621p {hs} 4679p {hs} 4721p {-hs} 4779p {-hs} 4821p {hs} 4979p {hs} 5021p {-hs}
+ 5179p {-hs} 5221p {hs} 5479p {hs} 5521p {-hs} 5579p {-hs} 5621p {hs} 5679p {hs}
+ 5721p {-hs} 5779p {-hs} 5821p {hs} 5879p {hs} 5921p {-hs} 6079p {-hs} 6121p {hs}
+ 6579p {hs} 6621p {-hs} 6679p {-hs} 6721p {hs} 6779p {hs} 6821p {-hs} 7179p {-hs}
+ 7221p {hs} 7479p {hs} 7521p {-hs} 7779p {-hs} 7821p {hs} 7879p {hs} 7921p {-hs}
+ 8079p {-hs} 8121p {hs} 8179p {hs} 8221p {-hs} 8379p {-hs} 8421p {hs} 8579p {hs}
+ 8621p {-hs} 8679p {-hs} 8721p {hs} 8879p {hs} 8921p {-hs} 8979p {-hs} 9021p {hs}
+ 9079p {hs} 9121p {-hs} 9179p {-hs} 9221p {hs} 9379p {hs} 9421p {-hs} 9479p {-hs}
+ 9521p {hs} 9879p {hs} 9921p {-hs} 9979p {-hs} 10021p {hs} 10179p {hs} 10221p {-hs}
+ 10479p {-hs} 10521p {hs} 10679p {hs} 10721p {-hs} 10779p {-hs} 10821p {hs} 10879p {hs}
+ 10921p {-hs} 11079p {-hs} 11121p {hs} 11179p {hs} 11221p {-hs} 11279p {-hs} 11321p {hs}
+ 11579p {hs} 11621p {-hs} 11679p {-hs} 11721p {hs} 11979p {hs} 12021p {-hs} 12179p {-hs}
+ 12221p {hs} 12379p {hs} 12421p {-hs} 12579p {-hs} 12621p {hs} 12679p {hs} 12721p {-hs}
+ 12779p {-hs} 12821p {hs} 12879p {hs} 12921p {-hs} 12979p {-hs} 13021p {hs} 13079p {hs}
+ 13121p {-hs} 13179p {-hs} 13221p {hs} 13879p {hs} 13921p {-hs} 14479p {-hs} 14521p {hs}
+ 14579p {hs} 14621p {-hs} 15079p {-hs} 15121p {hs} 15279p {hs} 15321p {-hs} 15679p {-hs}
+ 15721p {hs} 15779p {hs} 15821p {-hs} 15879p {-hs} 15921p {hs} 15979p {hs} 16021p {-hs}
+ 16279p {-hs} 16321p {hs} 16679p {hs} 16721p {-hs} 16879p {-hs} 16921p {hs} 16979p {hs}
+ 17021p {-hs} 17279p {-hs} 17321p {hs} 17379p {hs} 17421p {-hs} 17479p {-hs} 17521p {hs}
+ 17679p {hs} 17721p {-hs} 17879p {-hs} 17921p {hs}
+ )
vdn dcm sdn pwl(
+ 0p {hs} 1179p {hs} 1221p {-hs} 1779p {-hs} 1821p {hs} 1879p {hs} 1921p {-hs}
+ 2379p {-hs} 2421p {hs} 2579p {hs} 2621p {-hs} 2979p {-hs} 3021p {hs} 3079p {hs}
+ 3121p {-hs} 3179p {-hs} 3221p {hs} 3279p {hs} 3321p {-hs} 3579p {-hs} 3621p {hs}
+ 3979p {hs} 4021p {-hs} 4179p {-hs} 4221p {hs} 4279p {hs} 4321p {-hs} 4579p {-hs}
+ 4621p {hs} 4679p {hs} 4721p {-hs} 4779p {-hs} 4821p {hs} 4979p {hs} 5021p {-hs}
+ 5179p {-hs} 5221p {hs} 5479p {hs} 5521p {-hs} 5579p {-hs} 5621p {hs} 5679p {hs}
+ 5721p {-hs} 5779p {-hs} 5821p {hs} 5879p {hs} 5921p {-hs} 6079p {-hs} 6121p {hs}
+ 6579p {hs} 6621p {-hs} 6679p {-hs} 6721p {hs} 6779p {hs} 6821p {-hs} 7179p {-hs}
+ 7221p {hs} 7479p {hs} 7521p {-hs} 7779p {-hs} 7821p {hs} 7879p {hs} 7921p {-hs}
+ 8079p {-hs} 8121p {hs} 8179p {hs} 8221p {-hs} 8379p {-hs} 8421p {hs} 8579p {hs}
+ 8621p {-hs} 8679p {-hs} 8721p {hs} 8879p {hs} 8921p {-hs} 8979p {-hs} 9021p {hs}
+ 9079p {hs} 9121p {-hs} 9179p {-hs} 9221p {hs} 9379p {hs} 9421p {-hs} 9479p {-hs}
+ 9521p {hs} 9879p {hs} 9921p {-hs} 9979p {-hs} 10021p {hs} 10179p {hs} 10221p {-hs}
+ 10479p {-hs} 10521p {hs} 10679p {hs} 10721p {-hs} 10779p {-hs} 10821p {hs} 10879p {hs}
+ 10921p {-hs} 11079p {-hs} 11121p {hs} 11179p {hs} 11221p {-hs} 11279p {-hs} 11321p {hs}
+ 11579p {hs} 11621p {-hs} 11679p {-hs} 11721p {hs} 11979p {hs} 12021p {-hs} 12179p {-hs}
+ 12221p {hs} 12379p {hs} 12421p {-hs} 12579p {-hs} 12621p {hs} 12679p {hs} 12721p {-hs}
+ 12779p {-hs} 12821p {hs} 12879p {hs} 12921p {-hs} 12979p {-hs} 13021p {hs} 13079p {hs}
+ 13121p {-hs} 13179p {-hs} 13221p {hs} 13879p {hs} 13921p {-hs} 14479p {-hs} 14521p {hs}
+ 14579p {hs} 14621p {-hs} 15079p {-hs} 15121p {hs} 15279p {hs} 15321p {-hs} 15679p {-hs}
+ 15721p {hs} 15779p {hs} 15821p {-hs} 15879p {-hs} 15921p {hs} 15979p {hs} 16021p {-hs}
+ 16279p {-hs} 16321p {hs} 16679p {hs} 16721p {-hs} 16879p {-hs} 16921p {hs} 16979p {hs}
+ 17021p {-hs} 17279p {-hs} 17321p {hs} 17379p {hs} 17421p {-hs} 17479p {-hs} 17521p {hs}
+ 17679p {hs} 17721p {-hs} 17879p {-hs} 17921p {hs}
+ )
rdp sdp dp 50
rdn sdn dn 50

* 5 GHz clock, 300 mV a side at the pads through 50 ohm, common mode at the termination tap
vkcm kcm 0 {0.725*vdd}
vckp skp kcm pulse({-ckamp} {ckamp} {clock_phase} 33p 33p 67p 200p)
vckn kcm skn pulse({-ckamp} {ckamp} {clock_phase} 33p 33p 67p 200p)
rckp skp ckp 50
rckn skn ckn 50

xdut dp dn ckp ckn aap aan abp abn bap ban bbp bbn c2op c2on vbn vbnh vcc 0 cml_deser

* converters, each output with a tree input, on their own vcc source
vvccc vccc 0 {vdd}
xcaa aap aan qaa vbn vbnh vccc vdd 0 c2c
xcab abp abn qab vbn vbnh vccc vdd 0 c2c
xcba bap ban qba vbn vbnh vccc vdd 0 c2c
xcbb bbp bbn qbb vbn vbnh vccc vdd 0 c2c
xcck c2op c2on qck vbn vbnh vccc vdd 0 c2c
cqaa qaa 0 10f
cqab qab 0 10f
cqba qba 0 10f
cqbb qbb 0 10f
cqck qck 0 40f

.control
tran 1p 16.5n 0 2p

* A failed or shortened transient prints no figures, so that every row it feeds fails.
let tend = 0
let tend = vecmax(time)
if tend < 16.4n
  echo "demux: transient failed"
else

meas tran ivcc avg i(vvcc) from=4n to=16n
let vcc_current_ma = -1000*ivcc
echo "vcc_current_ma = $&vcc_current_ma"
linearize

let tw0 = 3n
let tw1 = 16.2n

* crossing times on a 1 ps grid, -1 where a waveform does not cross
let n = length(time)
let nm = n - 2
let ta = time[0,nm]
let tb = time[1,nm+1]
let dt = time[1] - time[0]

let y = v(ckp) - v(ckn)
let ya = y[0,nm]
let yb = y[1,nm+1]
let rise = (ya lt 0) * (yb ge 0)
let xpad = rise*(ta - ya*(tb-ta)/(yb-ya+1e-30)) - (1-rise)

let y = v(xdut.clkp) - v(xdut.clkn)
let ya = y[0,nm]
let yb = y[1,nm+1]
let cross = (ya*yb le 0) * (ya ne yb)
let rise = (ya lt 0) * (yb ge 0)
let xck = rise*(ta - ya*(tb-ta)/(yb-ya+1e-30)) - (1-rise)
let xdec = cross*(ta - ya*(tb-ta)/(yb-ya+1e-30)) - (1-cross)

let y = v(xdut.c2p) - v(xdut.c2n)
let ya = y[0,nm]
let yb = y[1,nm+1]
let cross = (ya*yb le 0) * (ya ne yb)
let rise = (ya lt 0) * (yb ge 0)
let xc2 = cross*(ta - ya*(tb-ta)/(yb-ya+1e-30)) - (1-cross)
let xc2r = rise*(ta - ya*(tb-ta)/(yb-ya+1e-30)) - (1-rise)

let y = v(xdut.rp) - v(xdut.rn)
let ya = y[0,nm]
let yb = y[1,nm+1]
let cross = (ya*yb le 0) * (ya ne yb)
let xda = cross*(ta - ya*(tb-ta)/(yb-ya+1e-30)) - (1-cross)

let y = v(xdut.gp) - v(xdut.gn)
let ya = y[0,nm]
let yb = y[1,nm+1]
let cross = (ya*yb le 0) * (ya ne yb)
let xdb = cross*(ta - ya*(tb-ta)/(yb-ya+1e-30)) - (1-cross)

* clock delay
* From a rising crossing of ckp - ckn at the pads to the next rising crossing of clkp - clkn at the sampler
* clock pairs, where the master of sampler_r closes.
let tpad = vecmin(xpad*(xpad gt 4n) + (xpad le 4n))
let tck = vecmin(xck*(xck gt tpad) + (xck le tpad))
if tck < 1
  let clock_delay_ps = (tck - tpad)*1e12
  echo "clock_delay_ps = $&clock_delay_ps"
end

* setup and hold margins
* Every crossing of c2p - c2n is the closing edge of a first latch in each demux (xa1 on the rising,
* xb1 on the falling edge). Setup runs from the last crossing of the demux data input (rp - rn for
* demux_a, gp - gn for demux_b) before the edge to the edge, and hold from the edge to the next data
* crossing. Each figure is the least over the edges between 3 and 16.2 ns. Fewer than 40 edges or
* fewer than 10 edges with a data crossing on that side give 0.
let setup_a = 1
let hold_a = 1
let setup_b = 1
let hold_b = 1
let count = vector(4)*0
let edges = 0
let tcur = tw0
let k = 0
while k < 80
  let te = vecmin(xc2*(xc2 gt tcur) + (xc2 le tcur))
  if te > tw1
    break
  end
  let edges = edges + 1
  let prev = vecmax(xda*(xda lt te) - (xda ge te))
  let next = vecmin(xda*(xda gt te) + (xda le te))
  if prev > tw0
    let setup_a = min(setup_a, te - prev)
    let count[0] = count[0] + 1
  end
  if next < 1
    let hold_a = min(hold_a, next - te)
    let count[1] = count[1] + 1
  end
  let prev = vecmax(xdb*(xdb lt te) - (xdb ge te))
  let next = vecmin(xdb*(xdb gt te) + (xdb le te))
  if prev > tw0
    let setup_b = min(setup_b, te - prev)
    let count[2] = count[2] + 1
  end
  if next < 1
    let hold_b = min(hold_b, next - te)
    let count[3] = count[3] + 1
  end
  let tcur = te
  let k = k + 1
end
let setup_a_ps = setup_a*1e12*(count[0] ge 10)*(edges ge 40)
let hold_a_ps = hold_a*1e12*(count[1] ge 10)*(edges ge 40)
let setup_b_ps = setup_b*1e12*(count[2] ge 10)*(edges ge 40)
let hold_b_ps = hold_b*1e12*(count[3] ge 10)*(edges ge 40)
echo "setup_a_ps = $&setup_a_ps"
echo "hold_a_ps = $&hold_a_ps"
echo "setup_b_ps = $&setup_b_ps"
echo "hold_b_ps = $&hold_b_ps"

* stream check
* Each output is read 250 ps after a rising edge of c2 and compared with the source at the sampler decision
* (either clock edge at the sampler clock pairs) lying the stream's depth of decisions before that edge.
* Depths 2, 4, 3 and 5 for aa, ab, ba and bb put bbp, abp, bap and aap on four consecutive bits in that
* order. The window holds 32 slots, and a slot that is missing counts four errors.
let ysrc = v(sdp) - v(sdn)
let yout = vector(4)
let depth = vector(4)
let depth[0] = 2
let depth[1] = 4
let depth[2] = 3
let depth[3] = 5
let stream_errors = 0
let slots = 0
let tcur = tw0
let k = 0
while k < 40
  let te = vecmin(xc2r*(xc2r gt tcur) + (xc2r le tcur))
  if te > tw1 - 300p
    break
  end
  let win = abs(time - te - 250p) lt dt
  let yout[0] = mean((v(aap) - v(aan))*win)/mean(win)
  let yout[1] = mean((v(abp) - v(abn))*win)/mean(win)
  let yout[2] = mean((v(bap) - v(ban))*win)/mean(win)
  let yout[3] = mean((v(bbp) - v(bbn))*win)/mean(win)
  let s = 0
  while s < 4
    let tdec = te
    let m = 0
    while m < depth[s]
      let tdec = vecmax(xdec*(xdec lt tdec) - (xdec ge tdec))
      let m = m + 1
    end
    let win = abs(time - tdec) lt dt
    let expect = mean(ysrc*win)/mean(win)
    if expect*yout[s] le 0
      let stream_errors = stream_errors + 1
    end
    let s = s + 1
  end
  let slots = slots + 1
  let tcur = te
  let k = k + 1
end
let stream_errors = stream_errors + 4*max(0, 32 - slots)
let bits_checked = 4*slots
echo "stream_errors = $&stream_errors"
echo "bits_checked = $&bits_checked"

end
.endc

.end
