demux bench: samplers, retime, div2 and both demuxes at 10 Gb/s

.include ../circuits/bias.sp
.include ../circuits/cml_deser.sp
.include ../circuits/c2c.sp
.include ../circuits/c2c_ck.sp

.param hs=0.15 ckamp=0.3 clock_phase=116p

* clock_phase puts the sampler clock crossings (pad + 16 ps at tt) on the centres of the data bits

* supplies and bias
vvcc vcc 0 {vdd}
vvdd vdd 0 {vddl}
iref vdd iref 100u
rref iref 0 1meg
cref iref 0 1p
xbias iref vbn vbnh vcas vcc vdd 0 bias

* prbs7 data at collector level, 300 mV a side through 50 ohm
vdcm dcm 0 {vdd-0.15}
.include demux_source.inc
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
xcck c2op c2on qck vbn vbnh vccc vdd 0 c2c_ck
cqaa qaa 0 10f
cqab qab 0 10f
cqba qba 0 10f
cqbb qbb 0 10f
cqck qck 0 40f

* start
* Plain Newton iterations from zero can overflow an HBT's self-heating node, and with the retime latch's clock
* crossed no stepping then found the operating point at ff_cold. Gmin stepping from a nodeset near the bias
* core's own solution finds it.
.option noopiter
.nodeset v(iref)=1.05 v(xbias.qbase)=0.8 v(xbias.pcore)=1.3 v(vbn)=0.46 v(vbnh)=1.05

.control
* both div2 phases
* The second run starts the clock one 5 GHz period later, which moves div2's phase against the data while
* the sampling instants stay where they were. div2_phase_step_ps shows that the other phase was reached,
* because after the reset the operating point can also settle with div2 in its other state.
set previous_phase = -1
repeat 2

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
meas tran clkp_pp pp v(xdut.clkp) from=4n to=16n
meas tran clkn_pp pp v(xdut.clkn) from=4n to=16n
let clock_swing_mv = 1000*min(clkp_pp, clkn_pp)
echo "clock_swing_mv = $&clock_swing_mv"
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

* div2 phase, first rising c2 crossing after the pad clock edge, modulo 400 ps
let tc2 = vecmin(xc2r*(xc2r gt tpad) + (xc2r le tpad))
if tc2 < 1
  let lag = tc2 - tpad
  let div2_phase_ps = (lag - 400p*floor(lag/400p))*1e12
  echo "div2_phase_ps = $&div2_phase_ps"
  let previous = $previous_phase
  if previous ge 0
    let step = abs(div2_phase_ps - previous)
    let div2_phase_step_ps = min(step, 400 - step)
    echo "div2_phase_step_ps = $&div2_phase_step_ps"
  end
  set previous_phase = "$&div2_phase_ps"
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

alterparam clock_phase = 316p
reset
end
.endc

.end
