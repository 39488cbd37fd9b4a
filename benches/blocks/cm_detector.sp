cm_detector unit bench

vvdd vdd 0 {vdd}
vblock vdd vddblock 0

* three periods of prbs7 at 10 gb/s, +-1, 25 ps edges, then static
vdata data 0 pwl(
+ 0p 1 637.5p 1 662.5p -1 1237.5p -1 1262.5p 1 1337.5p 1 1362.5p -1 1837.5p -1 1862.5p 1
+ 2037.5p 1 2062.5p -1 2437.5p -1 2462.5p 1 2537.5p 1 2562.5p -1 2637.5p -1 2662.5p 1 2737.5p 1
+ 2762.5p -1 3037.5p -1 3062.5p 1 3437.5p 1 3462.5p -1 3637.5p -1 3662.5p 1 3737.5p 1
+ 3762.5p -1 4037.5p -1 4062.5p 1 4137.5p 1 4162.5p -1 4237.5p -1 4262.5p 1 4437.5p 1
+ 4462.5p -1 4637.5p -1 4662.5p 1 4937.5p 1 4962.5p -1 5037.5p -1 5062.5p 1 5137.5p 1
+ 5162.5p -1 5237.5p -1 5262.5p 1 5337.5p 1 5362.5p -1 5537.5p -1 5562.5p 1 6037.5p 1
+ 6062.5p -1 6137.5p -1 6162.5p 1 6237.5p 1 6262.5p -1 6637.5p -1 6662.5p 1 6937.5p 1
+ 6962.5p -1 7237.5p -1 7262.5p 1 7337.5p 1 7362.5p -1 7537.5p -1 7562.5p 1 7637.5p 1
+ 7662.5p -1 7837.5p -1 7862.5p 1 8037.5p 1 8062.5p -1 8137.5p -1 8162.5p 1 8337.5p 1
+ 8362.5p -1 8437.5p -1 8462.5p 1 8537.5p 1 8562.5p -1 8637.5p -1 8662.5p 1 8837.5p 1
+ 8862.5p -1 8937.5p -1 8962.5p 1 9337.5p 1 9362.5p -1 9437.5p -1 9462.5p 1 9637.5p 1
+ 9662.5p -1 9937.5p -1 9962.5p 1 10137.5p 1 10162.5p -1 10237.5p -1 10262.5p 1 10337.5p 1
+ 10362.5p -1 10537.5p -1 10562.5p 1 10637.5p 1 10662.5p -1 10737.5p -1 10762.5p 1 11037.5p 1
+ 11062.5p -1 11137.5p -1 11162.5p 1 11437.5p 1 11462.5p -1 11637.5p -1 11662.5p 1 11837.5p 1
+ 11862.5p -1 12037.5p -1 12062.5p 1 12137.5p 1 12162.5p -1 12237.5p -1 12262.5p 1 12337.5p 1
+ 12362.5p -1 12437.5p -1 12462.5p 1 12537.5p 1 12562.5p -1 12637.5p -1 12662.5p 1 13337.5p 1
+ 13362.5p -1 13937.5p -1 13962.5p 1 14037.5p 1 14062.5p -1 14537.5p -1 14562.5p 1 14737.5p 1
+ 14762.5p -1 15137.5p -1 15162.5p 1 15237.5p 1 15262.5p -1 15337.5p -1 15362.5p 1 15437.5p 1
+ 15462.5p -1 15737.5p -1 15762.5p 1 16137.5p 1 16162.5p -1 16337.5p -1 16362.5p 1 16437.5p 1
+ 16462.5p -1 16737.5p -1 16762.5p 1 16837.5p 1 16862.5p -1 16937.5p -1 16962.5p 1 17137.5p 1
+ 17162.5p -1 17337.5p -1 17362.5p 1 17637.5p 1 17662.5p -1 17737.5p -1 17762.5p 1 17837.5p 1
+ 17862.5p -1 17937.5p -1 17962.5p 1 18037.5p 1 18062.5p -1 18237.5p -1 18262.5p 1 18737.5p 1
+ 18762.5p -1 18837.5p -1 18862.5p 1 18937.5p 1 18962.5p -1 19337.5p -1 19362.5p 1 19637.5p 1
+ 19662.5p -1 19937.5p -1 19962.5p 1 20037.5p 1 20062.5p -1 20237.5p -1 20262.5p 1 20337.5p 1
+ 20362.5p -1 20537.5p -1 20562.5p 1 20737.5p 1 20762.5p -1 20837.5p -1 20862.5p 1 21037.5p 1
+ 21062.5p -1 21137.5p -1 21162.5p 1 21237.5p 1 21262.5p -1 21337.5p -1 21362.5p 1 21537.5p 1
+ 21562.5p -1 21637.5p -1 21662.5p 1 22037.5p 1 22062.5p -1 22137.5p -1 22162.5p 1 22337.5p 1
+ 22362.5p -1 22637.5p -1 22662.5p 1 22837.5p 1 22862.5p -1 22937.5p -1 22962.5p 1 23037.5p 1
+ 23062.5p -1 23237.5p -1 23262.5p 1 23337.5p 1 23362.5p -1 23437.5p -1 23462.5p 1 23737.5p 1
+ 23762.5p -1 23837.5p -1 23862.5p 1 24137.5p 1 24162.5p -1 24337.5p -1 24362.5p 1 24537.5p 1
+ 24562.5p -1 24737.5p -1 24762.5p 1 24837.5p 1 24862.5p -1 24937.5p -1 24962.5p 1 25037.5p 1
+ 25062.5p -1 25137.5p -1 25162.5p 1 25237.5p 1 25262.5p -1 25337.5p -1 25362.5p 1 26037.5p 1
+ 26062.5p -1 26637.5p -1 26662.5p 1 26737.5p 1 26762.5p -1 27237.5p -1 27262.5p 1 27437.5p 1
+ 27462.5p -1 27837.5p -1 27862.5p 1 27937.5p 1 27962.5p -1 28037.5p -1 28062.5p 1 28137.5p 1
+ 28162.5p -1 28437.5p -1 28462.5p 1 28837.5p 1 28862.5p -1 29037.5p -1 29062.5p 1 29137.5p 1
+ 29162.5p -1 29437.5p -1 29462.5p 1 29537.5p 1 29562.5p -1 29637.5p -1 29662.5p 1 29837.5p 1
+ 29862.5p -1 30037.5p -1 30062.5p 1 30337.5p 1 30362.5p -1 30437.5p -1 30462.5p 1 30537.5p 1
+ 30562.5p -1 30637.5p -1 30662.5p 1 30737.5p 1 30762.5p -1 30937.5p -1 30962.5p 1 31437.5p 1
+ 31462.5p -1 31537.5p -1 31562.5p 1 31637.5p 1 31662.5p -1 32037.5p -1 32062.5p 1 32337.5p 1
+ 32362.5p -1 32637.5p -1 32662.5p 1 32737.5p 1 32762.5p -1 32937.5p -1 32962.5p 1 33037.5p 1
+ 33062.5p -1 33237.5p -1 33262.5p 1 33437.5p 1 33462.5p -1 33537.5p -1 33562.5p 1 33737.5p 1
+ 33762.5p -1 33837.5p -1 33862.5p 1 33937.5p 1 33962.5p -1 34037.5p -1 34062.5p 1 34237.5p 1
+ 34262.5p -1 34337.5p -1 34362.5p 1 34737.5p 1 34762.5p -1 34837.5p -1 34862.5p 1 35037.5p 1
+ 35062.5p -1 35337.5p -1 35362.5p 1 35537.5p 1 35562.5p -1 35637.5p -1 35662.5p 1 35737.5p 1
+ 35762.5p -1 35937.5p -1 35962.5p 1 36037.5p 1 36062.5p -1 36137.5p -1 36162.5p 1 36437.5p 1
+ 36462.5p -1 36537.5p -1 36562.5p 1 36837.5p 1 36862.5p -1 37037.5p -1 37062.5p 1 37237.5p 1
+ 37262.5p -1 37437.5p -1 37462.5p 1 37537.5p 1 37562.5p -1 37637.5p -1 37662.5p 1 37737.5p 1
+ 37762.5p -1 37837.5p -1 37862.5p 1 37937.5p 1 37962.5p -1
+ )

