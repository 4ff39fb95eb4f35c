demlarx signal detect, assert and release levels at the pad
.include ../circuits/rx_chain.sp
.include ../circuits/sd_rect.sp
.include ../circuits/sd_cmp.sp
.include channel.sp

* gear, because the trapezoidal run stops at ss_hot with a time step too small in stage 1's cascode
.option method=gear

.param hold = 20n
.param unit = 1m
.csparam hold = {hold}
.csparam vhalf = {vddl/2}

* supplies and reference
vsupply vcc 0 {vdd}
vsupplyl vdd 0 {vddl}
iiref vcc iref dc 100u
riref vcc iref 1meg
ciref vcc iref 1p

* 2.5 GHz source, amplitude stepped up then down, one level per hold
* The stack floats between the two 50 ohm arms, so the symmetric load splits it evenly. One unit is 1 mVppd into 100 ohm.
rdcp srcp 0 1meg
rdcn srcn 0 1meg
vstep01 srcp step01 dc 0 sin(0 {4*unit} 2.5g {1*hold})
vstep02 step01 step02 dc 0 sin(0 {3*unit} 2.5g {2*hold})
vstep03 step02 step03 dc 0 sin(0 {2*unit} 2.5g {3*hold})
vstep04 step03 step04 dc 0 sin(0 {1*unit} 2.5g {4*hold})
vstep05 step04 step05 dc 0 sin(0 {1*unit} 2.5g {5*hold})
vstep06 step05 step06 dc 0 sin(0 {1*unit} 2.5g {6*hold})
vstep07 step06 step07 dc 0 sin(0 {1*unit} 2.5g {7*hold})
vstep08 step07 step08 dc 0 sin(0 {1*unit} 2.5g {8*hold})
vstep09 step08 step09 dc 0 sin(0 {1*unit} 2.5g {9*hold})
vstep10 step09 step10 dc 0 sin(0 {1*unit} 2.5g {10*hold})
vstep11 step10 step11 dc 0 sin(0 {1*unit} 2.5g {11*hold})
vstep12 step11 step12 dc 0 sin(0 {1*unit} 2.5g {12*hold})
vstep13 step12 step13 dc 0 sin(0 {1*unit} 2.5g {13*hold})
vstep14 step13 step14 dc 0 sin(0 {1*unit} 2.5g {14*hold})
vstep15 step14 step15 dc 0 sin(0 {4*unit} 2.5g {15*hold})
vstep16 step15 step16 dc 0 sin(0 {-10*unit} 2.5g {16*hold})
vstep17 step16 step17 dc 0 sin(0 {-1*unit} 2.5g {17*hold})
vstep18 step17 step18 dc 0 sin(0 {-1*unit} 2.5g {18*hold})
vstep19 step18 step19 dc 0 sin(0 {-1*unit} 2.5g {19*hold})
vstep20 step19 step20 dc 0 sin(0 {-1*unit} 2.5g {20*hold})
vstep21 step20 step21 dc 0 sin(0 {-1*unit} 2.5g {21*hold})
vstep22 step21 step22 dc 0 sin(0 {-1*unit} 2.5g {22*hold})
vstep23 step22 step23 dc 0 sin(0 {-1*unit} 2.5g {23*hold})
vstep24 step23 step24 dc 0 sin(0 {-1*unit} 2.5g {24*hold})
vstep25 step24 step25 dc 0 sin(0 {-1*unit} 2.5g {25*hold})
vstep26 step25 step26 dc 0 sin(0 {-1*unit} 2.5g {26*hold})
vstep27 step26 srcn dc 0 sin(0 {-1*unit} 2.5g {27*hold})
rsrcp srcp cp 50
rsrcn srcn cn 50
ccoupp cp inp 100n
ccoupn cn inn 100n
xplatep inp 0 padcap
xplaten inn 0 padcap

xchain inp inn o4p o4n e4p e4n s2p s2n sump sumn iref vbn vbnh vcas vcc vdd 0 rx_chain

* stand-in loads of the blocks outside the chain
csump sump 0 25f
csumn sumn 0 25f
csampp o4p 0 30f
csampn o4n 0 30f
cofsp e4p 0 10f
cofsn e4n 0 10f
crtl sd_raw 0 5f

xrect s2p s2n sig ref vbn vcc 0 sd_rect
xcmp sig ref sd_raw vbn vcc vdd 0 sd_cmp

.control
tran 25p 560n 0 25p
compose levels values 0 4 7 9 10 11 12 13 14 15 16 17 18 19 20 24 14 13 12 11 10 9 8 7 6 5 4 3
let top = 15
let steps = length(levels)

* state at the end of each hold
let state = levels * 0
let k = 0
while k < steps
  let at_end = (k + 1) * hold - 1n
  meas tran level_now find v(sd_raw) at=$&at_end
  if level_now > vhalf
    let state[k] = 1
  end
  let k = k + 1
end

* first high on the way up
let assert_mvppd = 1000
let found = 0
let k = 0
while k <= top
  if found = 0 & state[k] = 1
    let assert_mvppd = levels[k]
    let found = 1
  end
  let k = k + 1
end

* first low on the way down, counted only from an asserted top
let deassert_mvppd = 0
let found = 0
let k = top + 1
while k < steps
  if found = 0 & state[top] = 1 & state[k] = 0
    let deassert_mvppd = levels[k]
    let found = 1
  end
  let k = k + 1
end

let hysteresis_db = 0
if deassert_mvppd > 0 & assert_mvppd < 1000
  let hysteresis_db = 20 * log10(assert_mvppd / deassert_mvppd)
end
echo "assert_mvppd = $&assert_mvppd"
echo "deassert_mvppd = $&deassert_mvppd"
echo "hysteresis_db = $&hysteresis_db"
.endc
.end
