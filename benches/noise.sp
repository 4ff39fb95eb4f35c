demlarx chain output noise, offset loop closed, trim code from the logic

* KLU breaks the noise analysis, so this deck selects the sparse solver
.option sparse

* supplies and reference
vvcc vcc 0 {vdd}
vvdd vdd 0 {vddl}
iiref 0 iref 100u
riref iref 0 1meg
ciref iref 0 1p

* source, 50 ohm a side, ac coupled
* The n side follows the p side inverted, so that one source carries the differential signal. Its 1 V ac is
* 1 V differential into a matched 100 ohm load, the scale in which the amplitude is stated.
vsrcp srcp 0 dc 0 ac 1
esrcn srcn 0 srcp 0 -1
rsrcp srcp cp 50
rsrcn srcn cn 50
ccoupp cp padp 100n
ccoupn cn padn 100n
xplatep padp 0 padcap
xplaten padn 0 padcap

@TRIM@
ven loop_en 0 dc {vddl}

xafe padp padn o4p o4n s2p s2n t0 t1 t2 t3 t4 t5 loop_en ofs_hi ofs_lo iref vbn vbnh vcas vcc vdd 0 rx_afe
xrect s2p s2n sig ref vbn vcc 0 sd_rect
xsd sig ref sd_raw vbn vcc vdd 0 sd_cmp

* samplers with their clock path, the clock held high at the pads
vckp ckgp 0 dc {0.725*vdd + 0.3}
vckn ckgn 0 dc {0.725*vdd - 0.3}
rckp ckgp ckp 50
rckn ckgn ckn 50
xcml o4p o4n ckp ckn aap aan abp abn bap ban bbp bbn c2op c2on vbn vbnh vcc 0 cml_deser

* synchroniser inputs
chi ofs_hi 0 2f
clo ofs_lo 0 2f

.control
set wr_singlescale
set wr_vecnames
set numdgt=8
noise v(o4p,o4n) vsrcp dec 40 1e5 1e11
setplot noise1
wrdata noise.dat onoise_spectrum inoise_spectrum
setplot noise2
echo "onoise_total = $&onoise_total"
echo "noise_done = 1"
.endc
.end