* pad common mode at vdd - 0.5 V, 20 mV up at 40 ns and back at 440 ns
vcm cm 0 pwl(0 {vdd-0.5} 40n {vdd-0.5} 40.025n {vdd-0.48} 440n {vdd-0.48} 440.025n {vdd-0.5})

* pads, 400 mV peak to peak each, from 25 ohm
epadp padpsource cm data 0 0.2
epadn padnsource cm data 0 -0.2
rpadp padpsource padp 25
rpadn padnsource padn 25
xpadp padp vdd 0 pad
xpadn padn vdd 0 pad

* bleed from a replica master fed with 5 uA
ifeed vdd bleed 5u
xqsmaster bleed bleed masteremitter 0 npn13G2 Nx=1
xrmaster masteremitter 0 0 rppd w=1u l=76.9u

xdut padp padn out bleed vddblock 0 cm_detector

* out loads, the sense switch's 1 uA until 840 ns and one device of the reference's input pair
iload out 0 pwl(0 1u 840n 1u 840.05n 0)
xmreference vdd out referencetail 0 sg13_hv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
ireference referencetail 0 5u

* lone npn at 10 uA for the absolute vbe
xqlone vdd cm lone 0 npn13G2 Nx=1
ilone lone 0 10u

* second detector with padn 10 ps late
vdataskew dataskew 0 pwl(
+ 0p 1 637.5p 1 662.5p -1 1237.5p -1 1262.5p 1 1337.5p 1 1362.5p -1 1837.5p -1 1862.5p 1
+ 2037.5p 1 2062.5p -1 2437.5p -1 2462.5p 1 2537.5p 1 2562.5p -1 2637.5p -1 2662.5p 1 2737.5p 1
+ 2762.5p -1 3037.5p -1 3062.5p 1 3437.5p 1 3462.5p -1 3637.5p -1 3662.5p 1 3737.5p 1
+ 3762.5p -1 4037.5p -1 4062.5p 1 4137.5p 1 4162.5p -1 4237.5p -1 4262.5p 1 4437.5p 1
+ 4462.5p -1 4637.5p -1 4662.5p 1 4937.5p 1 4962.5p -1 5037.5p -1 5062.5p 1 5137.5p 1
+ 5162.5p -1 5237.5p -1 5262.5p 1 5337.5p 1 5362.5p -1 5537.5p -1 5562.5p 1 6037.5p 1
+ 6062.5p -1 6137.5p -1 6162.5p 1 6237.5p 1 6262.5p -1 6637.5p -1 6662.5p 1 6937.5p 1
+ 6962.5p -1 7237.5p -1 7262.5p 1 7337.5p 1 7362.5p -1 7537.5p -1 7562.5p 1 7637.5p 1
+ 7662.5p -1 7837.5p -1 7862.5p 1 8037.5p 1 8062.5p -1 8137.5p -1 8162.5p 1 8337.5p 1
+ 8362.5p -1 8437.5p -1 8462.5p 1 8537.5p 1 8562.5p -1 8637.5p -1 8662.5p 1 8837.5p 1
+ 8862.5p -1 8937.5p -1 8962.5p 1 9337.5p 1 9362.5p -1 9437.5p -1 9462.5p 1 9637.5p 1
+ 9662.5p -1 9937.5p -1 9962.5p 1 10137.5p 1 10162.5p -1 10237.5p -1 10262.5p 1 10337.5p 1
+ 10362.5p -1 10537.5p -1 10562.5p 1 10637.5p 1 10662.5p -1 10737.5p -1 10762.5p 1 11037.5p 1
+ 11062.5p -1 11137.5p -1 11162.5p 1 11437.5p 1 11462.5p -1 11637.5p -1 11662.5p 1 11837.5p 1
+ 11862.5p -1 12037.5p -1 12062.5p 1 12137.5p 1 12162.5p -1 12237.5p -1 12262.5p 1 12337.5p 1
+ 12362.5p -1 12437.5p -1 12462.5p 1 12537.5p 1 12562.5p -1 12637.5p -1 12662.5p 1 13337.5p 1
+ 13362.5p -1 13937.5p -1 13962.5p 1 14037.5p 1 14062.5p -1 14537.5p -1 14562.5p 1 14737.5p 1
+ 14762.5p -1 15137.5p -1 15162.5p 1 15237.5p 1 15262.5p -1 15337.5p -1 15362.5p 1 15437.5p 1
+ 15462.5p -1 15737.5p -1 15762.5p 1 16137.5p 1 16162.5p -1 16337.5p -1 16362.5p 1 16437.5p 1
+ 16462.5p -1 16737.5p -1 16762.5p 1 16837.5p 1 16862.5p -1 16937.5p -1 16962.5p 1 17137.5p 1
+ 17162.5p -1 17337.5p -1 17362.5p 1 17637.5p 1 17662.5p -1 17737.5p -1 17762.5p 1 17837.5p 1
+ 17862.5p -1 17937.5p -1 17962.5p 1 18037.5p 1 18062.5p -1 18237.5p -1 18262.5p 1 18737.5p 1
+ 18762.5p -1 18837.5p -1 18862.5p 1 18937.5p 1 18962.5p -1 19337.5p -1 19362.5p 1 19637.5p 1
+ 19662.5p -1 19937.5p -1 19962.5p 1 20037.5p 1 20062.5p -1 20237.5p -1 20262.5p 1 20337.5p 1
+ 20362.5p -1 20537.5p -1 20562.5p 1 20737.5p 1 20762.5p -1 20837.5p -1 20862.5p 1 21037.5p 1
+ 21062.5p -1 21137.5p -1 21162.5p 1 21237.5p 1 21262.5p -1 21337.5p -1 21362.5p 1 21537.5p 1
+ 21562.5p -1 21637.5p -1 21662.5p 1 22037.5p 1 22062.5p -1 22137.5p -1 22162.5p 1 22337.5p 1
+ 22362.5p -1 22637.5p -1 22662.5p 1 22837.5p 1 22862.5p -1 22937.5p -1 22962.5p 1 23037.5p 1
+ 23062.5p -1 23237.5p -1 23262.5p 1 23337.5p 1 23362.5p -1 23437.5p -1 23462.5p 1 23737.5p 1
+ 23762.5p -1 23837.5p -1 23862.5p 1 24137.5p 1 24162.5p -1 24337.5p -1 24362.5p 1 24537.5p 1
+ 24562.5p -1 24737.5p -1 24762.5p 1 24837.5p 1 24862.5p -1 24937.5p -1 24962.5p 1 25037.5p 1
+ 25062.5p -1 25137.5p -1 25162.5p 1 25237.5p 1 25262.5p -1 25337.5p -1 25362.5p 1 26037.5p 1
+ 26062.5p -1 26637.5p -1 26662.5p 1 26737.5p 1 26762.5p -1 27237.5p -1 27262.5p 1 27437.5p 1
+ 27462.5p -1 27837.5p -1 27862.5p 1 27937.5p 1 27962.5p -1 28037.5p -1 28062.5p 1 28137.5p 1
+ 28162.5p -1 28437.5p -1 28462.5p 1 28837.5p 1 28862.5p -1 29037.5p -1 29062.5p 1 29137.5p 1
+ 29162.5p -1 29437.5p -1 29462.5p 1 29537.5p 1 29562.5p -1 29637.5p -1 29662.5p 1 29837.5p 1
+ 29862.5p -1 30037.5p -1 30062.5p 1 30337.5p 1 30362.5p -1 30437.5p -1 30462.5p 1 30537.5p 1
+ 30562.5p -1 30637.5p -1 30662.5p 1 30737.5p 1 30762.5p -1 30937.5p -1 30962.5p 1 31437.5p 1
+ 31462.5p -1 31537.5p -1 31562.5p 1 31637.5p 1 31662.5p -1 32037.5p -1 32062.5p 1 32337.5p 1
+ 32362.5p -1 32637.5p -1 32662.5p 1 32737.5p 1 32762.5p -1 32937.5p -1 32962.5p 1 33037.5p 1
+ 33062.5p -1 33237.5p -1 33262.5p 1 33437.5p 1 33462.5p -1 33537.5p -1 33562.5p 1 33737.5p 1
+ 33762.5p -1 33837.5p -1 33862.5p 1 33937.5p 1 33962.5p -1 34037.5p -1 34062.5p 1 34237.5p 1
+ 34262.5p -1 34337.5p -1 34362.5p 1 34737.5p 1 34762.5p -1 34837.5p -1 34862.5p 1 35037.5p 1
+ 35062.5p -1 35337.5p -1 35362.5p 1 35537.5p 1 35562.5p -1 35637.5p -1 35662.5p 1 35737.5p 1
+ 35762.5p -1 35937.5p -1 35962.5p 1 36037.5p 1 36062.5p -1 36137.5p -1 36162.5p 1 36437.5p 1
+ 36462.5p -1 36537.5p -1 36562.5p 1 36837.5p 1 36862.5p -1 37037.5p -1 37062.5p 1 37237.5p 1
+ 37262.5p -1 37437.5p -1 37462.5p 1 37537.5p 1 37562.5p -1 37637.5p -1 37662.5p 1 37737.5p 1
+ 37762.5p -1 37837.5p -1 37862.5p 1 37937.5p 1 37962.5p -1
+ ) td=10p
eskewp skewpsource cm data 0 0.2
eskewn skewnsource cm dataskew 0 -0.2
rskewp skewpsource skewp 25
rskewn skewnsource skewn 25
xpadskewp skewp vdd 0 pad
xpadskewn skewn vdd 0 pad
ifeedskew vdd bleedskew 5u
xqsmasterskew bleedskew bleedskew masterskewemitter 0 npn13G2 Nx=1
xrmasterskew masterskewemitter 0 0 rppd w=1u l=76.9u
xskew skewp skewn outskew bleedskew vdd 0 cm_detector
iloadskew outskew 0 1u

* third detector for the pad capacitance
vcapp capp 0 dc {vdd-0.5} ac 1
vcapn capn 0 {vdd-0.5}
ifeedcap vdd bleedcap 5u
xqsmastercap bleedcap bleedcap mastercapemitter 0 npn13G2 Nx=1
xrmastercap mastercapemitter 0 0 rppd w=1u l=76.9u
xcap capp capn outcap bleedcap vdd 0 cm_detector
iloadcap outcap 0 1u

.control
* keep the 2.5 ps step limit, since at 2 ps the pattern corners abort the run with a timestep too small
tran 2.5p 930n 0 2.5p

* reading over two pattern periods, then released and static
meas tran out_level avg v(out) from=12.65n to=38.05n
meas tran lone_level avg v(lone) from=12.65n to=38.05n
meas tran mid_level avg v(xdut.mid) from=12.65n to=38.05n
meas tran cm_level avg v(cm) from=12.65n to=38.05n
meas tran out_free avg v(out) from=900n to=930n
meas tran lone_free avg v(lone) from=900n to=930n

* ripple
meas tran out_top max v(out) from=12.65n to=38.05n
meas tran out_bottom min v(out) from=12.65n to=38.05n
meas tran skew_top max v(outskew) from=12.65n to=38.05n
meas tran skew_bottom min v(outskew) from=12.65n to=38.05n
meas tran skew_level avg v(outskew) from=12.65n to=38.05n

* common-mode steps, last entry into a 0.1 mV band
meas tran out_up avg v(out) from=415n to=440n
meas tran lone_up avg v(lone) from=415n to=440n
meas tran out_down avg v(out) from=815n to=840n
let up_band = abs(v(out) - out_up) - 0.1m
let down_band = abs(v(out) - out_down) - 0.1m
meas tran up_settle when up_band=0 fall=last from=40n to=440n
meas tran down_settle when down_band=0 fall=last from=440n to=840n

* supply
meas tran block_current avg i(vblock) from=12.65n to=38.05n
meas tran supply_level avg v(vddblock) from=12.65n to=38.05n

* device stress over the whole run
let vce_follow = v(vddblock) - v(out)
let vce_sink = v(xdut.sinktop) - v(xdut.sinka)
meas tran vce_follow_max max vce_follow
meas tran vce_follow_min min vce_follow
meas tran vce_sink_max max vce_sink
meas tran vce_sink_min min vce_sink

let error_mv = (out_level - lone_level)*1e3
let error_up_mv = (out_up - lone_up)*1e3
let error_free_mv = (out_free - lone_free)*1e3
let load_shift_mv = (out_level - out_free)*1e3
let midpoint_mv = (mid_level - cm_level)*1e3
let out_mv = out_level*1e3
let vbe_mv = (cm_level - out_level)*1e3
let ripple_mv = (out_top - out_bottom)*1e3
let ripple_skew_mv = (skew_top - skew_bottom)*1e3
let skew_shift_mv = (skew_level - out_level)*1e3
let step_mv = (out_up - out_level)*1e3
let up_settle_ns = (up_settle - 40n)*1e9
let down_settle_ns = (down_settle - 440n)*1e9
let supply_ua = block_current*1e6
let power_mw = block_current*supply_level*1e3
let vce_follow_max_mv = vce_follow_max*1e3
let vce_follow_min_mv = vce_follow_min*1e3
let vce_sink_max_mv = vce_sink_max*1e3
let vce_sink_min_mv = vce_sink_min*1e3
print error_mv error_up_mv error_free_mv load_shift_mv midpoint_mv out_mv vbe_mv
print ripple_mv ripple_skew_mv skew_shift_mv step_mv up_settle_ns down_settle_ns
print supply_ua power_mw
print vce_follow_max_mv vce_follow_min_mv vce_sink_max_mv vce_sink_min_mv

* block capacitance on one pad at 5 GHz
ac lin 3 4g 6g
let cpad = -imag(i(vcapp))/(2*pi*frequency)
meas ac pad_cap find cpad at=5g
let pad_ff = pad_cap*1e15
print pad_ff
.endc
